* sram16x16 under test: typed out by benches/typeout.py, do not edit
* supply through 1 ohm; the capture flip-flops have their own supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0
vload vdd_load 0 {vdd}

* macro
xmacro clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd vdd vss sram16x16

* Q loads: a kit flip-flop data input and 10 fF of wire
xcapture0 qff0 0 q0 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q0 q0 vss 10f
xcapture1 qff1 0 q1 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q1 q1 vss 10f
xcapture2 qff2 0 q2 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q2 q2 vss 10f
xcapture3 qff3 0 q3 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q3 q3 vss 10f
xcapture4 qff4 0 q4 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q4 q4 vss 10f
xcapture5 qff5 0 q5 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q5 q5 vss 10f
xcapture6 qff6 0 q6 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q6 q6 vss 10f
xcapture7 qff7 0 q7 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q7 q7 vss 10f
xcapture8 qff8 0 q8 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q8 q8 vss 10f
xcapture9 qff9 0 q9 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q9 q9 vss 10f
xcapture10 qff10 0 q10 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q10 q10 vss 10f
xcapture11 qff11 0 q11 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q11 q11 vss 10f
xcapture12 qff12 0 q12 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q12 q12 vss 10f
xcapture13 qff13 0 q13 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q13 q13 vss 10f
xcapture14 qff14 0 q14 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q14 q14 vss 10f
xcapture15 qff15 0 q15 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q15 q15 vss 10f
