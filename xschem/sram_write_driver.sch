v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_write_driver: typed out by xschem/typeout.py from xschem/blocks/sram_write_driver.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=DL}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=WE}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MDP_D lab=DLB}
C {lab_pin.sym} -20 0 0 1 {name=l_MDP_G lab=DL}
C {lab_pin.sym} 20 -30 0 0 {name=l_MDP_S lab=VDDP}
C {lab_pin.sym} 20 0 0 0 {name=l_MDP_B lab=VDDP}
T {data and enable inverters} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l_MDN_D lab=DLB}
C {lab_pin.sym} 300 0 0 1 {name=l_MDN_G lab=DL}
C {lab_pin.sym} 340 30 0 0 {name=l_MDN_S lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l_MDN_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MEP l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l_MEP_D lab=WEB}
C {lab_pin.sym} 620 0 0 1 {name=l_MEP_G lab=WE}
C {lab_pin.sym} 660 -30 0 0 {name=l_MEP_S lab=VDDP}
C {lab_pin.sym} 660 0 0 0 {name=l_MEP_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MEN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l_MEN_D lab=WEB}
C {lab_pin.sym} 940 0 0 1 {name=l_MEN_G lab=WE}
C {lab_pin.sym} 980 30 0 0 {name=l_MEN_S lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l_MEN_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MPL1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l_MPL1_D lab=BL}
C {lab_pin.sym} 1260 0 0 1 {name=l_MPL1_G lab=DLB}
C {lab_pin.sym} 1300 30 0 0 {name=l_MPL1_S lab=NPL}
C {lab_pin.sym} 1300 0 0 0 {name=l_MPL1_B lab=VSS}
T {pull-down stacks, take a 30 fF bit line to 10% in 0.25 ns at ss_cold} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MPL2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MPL2_D lab=NPL}
C {lab_pin.sym} 1580 0 0 1 {name=l_MPL2_G lab=WE}
C {lab_pin.sym} 1620 30 0 0 {name=l_MPL2_S lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l_MPL2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MPR1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MPR1_D lab=BLB}
C {lab_pin.sym} -20 240 0 1 {name=l_MPR1_G lab=DL}
C {lab_pin.sym} 20 270 0 0 {name=l_MPR1_S lab=NPR}
C {lab_pin.sym} 20 240 0 0 {name=l_MPR1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MPR2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l_MPR2_D lab=NPR}
C {lab_pin.sym} 300 240 0 1 {name=l_MPR2_G lab=WE}
C {lab_pin.sym} 340 270 0 0 {name=l_MPR2_S lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l_MPR2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MXP1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l_MXP1_D lab=BL}
C {lab_pin.sym} 620 240 0 1 {name=l_MXP1_G lab=BLB}
C {lab_pin.sym} 660 210 0 0 {name=l_MXP1_S lab=VTOP}
C {lab_pin.sym} 660 240 0 0 {name=l_MXP1_B lab=VDDP}
T {cross-coupled pair, holds the high line at VDDP with precharge off} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MXP2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l_MXP2_D lab=BLB}
C {lab_pin.sym} 940 240 0 1 {name=l_MXP2_G lab=BL}
C {lab_pin.sym} 980 210 0 0 {name=l_MXP2_S lab=VTOP}
C {lab_pin.sym} 980 240 0 0 {name=l_MXP2_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MXN1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l_MXN1_D lab=BL}
C {lab_pin.sym} 1260 240 0 1 {name=l_MXN1_G lab=BLB}
C {lab_pin.sym} 1300 270 0 0 {name=l_MXN1_S lab=VBOT}
C {lab_pin.sym} 1300 240 0 0 {name=l_MXN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MXN2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l_MXN2_D lab=BLB}
C {lab_pin.sym} 1580 240 0 1 {name=l_MXN2_G lab=BL}
C {lab_pin.sym} 1620 270 0 0 {name=l_MXN2_S lab=VBOT}
C {lab_pin.sym} 1620 240 0 0 {name=l_MXN2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MSP l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_MSP_D lab=VTOP}
C {lab_pin.sym} -20 480 0 1 {name=l_MSP_G lab=WEB}
C {lab_pin.sym} 20 450 0 0 {name=l_MSP_S lab=VDDP}
C {lab_pin.sym} 20 480 0 0 {name=l_MSP_B lab=VDDP}
T {supply and ground switches, off in a read so that the pair never latches the bit lines} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MSN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l_MSN_D lab=VBOT}
C {lab_pin.sym} 300 480 0 1 {name=l_MSN_G lab=WE}
C {lab_pin.sym} 340 510 0 0 {name=l_MSN_S lab=VSS}
C {lab_pin.sym} 340 480 0 0 {name=l_MSN_B lab=VSS}
