v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch} -500 -420 0 0 0.4 0.4 {}
T {set stack, LE at the top. Both stacks must
overpower a latch pull-up at ss_cold, and LE
sits next to the latch node because it arrives last.} -480 -20 0 0 0.2 0.2 {}
T {set stack, data input} -120 180 0 0 0.2 0.2 {}
T {reset stack, matched to XMS1} 700 20 0 0 0.2 0.2 {}
T {reset stack, matched to XMS2} 700 180 0 0 0.2 0.2 {}
T {latch pull-ups, weakest so that a stack wins} 500 -260 0 0 0.2 0.2 {}
T {latch pull-downs} 500 -230 0 0 0.2 0.2 {}
T {Q driver pull-up, twice the NMOS} 1140 -200 0 0 0.2 0.2 {}
T {Q driver, flip-flop input
and 10 fF of wire} 1140 90 0 0 0.2 0.2 {}
N -500 -300 340 -300 {lab=VDD}
N 340 -300 480 -300 {lab=VDD}
N 480 -300 1120 -300 {lab=VDD}
N 340 -180 340 -300 {lab=VDD}
N 480 -180 480 -300 {lab=VDD}
N 1120 -180 1120 -300 {lab=VDD}
N -500 300 220 300 {lab=VSS}
N 220 300 340 300 {lab=VSS}
N 340 300 480 300 {lab=VSS}
N 480 300 600 300 {lab=VSS}
N 600 300 1120 300 {lab=VSS}
N 220 190 220 300 {lab=VSS}
N 340 80 340 300 {lab=VSS}
N 480 80 480 300 {lab=VSS}
N 600 190 600 300 {lab=VSS}
N 1120 80 1120 300 {lab=VSS}
N 340 -120 340 -60 {lab=STOREB}
N 340 -60 340 20 {lab=STOREB}
N 440 -150 440 -60 {lab=STOREB}
N 440 -60 440 50 {lab=STOREB}
N 340 -60 440 -60 {lab=STOREB}
N 220 -60 340 -60 {lab=STOREB}
N 220 30 220 -60 {lab=STOREB}
N 480 -120 480 -20 {lab=STORE}
N 480 -20 480 20 {lab=STORE}
N 380 -150 380 -20 {lab=STORE}
N 380 -20 380 50 {lab=STORE}
N 380 -20 480 -20 {lab=STORE}
N 480 -20 600 -20 {lab=STORE}
N 600 30 600 -20 {lab=STORE}
N -500 60 180 60 {lab=LE}
N -500 160 180 160 {lab=SO}
N -500 240 -440 240 {lab=SOB}
N 220 90 220 110 {lab=SETMID}
N 220 110 220 130 {lab=SETMID}
N 600 90 600 110 {lab=RESETMID}
N 600 110 600 130 {lab=RESETMID}
N 640 60 680 60 {lab=LE}
N 640 160 680 160 {lab=SOB}
N 1080 -150 1080 -40 {lab=STOREB}
N 1080 -40 1080 50 {lab=STOREB}
N 1040 -40 1080 -40 {lab=STOREB}
N 1120 -120 1120 -40 {lab=Q}
N 1120 -40 1120 20 {lab=Q}
N 1120 -40 1220 -40 {lab=Q}
C {ipin.sym} -500 160 0 0 {name=p1 lab=SO}
C {ipin.sym} -500 240 0 0 {name=p2 lab=SOB}
C {ipin.sym} -500 60 0 0 {name=p3 lab=LE}
C {opin.sym} 1220 -40 0 0 {name=p4 lab=Q}
C {iopin.sym} -500 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -500 300 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} -440 240 0 1 {name=l1 lab=SOB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=SETMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 1 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 60 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 680 60 0 1 {name=l6 lab=LE}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 1 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 160 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 680 160 0 1 {name=l8 lab=SOB}
C {lab_pin.sym} 600 110 0 0 {name=l9 lab=RESETMID}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -150 0 0 {name=LP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 50 0 0 {name=LN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -150 0 1 {name=LP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -150 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 50 0 1 {name=LN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 50 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 50 0 0 {name=QN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=QP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1040 -40 0 0 {name=l16 lab=STOREB}
C {lab_pin.sym} 220 -60 0 0 {name=l17 lab=STOREB}
C {lab_pin.sym} 600 -20 0 1 {name=l18 lab=STORE}
