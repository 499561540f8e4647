v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge and bit-line load} -200 -320 0 0 0.4 0.4 {}
T {precharge, restores a written bit line to
within 33 mV of VDDP before the next word line
at 100 MHz at ss_cold} -170 -170 0 0 0.2 0.2 {}
T {precharge, matched to XMPC1} 350 -170 0 0 0.2 0.2 {}
T {equaliser} 240 -80 0 0 0.2 0.2 {}
T {bit-line load, with the cell current sets the
development rate in a read. An NMOS gate in
inversion gives 32 fF at the precharge level in
2.5 um2 and fits the 3.0 um pitch, where a MIM
per bit line does not.} -190 230 0 0 0.2 0.2 {}
T {bit-line load, matched to XMCBL} 340 170 0 0 0.2 0.2 {}
N 80 -200 -200 -200 {lab=VDDP}
N 80 -130 80 -200 {lab=VDDP}
N 320 -130 320 -200 {lab=VDDP}
N -200 -240 200 -240 {lab=PRE_N}
N 200 -240 200 -100 {lab=PRE_N}
N 120 -100 200 -100 {lab=PRE_N}
N 200 -100 280 -100 {lab=PRE_N}
N 200 -100 200 -60 {lab=PRE_N}
N 80 -70 80 -20 {lab=BL}
N 80 -20 170 -20 {lab=BL}
N 80 -20 80 40 {lab=BL}
N 80 40 80 120 {lab=BL}
N -200 40 80 40 {lab=BL}
N 320 -70 320 -20 {lab=BLB}
N 230 -20 320 -20 {lab=BLB}
N 320 -20 320 40 {lab=BLB}
N 320 40 320 120 {lab=BLB}
N 320 40 520 40 {lab=BLB}
N 120 90 120 120 {lab=VSS}
N 120 120 120 150 {lab=VSS}
N 120 150 120 200 {lab=VSS}
N 280 90 280 120 {lab=VSS}
N 280 120 280 150 {lab=VSS}
N 280 150 280 200 {lab=VSS}
N -200 200 120 200 {lab=VSS}
N 120 200 280 200 {lab=VSS}
C {iopin.sym} -200 40 0 1 {name=p1 lab=BL}
C {iopin.sym} 520 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -200 200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 1 {name=MPC1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPC2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 1 0 {name=MEQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -20 3 0 {name=l3 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MCBL l=1.50u w=1.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 1 {name=MCBLB l=1.50u w=1.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
