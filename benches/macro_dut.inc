* sram16x16 under test: typed out by benches/typeout.py, do not edit
* The direct Newton attempt at the whole macro's operating point never converges
* from its all-zero start, so it goes straight to gmin stepping, which reaches the
* same solution.
.option noopiter

* supply through 1 ohm; the capture flip-flops have their own supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0
vload vdd_load 0 {vdd}

* macro
xmacro clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd vdd vss sram16x16

* Q loads: the data input of a kit flip-flop (sg13g2_dfrbpq_1, whose D drives one
* 0.42 um inverter pair) and 10 fF of wire
* Only the input pair is simulated, because the rest of the flip-flop never
* switches with its clock held low and would cost 30 devices a bit.
xcapture0_n qd0 q0 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture0_p qd0 q0 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q0 q0 vss 10f
xcapture1_n qd1 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture1_p qd1 q1 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q1 q1 vss 10f
xcapture2_n qd2 q2 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture2_p qd2 q2 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q2 q2 vss 10f
xcapture3_n qd3 q3 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture3_p qd3 q3 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q3 q3 vss 10f
xcapture4_n qd4 q4 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture4_p qd4 q4 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q4 q4 vss 10f
xcapture5_n qd5 q5 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture5_p qd5 q5 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q5 q5 vss 10f
xcapture6_n qd6 q6 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture6_p qd6 q6 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q6 q6 vss 10f
xcapture7_n qd7 q7 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture7_p qd7 q7 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q7 q7 vss 10f
xcapture8_n qd8 q8 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture8_p qd8 q8 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q8 q8 vss 10f
xcapture9_n qd9 q9 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture9_p qd9 q9 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q9 q9 vss 10f
xcapture10_n qd10 q10 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture10_p qd10 q10 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q10 q10 vss 10f
xcapture11_n qd11 q11 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture11_p qd11 q11 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q11 q11 vss 10f
xcapture12_n qd12 q12 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture12_p qd12 q12 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q12 q12 vss 10f
xcapture13_n qd13 q13 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture13_p qd13 q13 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q13 q13 vss 10f
xcapture14_n qd14 q14 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture14_p qd14 q14 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q14 q14 vss 10f
xcapture15_n qd15 q15 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture15_p qd15 q15 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q15 q15 vss 10f
