v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_out_latch: typed out by xschem/typeout.py from xschem/blocks/sram_out_latch.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=SO}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=SOB}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=LE}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MS1_D lab=STOREB}
C {lab_pin.sym} -20 0 0 1 {name=l_MS1_G lab=LE}
C {lab_pin.sym} 20 30 0 0 {name=l_MS1_S lab=SETMID}
C {lab_pin.sym} 20 0 0 0 {name=l_MS1_B lab=VSS}
T {set stack, LE at the top Both stacks must overpower a latch pull-up at ss_cold, and LE sits next to the latch node because it arrives last.} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l_MS2_D lab=SETMID}
C {lab_pin.sym} 300 0 0 1 {name=l_MS2_G lab=SO}
C {lab_pin.sym} 340 30 0 0 {name=l_MS2_S lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l_MS2_B lab=VSS}
T {set stack, data input} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l_MR1_D lab=STORE}
C {lab_pin.sym} 620 0 0 1 {name=l_MR1_G lab=LE}
C {lab_pin.sym} 660 30 0 0 {name=l_MR1_S lab=RESETMID}
C {lab_pin.sym} 660 0 0 0 {name=l_MR1_B lab=VSS}
T {reset stack, matched to XMS1} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l_MR2_D lab=RESETMID}
C {lab_pin.sym} 940 0 0 1 {name=l_MR2_G lab=SOB}
C {lab_pin.sym} 980 30 0 0 {name=l_MR2_S lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l_MR2_B lab=VSS}
T {reset stack, matched to XMS2} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=LP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_LP1_D lab=STORE}
C {lab_pin.sym} 1260 0 0 1 {name=l_LP1_G lab=STOREB}
C {lab_pin.sym} 1300 -30 0 0 {name=l_LP1_S lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l_LP1_B lab=VDD}
T {latch pull-up, weakest so that a stack wins} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=LN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_LN1_D lab=STORE}
C {lab_pin.sym} 1580 0 0 1 {name=l_LN1_G lab=STOREB}
C {lab_pin.sym} 1620 30 0 0 {name=l_LN1_S lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l_LN1_B lab=VSS}
T {latch pull-down} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=LP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_LP2_D lab=STOREB}
C {lab_pin.sym} -20 240 0 1 {name=l_LP2_G lab=STORE}
C {lab_pin.sym} 20 210 0 0 {name=l_LP2_S lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l_LP2_B lab=VDD}
T {latch pull-up, weakest so that a stack wins} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=LN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l_LN2_D lab=STOREB}
C {lab_pin.sym} 300 240 0 1 {name=l_LN2_G lab=STORE}
C {lab_pin.sym} 340 270 0 0 {name=l_LN2_S lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l_LN2_B lab=VSS}
T {latch pull-down} 280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=QN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l_QN_D lab=Q}
C {lab_pin.sym} 620 240 0 1 {name=l_QN_G lab=STOREB}
C {lab_pin.sym} 660 270 0 0 {name=l_QN_S lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l_QN_B lab=VSS}
T {Q driver, flip-flop input and 10 fF of wire} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=QP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l_QP_D lab=Q}
C {lab_pin.sym} 940 240 0 1 {name=l_QP_G lab=STOREB}
C {lab_pin.sym} 980 210 0 0 {name=l_QP_S lab=VDD}
C {lab_pin.sym} 980 240 0 0 {name=l_QP_B lab=VDD}
T {Q driver pull-up, twice the NMOS} 920 290 0 0 0.2 0.2 {}
