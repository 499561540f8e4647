v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_bitcell: typed out by xschem/typeout.py from xschem/blocks/sram_bitcell.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPU1 l=1.00u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MPU1_D lab=Q}
C {lab_pin.sym} -20 0 0 1 {name=l_MPU1_G lab=QB}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPU1_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MPU1_B lab=VDD}
T {pull-up, weakest device and long so that a write wins} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPU2 l=1.00u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_MPU2_D lab=QB}
C {lab_pin.sym} 300 0 0 1 {name=l_MPU2_G lab=Q}
C {lab_pin.sym} 340 -30 0 0 {name=l_MPU2_S lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l_MPU2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MPD1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l_MPD1_D lab=Q}
C {lab_pin.sym} 620 0 0 1 {name=l_MPD1_G lab=QB}
C {lab_pin.sym} 660 30 0 0 {name=l_MPD1_S lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l_MPD1_B lab=VSS}
T {pull-down, several times the access strength for read stability} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MPD2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l_MPD2_D lab=QB}
C {lab_pin.sym} 940 0 0 1 {name=l_MPD2_G lab=Q}
C {lab_pin.sym} 980 30 0 0 {name=l_MPD2_S lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l_MPD2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MAX1 l=1.50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l_MAX1_D lab=BL}
C {lab_pin.sym} 1260 0 0 1 {name=l_MAX1_G lab=WL}
C {lab_pin.sym} 1300 30 0 0 {name=l_MAX1_S lab=Q}
C {lab_pin.sym} 1300 0 0 0 {name=l_MAX1_B lab=VSS}
T {access, long to set the read current for the development window and lower its mismatch} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MAX2 l=1.50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MAX2_D lab=BLB}
C {lab_pin.sym} 1580 0 0 1 {name=l_MAX2_G lab=WL}
C {lab_pin.sym} 1620 30 0 0 {name=l_MAX2_S lab=QB}
C {lab_pin.sym} 1620 0 0 0 {name=l_MAX2_B lab=VSS}
