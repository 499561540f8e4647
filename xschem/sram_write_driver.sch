v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -520 -420 0 0 0.4 0.4 {}
T {data and enable inverters} -500 -360 0 0 0.2 0.2 {}
T {pull-down stacks, 2 um so that the 55 fF bit line
is low soon after the word line rises, slow and hot} 40 250 0 0 0.2 0.2 {}
T {pull-down stacks, matched
to XMPL1 and XMPL2} 640 250 0 0 0.2 0.2 {}
T {cross-coupled pair, holds the high
line at VDDP with precharge off} 520 -130 0 0 0.2 0.2 {}
T {supply and ground switches, off in a read
so that the pair never latches the bit lines} 450 -270 0 0 0.2 0.2 {}
T {ground switch, off in a read like XMSP} 450 170 0 0 0.2 0.2 {}
N -520 -300 -380 -300 {lab=VDDP}
N -380 -300 -180 -300 {lab=VDDP}
N -180 -300 420 -300 {lab=VDDP}
N -380 -230 -380 -300 {lab=VDDP}
N -180 -230 -180 -300 {lab=VDDP}
N 420 -250 420 -300 {lab=VDDP}
N -520 300 -380 300 {lab=VSS}
N -380 300 -180 300 {lab=VSS}
N -180 300 220 300 {lab=VSS}
N 220 300 420 300 {lab=VSS}
N 420 300 600 300 {lab=VSS}
N -380 230 -380 300 {lab=VSS}
N -180 230 -180 300 {lab=VSS}
N 220 240 220 300 {lab=VSS}
N 420 210 420 300 {lab=VSS}
N 600 240 600 300 {lab=VSS}
N -520 0 -420 0 {lab=DL}
N -420 -200 -420 0 {lab=DL}
N -420 0 -420 200 {lab=DL}
N -380 -170 -380 0 {lab=DLB}
N -380 0 -380 170 {lab=DLB}
N -380 0 -320 0 {lab=DLB}
N -520 80 -480 80 {lab=WE}
N -260 40 -220 40 {lab=WE}
N -220 -200 -220 40 {lab=WE}
N -220 40 -220 200 {lab=WE}
N -180 -170 -180 40 {lab=WEB}
N -180 40 -180 170 {lab=WEB}
N -180 40 -120 40 {lab=WEB}
N 340 -220 380 -220 {lab=WEB}
N 420 -190 420 -160 {lab=VTOP}
N 340 -160 420 -160 {lab=VTOP}
N 420 -160 480 -160 {lab=VTOP}
N 340 -130 340 -160 {lab=VTOP}
N 480 -130 480 -160 {lab=VTOP}
N 340 -70 340 -20 {lab=BL}
N 340 -20 340 30 {lab=BL}
N 440 -100 440 -20 {lab=BL}
N 440 -20 440 60 {lab=BL}
N 340 -20 440 -20 {lab=BL}
N 220 -20 340 -20 {lab=BL}
N 220 90 220 -20 {lab=BL}
N 100 -20 220 -20 {lab=BL}
N 480 -70 480 20 {lab=BLB}
N 480 20 480 30 {lab=BLB}
N 380 -100 380 20 {lab=BLB}
N 380 20 380 60 {lab=BLB}
N 380 20 480 20 {lab=BLB}
N 480 20 600 20 {lab=BLB}
N 600 90 600 20 {lab=BLB}
N 600 20 760 20 {lab=BLB}
N 340 90 340 120 {lab=VBOT}
N 480 90 480 120 {lab=VBOT}
N 340 120 420 120 {lab=VBOT}
N 420 120 480 120 {lab=VBOT}
N 420 150 420 120 {lab=VBOT}
N 340 180 380 180 {lab=WE}
N 140 120 180 120 {lab=DLB}
N 140 210 180 210 {lab=WE}
N 220 150 220 165 {lab=NPL}
N 220 165 220 180 {lab=NPL}
N 640 120 680 120 {lab=DL}
N 640 210 680 210 {lab=WE}
N 600 150 600 165 {lab=NPR}
N 600 165 600 180 {lab=NPR}
C {iopin.sym} 100 -20 0 1 {name=p1 lab=BL}
C {iopin.sym} 760 20 0 0 {name=p2 lab=BLB}
C {ipin.sym} -520 0 0 0 {name=p3 lab=DL}
C {ipin.sym} -520 80 0 0 {name=p4 lab=WE}
C {iopin.sym} -520 -300 0 1 {name=p5 lab=VDDP}
C {iopin.sym} -520 300 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MDP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -200 0 1 {name=l1 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -320 0 0 1 {name=l3 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MEP l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MEN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 200 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -480 80 0 1 {name=l6 lab=WE}
C {lab_pin.sym} -260 40 0 0 {name=l7 lab=WE}
C {lab_pin.sym} -120 40 0 1 {name=l8 lab=WEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MPL1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 140 120 0 0 {name=l10 lab=DLB}
C {lab_pin.sym} 220 165 0 1 {name=l11 lab=NPL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 210 0 0 {name=MPL2 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 140 210 0 0 {name=l13 lab=WE}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 1 {name=MPR1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 680 120 0 1 {name=l15 lab=DL}
C {lab_pin.sym} 600 165 0 0 {name=l16 lab=NPR}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 210 0 1 {name=MPR2 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 680 210 0 1 {name=l18 lab=WE}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -100 0 1 {name=MXP1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -100 0 0 {name=l19 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=MXP2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 1 {name=MXN1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 60 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MXN2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MSP l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 340 -220 0 0 {name=l24 lab=WEB}
C {lab_pin.sym} 420 -160 3 0 {name=l25 lab=VTOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MSN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 340 180 0 0 {name=l27 lab=WE}
C {lab_pin.sym} 420 120 1 0 {name=l28 lab=VBOT}
