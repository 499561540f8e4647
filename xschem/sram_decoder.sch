v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_decoder: typed out by xschem/typeout.py from xschem/blocks/sram_decoder.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=AL0}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=AL1}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=AL2}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=AL3}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=WLEN}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=WLON}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=PDC}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=WL0}
C {iopin.sym} -200 20 0 0 {name=p9 lab=WL1}
C {iopin.sym} -200 60 0 0 {name=p10 lab=WL2}
C {iopin.sym} -200 100 0 0 {name=p11 lab=WL3}
C {iopin.sym} -200 140 0 0 {name=p12 lab=WL4}
C {iopin.sym} -200 180 0 0 {name=p13 lab=WL5}
C {iopin.sym} -200 220 0 0 {name=p14 lab=WL6}
C {iopin.sym} -200 260 0 0 {name=p15 lab=WL7}
C {iopin.sym} -200 300 0 0 {name=p16 lab=WL8}
C {iopin.sym} -200 340 0 0 {name=p17 lab=WL9}
C {iopin.sym} -200 380 0 0 {name=p18 lab=WL10}
C {iopin.sym} -200 420 0 0 {name=p19 lab=WL11}
C {iopin.sym} -200 460 0 0 {name=p20 lab=WL12}
C {iopin.sym} -200 500 0 0 {name=p21 lab=WL13}
C {iopin.sym} -200 540 0 0 {name=p22 lab=WL14}
C {iopin.sym} -200 580 0 0 {name=p23 lab=WL15}
C {iopin.sym} -200 620 0 0 {name=p24 lab=VDDP}
C {iopin.sym} -200 660 0 0 {name=p25 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xIA0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 1 {name=l_IA0_A lab=AL0}
C {lab_pin.sym} 40 0 0 0 {name=l_IA0_Y lab=ALB0}
T {address complements} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 0 0 0 {name=xIA1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 0 0 1 {name=l_IA1_A lab=AL1}
C {lab_pin.sym} 360 0 0 0 {name=l_IA1_Y lab=ALB1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 0 0 0 {name=xIA2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 0 0 1 {name=l_IA2_A lab=AL2}
C {lab_pin.sym} 680 0 0 0 {name=l_IA2_Y lab=ALB2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 0 0 0 {name=xIA3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 0 0 1 {name=l_IA3_A lab=AL3}
C {lab_pin.sym} 1000 0 0 0 {name=l_IA3_Y lab=ALB3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1280 0 0 0 {name=xPA0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -20 0 1 {name=l_PA0_A lab=ALB1}
C {lab_pin.sym} 1220 20 0 1 {name=l_PA0_B lab=ALB0}
C {lab_pin.sym} 1340 0 0 0 {name=l_PA0_Y lab=PA0}
T {low-pair predecode, settles while the input latches are open} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 0 0 0 {name=xPA1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 -20 0 1 {name=l_PA1_A lab=ALB1}
C {lab_pin.sym} 1540 20 0 1 {name=l_PA1_B lab=AL0}
C {lab_pin.sym} 1660 0 0 0 {name=l_PA1_Y lab=PA1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 240 0 0 {name=xPA2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 220 0 1 {name=l_PA2_A lab=AL1}
C {lab_pin.sym} -60 260 0 1 {name=l_PA2_B lab=ALB0}
C {lab_pin.sym} 60 240 0 0 {name=l_PA2_Y lab=PA2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 240 0 0 {name=xPA3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 220 0 1 {name=l_PA3_A lab=AL1}
C {lab_pin.sym} 260 260 0 1 {name=l_PA3_B lab=AL0}
C {lab_pin.sym} 380 240 0 0 {name=l_PA3_Y lab=PA3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 640 240 0 0 {name=xPH0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 220 0 1 {name=l_PH0_A lab=ALB3}
C {lab_pin.sym} 580 260 0 1 {name=l_PH0_B lab=ALB2}
C {lab_pin.sym} 700 240 0 0 {name=l_PH0_X lab=PH0}
T {high-pair predecode, settles while the input latches are open} 600 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 960 240 0 0 {name=xPH1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 220 0 1 {name=l_PH1_A lab=ALB3}
C {lab_pin.sym} 900 260 0 1 {name=l_PH1_B lab=AL2}
C {lab_pin.sym} 1020 240 0 0 {name=l_PH1_X lab=PH1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1280 240 0 0 {name=xPH2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 220 0 1 {name=l_PH2_A lab=AL3}
C {lab_pin.sym} 1220 260 0 1 {name=l_PH2_B lab=ALB2}
C {lab_pin.sym} 1340 240 0 0 {name=l_PH2_X lab=PH2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 240 0 0 {name=xPH3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 220 0 1 {name=l_PH3_A lab=AL3}
C {lab_pin.sym} 1540 260 0 1 {name=l_PH3_B lab=AL2}
C {lab_pin.sym} 1660 240 0 0 {name=l_PH3_X lab=PH3}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 480 0 0 {name=xPB0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 440 0 1 {name=l_PB0_A lab=WLON}
C {lab_pin.sym} -60 480 0 1 {name=l_PB0_B lab=WLEN}
C {lab_pin.sym} -60 520 0 1 {name=l_PB0_C lab=PH0}
C {lab_pin.sym} 60 480 0 0 {name=l_PB0_Y lab=PB0}
T {timed predecode: WLEN starts the row and WLON ends it} -40 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 320 480 0 0 {name=xPB1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 440 0 1 {name=l_PB1_A lab=WLON}
C {lab_pin.sym} 260 480 0 1 {name=l_PB1_B lab=WLEN}
C {lab_pin.sym} 260 520 0 1 {name=l_PB1_C lab=PH1}
C {lab_pin.sym} 380 480 0 0 {name=l_PB1_Y lab=PB1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 640 480 0 0 {name=xPB2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 440 0 1 {name=l_PB2_A lab=WLON}
C {lab_pin.sym} 580 480 0 1 {name=l_PB2_B lab=WLEN}
C {lab_pin.sym} 580 520 0 1 {name=l_PB2_C lab=PH2}
C {lab_pin.sym} 700 480 0 0 {name=l_PB2_Y lab=PB2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 960 480 0 0 {name=xPB3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 440 0 1 {name=l_PB3_A lab=WLON}
C {lab_pin.sym} 900 480 0 1 {name=l_PB3_B lab=WLEN}
C {lab_pin.sym} 900 520 0 1 {name=l_PB3_C lab=PH3}
C {lab_pin.sym} 1020 480 0 0 {name=l_PB3_Y lab=PB3}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 480 0 0 {name=xND0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 460 0 1 {name=l_ND0_A lab=PA0}
C {lab_pin.sym} 1220 500 0 1 {name=l_ND0_B lab=PB0}
C {lab_pin.sym} 1340 480 0 0 {name=l_ND0_Y lab=SEL0}
T {row 0 final decode, double strength for the rising edge into the driver} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M1P0 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l_M1P0_D lab=WLB0}
C {lab_pin.sym} 1580 480 0 1 {name=l_M1P0_G lab=SEL0}
C {lab_pin.sym} 1620 450 0 0 {name=l_M1P0_S lab=VDDP}
C {lab_pin.sym} 1620 480 0 0 {name=l_M1P0_B lab=VDDP}
T {first driver stage, fans out to the output stage only} 1560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M1N0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l_M1N0_D lab=WLB0}
C {lab_pin.sym} -20 720 0 1 {name=l_M1N0_G lab=SEL0}
C {lab_pin.sym} 20 750 0 0 {name=l_M1N0_S lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l_M1N0_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=M2P0 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l_M2P0_D lab=WL0}
C {lab_pin.sym} 300 720 0 1 {name=l_M2P0_G lab=WLB0}
C {lab_pin.sym} 340 690 0 0 {name=l_M2P0_S lab=VDDP}
C {lab_pin.sym} 340 720 0 0 {name=l_M2P0_B lab=VDDP}
T {output stage, drives 32 long access gates (about 70 fF) and 40 um of wire} 280 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=M2N0 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l_M2N0_D lab=WL0}
C {lab_pin.sym} 620 720 0 1 {name=l_M2N0_G lab=WLB0}
C {lab_pin.sym} 660 750 0 0 {name=l_M2N0_S lab=VSS}
C {lab_pin.sym} 660 720 0 0 {name=l_M2N0_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MCL0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l_MCL0_D lab=WL0}
C {lab_pin.sym} 940 720 0 1 {name=l_MCL0_G lab=PDC}
C {lab_pin.sym} 980 750 0 0 {name=l_MCL0_S lab=VSS}
C {lab_pin.sym} 980 720 0 0 {name=l_MCL0_B lab=VSS}
T {clamp, holds the row low from VDD while VDDP is down} 920 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 720 0 0 {name=xND1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 700 0 1 {name=l_ND1_A lab=PA1}
C {lab_pin.sym} 1220 740 0 1 {name=l_ND1_B lab=PB0}
C {lab_pin.sym} 1340 720 0 0 {name=l_ND1_Y lab=SEL1}
T {row 1} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=M1P1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l_M1P1_D lab=WLB1}
C {lab_pin.sym} 1580 720 0 1 {name=l_M1P1_G lab=SEL1}
C {lab_pin.sym} 1620 690 0 0 {name=l_M1P1_S lab=VDDP}
C {lab_pin.sym} 1620 720 0 0 {name=l_M1P1_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M1N1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_M1N1_D lab=WLB1}
C {lab_pin.sym} -20 960 0 1 {name=l_M1N1_G lab=SEL1}
C {lab_pin.sym} 20 990 0 0 {name=l_M1N1_S lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l_M1N1_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=M2P1 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l_M2P1_D lab=WL1}
C {lab_pin.sym} 300 960 0 1 {name=l_M2P1_G lab=WLB1}
C {lab_pin.sym} 340 930 0 0 {name=l_M2P1_S lab=VDDP}
C {lab_pin.sym} 340 960 0 0 {name=l_M2P1_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=M2N1 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l_M2N1_D lab=WL1}
C {lab_pin.sym} 620 960 0 1 {name=l_M2N1_G lab=WLB1}
C {lab_pin.sym} 660 990 0 0 {name=l_M2N1_S lab=VSS}
C {lab_pin.sym} 660 960 0 0 {name=l_M2N1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MCL1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l_MCL1_D lab=WL1}
C {lab_pin.sym} 940 960 0 1 {name=l_MCL1_G lab=PDC}
C {lab_pin.sym} 980 990 0 0 {name=l_MCL1_S lab=VSS}
C {lab_pin.sym} 980 960 0 0 {name=l_MCL1_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 960 0 0 {name=xND2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 940 0 1 {name=l_ND2_A lab=PA2}
C {lab_pin.sym} 1220 980 0 1 {name=l_ND2_B lab=PB0}
C {lab_pin.sym} 1340 960 0 0 {name=l_ND2_Y lab=SEL2}
T {row 2} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=M1P2 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l_M1P2_D lab=WLB2}
C {lab_pin.sym} 1580 960 0 1 {name=l_M1P2_G lab=SEL2}
C {lab_pin.sym} 1620 930 0 0 {name=l_M1P2_S lab=VDDP}
C {lab_pin.sym} 1620 960 0 0 {name=l_M1P2_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1N2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_M1N2_D lab=WLB2}
C {lab_pin.sym} -20 1200 0 1 {name=l_M1N2_G lab=SEL2}
C {lab_pin.sym} 20 1230 0 0 {name=l_M1N2_S lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l_M1N2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M2P2 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 0 {name=l_M2P2_D lab=WL2}
C {lab_pin.sym} 300 1200 0 1 {name=l_M2P2_G lab=WLB2}
C {lab_pin.sym} 340 1170 0 0 {name=l_M2P2_S lab=VDDP}
C {lab_pin.sym} 340 1200 0 0 {name=l_M2P2_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M2N2 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l_M2N2_D lab=WL2}
C {lab_pin.sym} 620 1200 0 1 {name=l_M2N2_G lab=WLB2}
C {lab_pin.sym} 660 1230 0 0 {name=l_M2N2_S lab=VSS}
C {lab_pin.sym} 660 1200 0 0 {name=l_M2N2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MCL2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l_MCL2_D lab=WL2}
C {lab_pin.sym} 940 1200 0 1 {name=l_MCL2_G lab=PDC}
C {lab_pin.sym} 980 1230 0 0 {name=l_MCL2_S lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l_MCL2_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 1200 0 0 {name=xND3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1180 0 1 {name=l_ND3_A lab=PA3}
C {lab_pin.sym} 1220 1220 0 1 {name=l_ND3_B lab=PB0}
C {lab_pin.sym} 1340 1200 0 0 {name=l_ND3_Y lab=SEL3}
T {row 3} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M1P3 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l_M1P3_D lab=WLB3}
C {lab_pin.sym} 1580 1200 0 1 {name=l_M1P3_G lab=SEL3}
C {lab_pin.sym} 1620 1170 0 0 {name=l_M1P3_S lab=VDDP}
C {lab_pin.sym} 1620 1200 0 0 {name=l_M1P3_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M1N3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l_M1N3_D lab=WLB3}
C {lab_pin.sym} -20 1440 0 1 {name=l_M1N3_G lab=SEL3}
C {lab_pin.sym} 20 1470 0 0 {name=l_M1N3_S lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l_M1N3_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=M2P3 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l_M2P3_D lab=WL3}
C {lab_pin.sym} 300 1440 0 1 {name=l_M2P3_G lab=WLB3}
C {lab_pin.sym} 340 1410 0 0 {name=l_M2P3_S lab=VDDP}
C {lab_pin.sym} 340 1440 0 0 {name=l_M2P3_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=M2N3 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l_M2N3_D lab=WL3}
C {lab_pin.sym} 620 1440 0 1 {name=l_M2N3_G lab=WLB3}
C {lab_pin.sym} 660 1470 0 0 {name=l_M2N3_S lab=VSS}
C {lab_pin.sym} 660 1440 0 0 {name=l_M2N3_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MCL3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 0 {name=l_MCL3_D lab=WL3}
C {lab_pin.sym} 940 1440 0 1 {name=l_MCL3_G lab=PDC}
C {lab_pin.sym} 980 1470 0 0 {name=l_MCL3_S lab=VSS}
C {lab_pin.sym} 980 1440 0 0 {name=l_MCL3_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 1440 0 0 {name=xND4 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1420 0 1 {name=l_ND4_A lab=PA0}
C {lab_pin.sym} 1220 1460 0 1 {name=l_ND4_B lab=PB1}
C {lab_pin.sym} 1340 1440 0 0 {name=l_ND4_Y lab=SEL4}
T {row 4} 1240 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=M1P4 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l_M1P4_D lab=WLB4}
C {lab_pin.sym} 1580 1440 0 1 {name=l_M1P4_G lab=SEL4}
C {lab_pin.sym} 1620 1410 0 0 {name=l_M1P4_S lab=VDDP}
C {lab_pin.sym} 1620 1440 0 0 {name=l_M1P4_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M1N4 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l_M1N4_D lab=WLB4}
C {lab_pin.sym} -20 1680 0 1 {name=l_M1N4_G lab=SEL4}
C {lab_pin.sym} 20 1710 0 0 {name=l_M1N4_S lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l_M1N4_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1680 0 0 {name=M2P4 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1710 0 0 {name=l_M2P4_D lab=WL4}
C {lab_pin.sym} 300 1680 0 1 {name=l_M2P4_G lab=WLB4}
C {lab_pin.sym} 340 1650 0 0 {name=l_M2P4_S lab=VDDP}
C {lab_pin.sym} 340 1680 0 0 {name=l_M2P4_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=M2N4 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l_M2N4_D lab=WL4}
C {lab_pin.sym} 620 1680 0 1 {name=l_M2N4_G lab=WLB4}
C {lab_pin.sym} 660 1710 0 0 {name=l_M2N4_S lab=VSS}
C {lab_pin.sym} 660 1680 0 0 {name=l_M2N4_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MCL4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 0 {name=l_MCL4_D lab=WL4}
C {lab_pin.sym} 940 1680 0 1 {name=l_MCL4_G lab=PDC}
C {lab_pin.sym} 980 1710 0 0 {name=l_MCL4_S lab=VSS}
C {lab_pin.sym} 980 1680 0 0 {name=l_MCL4_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 1680 0 0 {name=xND5 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1660 0 1 {name=l_ND5_A lab=PA1}
C {lab_pin.sym} 1220 1700 0 1 {name=l_ND5_B lab=PB1}
C {lab_pin.sym} 1340 1680 0 0 {name=l_ND5_Y lab=SEL5}
T {row 5} 1240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=M1P5 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l_M1P5_D lab=WLB5}
C {lab_pin.sym} 1580 1680 0 1 {name=l_M1P5_G lab=SEL5}
C {lab_pin.sym} 1620 1650 0 0 {name=l_M1P5_S lab=VDDP}
C {lab_pin.sym} 1620 1680 0 0 {name=l_M1P5_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M1N5 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l_M1N5_D lab=WLB5}
C {lab_pin.sym} -20 1920 0 1 {name=l_M1N5_G lab=SEL5}
C {lab_pin.sym} 20 1950 0 0 {name=l_M1N5_S lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l_M1N5_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1920 0 0 {name=M2P5 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 0 {name=l_M2P5_D lab=WL5}
C {lab_pin.sym} 300 1920 0 1 {name=l_M2P5_G lab=WLB5}
C {lab_pin.sym} 340 1890 0 0 {name=l_M2P5_S lab=VDDP}
C {lab_pin.sym} 340 1920 0 0 {name=l_M2P5_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1920 0 0 {name=M2N5 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 0 {name=l_M2N5_D lab=WL5}
C {lab_pin.sym} 620 1920 0 1 {name=l_M2N5_G lab=WLB5}
C {lab_pin.sym} 660 1950 0 0 {name=l_M2N5_S lab=VSS}
C {lab_pin.sym} 660 1920 0 0 {name=l_M2N5_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1920 0 0 {name=MCL5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 0 {name=l_MCL5_D lab=WL5}
C {lab_pin.sym} 940 1920 0 1 {name=l_MCL5_G lab=PDC}
C {lab_pin.sym} 980 1950 0 0 {name=l_MCL5_S lab=VSS}
C {lab_pin.sym} 980 1920 0 0 {name=l_MCL5_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 1920 0 0 {name=xND6 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1900 0 1 {name=l_ND6_A lab=PA2}
C {lab_pin.sym} 1220 1940 0 1 {name=l_ND6_B lab=PB1}
C {lab_pin.sym} 1340 1920 0 0 {name=l_ND6_Y lab=SEL6}
T {row 6} 1240 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=M1P6 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l_M1P6_D lab=WLB6}
C {lab_pin.sym} 1580 1920 0 1 {name=l_M1P6_G lab=SEL6}
C {lab_pin.sym} 1620 1890 0 0 {name=l_M1P6_S lab=VDDP}
C {lab_pin.sym} 1620 1920 0 0 {name=l_M1P6_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M1N6 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l_M1N6_D lab=WLB6}
C {lab_pin.sym} -20 2160 0 1 {name=l_M1N6_G lab=SEL6}
C {lab_pin.sym} 20 2190 0 0 {name=l_M1N6_S lab=VSS}
C {lab_pin.sym} 20 2160 0 0 {name=l_M1N6_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2160 0 0 {name=M2P6 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2190 0 0 {name=l_M2P6_D lab=WL6}
C {lab_pin.sym} 300 2160 0 1 {name=l_M2P6_G lab=WLB6}
C {lab_pin.sym} 340 2130 0 0 {name=l_M2P6_S lab=VDDP}
C {lab_pin.sym} 340 2160 0 0 {name=l_M2P6_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2160 0 0 {name=M2N6 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2130 0 0 {name=l_M2N6_D lab=WL6}
C {lab_pin.sym} 620 2160 0 1 {name=l_M2N6_G lab=WLB6}
C {lab_pin.sym} 660 2190 0 0 {name=l_M2N6_S lab=VSS}
C {lab_pin.sym} 660 2160 0 0 {name=l_M2N6_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2160 0 0 {name=MCL6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 0 {name=l_MCL6_D lab=WL6}
C {lab_pin.sym} 940 2160 0 1 {name=l_MCL6_G lab=PDC}
C {lab_pin.sym} 980 2190 0 0 {name=l_MCL6_S lab=VSS}
C {lab_pin.sym} 980 2160 0 0 {name=l_MCL6_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 2160 0 0 {name=xND7 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 2140 0 1 {name=l_ND7_A lab=PA3}
C {lab_pin.sym} 1220 2180 0 1 {name=l_ND7_B lab=PB1}
C {lab_pin.sym} 1340 2160 0 0 {name=l_ND7_Y lab=SEL7}
T {row 7} 1240 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2160 0 0 {name=M1P7 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2190 0 0 {name=l_M1P7_D lab=WLB7}
C {lab_pin.sym} 1580 2160 0 1 {name=l_M1P7_G lab=SEL7}
C {lab_pin.sym} 1620 2130 0 0 {name=l_M1P7_S lab=VDDP}
C {lab_pin.sym} 1620 2160 0 0 {name=l_M1P7_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M1N7 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l_M1N7_D lab=WLB7}
C {lab_pin.sym} -20 2400 0 1 {name=l_M1N7_G lab=SEL7}
C {lab_pin.sym} 20 2430 0 0 {name=l_M1N7_S lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l_M1N7_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=M2P7 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2430 0 0 {name=l_M2P7_D lab=WL7}
C {lab_pin.sym} 300 2400 0 1 {name=l_M2P7_G lab=WLB7}
C {lab_pin.sym} 340 2370 0 0 {name=l_M2P7_S lab=VDDP}
C {lab_pin.sym} 340 2400 0 0 {name=l_M2P7_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=M2N7 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l_M2N7_D lab=WL7}
C {lab_pin.sym} 620 2400 0 1 {name=l_M2N7_G lab=WLB7}
C {lab_pin.sym} 660 2430 0 0 {name=l_M2N7_S lab=VSS}
C {lab_pin.sym} 660 2400 0 0 {name=l_M2N7_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MCL7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l_MCL7_D lab=WL7}
C {lab_pin.sym} 940 2400 0 1 {name=l_MCL7_G lab=PDC}
C {lab_pin.sym} 980 2430 0 0 {name=l_MCL7_S lab=VSS}
C {lab_pin.sym} 980 2400 0 0 {name=l_MCL7_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 2400 0 0 {name=xND8 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 2380 0 1 {name=l_ND8_A lab=PA0}
C {lab_pin.sym} 1220 2420 0 1 {name=l_ND8_B lab=PB2}
C {lab_pin.sym} 1340 2400 0 0 {name=l_ND8_Y lab=SEL8}
T {row 8} 1240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M1P8 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l_M1P8_D lab=WLB8}
C {lab_pin.sym} 1580 2400 0 1 {name=l_M1P8_G lab=SEL8}
C {lab_pin.sym} 1620 2370 0 0 {name=l_M1P8_S lab=VDDP}
C {lab_pin.sym} 1620 2400 0 0 {name=l_M1P8_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=M1N8 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l_M1N8_D lab=WLB8}
C {lab_pin.sym} -20 2640 0 1 {name=l_M1N8_G lab=SEL8}
C {lab_pin.sym} 20 2670 0 0 {name=l_M1N8_S lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l_M1N8_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2640 0 0 {name=M2P8 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2670 0 0 {name=l_M2P8_D lab=WL8}
C {lab_pin.sym} 300 2640 0 1 {name=l_M2P8_G lab=WLB8}
C {lab_pin.sym} 340 2610 0 0 {name=l_M2P8_S lab=VDDP}
C {lab_pin.sym} 340 2640 0 0 {name=l_M2P8_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2640 0 0 {name=M2N8 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2610 0 0 {name=l_M2N8_D lab=WL8}
C {lab_pin.sym} 620 2640 0 1 {name=l_M2N8_G lab=WLB8}
C {lab_pin.sym} 660 2670 0 0 {name=l_M2N8_S lab=VSS}
C {lab_pin.sym} 660 2640 0 0 {name=l_M2N8_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2640 0 0 {name=MCL8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 0 {name=l_MCL8_D lab=WL8}
C {lab_pin.sym} 940 2640 0 1 {name=l_MCL8_G lab=PDC}
C {lab_pin.sym} 980 2670 0 0 {name=l_MCL8_S lab=VSS}
C {lab_pin.sym} 980 2640 0 0 {name=l_MCL8_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 2640 0 0 {name=xND9 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 2620 0 1 {name=l_ND9_A lab=PA1}
C {lab_pin.sym} 1220 2660 0 1 {name=l_ND9_B lab=PB2}
C {lab_pin.sym} 1340 2640 0 0 {name=l_ND9_Y lab=SEL9}
T {row 9} 1240 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2640 0 0 {name=M1P9 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l_M1P9_D lab=WLB9}
C {lab_pin.sym} 1580 2640 0 1 {name=l_M1P9_G lab=SEL9}
C {lab_pin.sym} 1620 2610 0 0 {name=l_M1P9_S lab=VDDP}
C {lab_pin.sym} 1620 2640 0 0 {name=l_M1P9_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=M1N9 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l_M1N9_D lab=WLB9}
C {lab_pin.sym} -20 2880 0 1 {name=l_M1N9_G lab=SEL9}
C {lab_pin.sym} 20 2910 0 0 {name=l_M1N9_S lab=VSS}
C {lab_pin.sym} 20 2880 0 0 {name=l_M1N9_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2880 0 0 {name=M2P9 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2910 0 0 {name=l_M2P9_D lab=WL9}
C {lab_pin.sym} 300 2880 0 1 {name=l_M2P9_G lab=WLB9}
C {lab_pin.sym} 340 2850 0 0 {name=l_M2P9_S lab=VDDP}
C {lab_pin.sym} 340 2880 0 0 {name=l_M2P9_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2880 0 0 {name=M2N9 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2850 0 0 {name=l_M2N9_D lab=WL9}
C {lab_pin.sym} 620 2880 0 1 {name=l_M2N9_G lab=WLB9}
C {lab_pin.sym} 660 2910 0 0 {name=l_M2N9_S lab=VSS}
C {lab_pin.sym} 660 2880 0 0 {name=l_M2N9_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2880 0 0 {name=MCL9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2850 0 0 {name=l_MCL9_D lab=WL9}
C {lab_pin.sym} 940 2880 0 1 {name=l_MCL9_G lab=PDC}
C {lab_pin.sym} 980 2910 0 0 {name=l_MCL9_S lab=VSS}
C {lab_pin.sym} 980 2880 0 0 {name=l_MCL9_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 2880 0 0 {name=xND10 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 2860 0 1 {name=l_ND10_A lab=PA2}
C {lab_pin.sym} 1220 2900 0 1 {name=l_ND10_B lab=PB2}
C {lab_pin.sym} 1340 2880 0 0 {name=l_ND10_Y lab=SEL10}
T {row 10} 1240 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2880 0 0 {name=M1P10 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2910 0 0 {name=l_M1P10_D lab=WLB10}
C {lab_pin.sym} 1580 2880 0 1 {name=l_M1P10_G lab=SEL10}
C {lab_pin.sym} 1620 2850 0 0 {name=l_M1P10_S lab=VDDP}
C {lab_pin.sym} 1620 2880 0 0 {name=l_M1P10_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=M1N10 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l_M1N10_D lab=WLB10}
C {lab_pin.sym} -20 3120 0 1 {name=l_M1N10_G lab=SEL10}
C {lab_pin.sym} 20 3150 0 0 {name=l_M1N10_S lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l_M1N10_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3120 0 0 {name=M2P10 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3150 0 0 {name=l_M2P10_D lab=WL10}
C {lab_pin.sym} 300 3120 0 1 {name=l_M2P10_G lab=WLB10}
C {lab_pin.sym} 340 3090 0 0 {name=l_M2P10_S lab=VDDP}
C {lab_pin.sym} 340 3120 0 0 {name=l_M2P10_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3120 0 0 {name=M2N10 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 0 {name=l_M2N10_D lab=WL10}
C {lab_pin.sym} 620 3120 0 1 {name=l_M2N10_G lab=WLB10}
C {lab_pin.sym} 660 3150 0 0 {name=l_M2N10_S lab=VSS}
C {lab_pin.sym} 660 3120 0 0 {name=l_M2N10_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3120 0 0 {name=MCL10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 0 {name=l_MCL10_D lab=WL10}
C {lab_pin.sym} 940 3120 0 1 {name=l_MCL10_G lab=PDC}
C {lab_pin.sym} 980 3150 0 0 {name=l_MCL10_S lab=VSS}
C {lab_pin.sym} 980 3120 0 0 {name=l_MCL10_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 3120 0 0 {name=xND11 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 3100 0 1 {name=l_ND11_A lab=PA3}
C {lab_pin.sym} 1220 3140 0 1 {name=l_ND11_B lab=PB2}
C {lab_pin.sym} 1340 3120 0 0 {name=l_ND11_Y lab=SEL11}
T {row 11} 1240 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3120 0 0 {name=M1P11 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3150 0 0 {name=l_M1P11_D lab=WLB11}
C {lab_pin.sym} 1580 3120 0 1 {name=l_M1P11_G lab=SEL11}
C {lab_pin.sym} 1620 3090 0 0 {name=l_M1P11_S lab=VDDP}
C {lab_pin.sym} 1620 3120 0 0 {name=l_M1P11_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M1N11 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l_M1N11_D lab=WLB11}
C {lab_pin.sym} -20 3360 0 1 {name=l_M1N11_G lab=SEL11}
C {lab_pin.sym} 20 3390 0 0 {name=l_M1N11_S lab=VSS}
C {lab_pin.sym} 20 3360 0 0 {name=l_M1N11_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3360 0 0 {name=M2P11 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3390 0 0 {name=l_M2P11_D lab=WL11}
C {lab_pin.sym} 300 3360 0 1 {name=l_M2P11_G lab=WLB11}
C {lab_pin.sym} 340 3330 0 0 {name=l_M2P11_S lab=VDDP}
C {lab_pin.sym} 340 3360 0 0 {name=l_M2P11_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3360 0 0 {name=M2N11 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3330 0 0 {name=l_M2N11_D lab=WL11}
C {lab_pin.sym} 620 3360 0 1 {name=l_M2N11_G lab=WLB11}
C {lab_pin.sym} 660 3390 0 0 {name=l_M2N11_S lab=VSS}
C {lab_pin.sym} 660 3360 0 0 {name=l_M2N11_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3360 0 0 {name=MCL11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3330 0 0 {name=l_MCL11_D lab=WL11}
C {lab_pin.sym} 940 3360 0 1 {name=l_MCL11_G lab=PDC}
C {lab_pin.sym} 980 3390 0 0 {name=l_MCL11_S lab=VSS}
C {lab_pin.sym} 980 3360 0 0 {name=l_MCL11_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 3360 0 0 {name=xND12 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 3340 0 1 {name=l_ND12_A lab=PA0}
C {lab_pin.sym} 1220 3380 0 1 {name=l_ND12_B lab=PB3}
C {lab_pin.sym} 1340 3360 0 0 {name=l_ND12_Y lab=SEL12}
T {row 12} 1240 3410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3360 0 0 {name=M1P12 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3390 0 0 {name=l_M1P12_D lab=WLB12}
C {lab_pin.sym} 1580 3360 0 1 {name=l_M1P12_G lab=SEL12}
C {lab_pin.sym} 1620 3330 0 0 {name=l_M1P12_S lab=VDDP}
C {lab_pin.sym} 1620 3360 0 0 {name=l_M1P12_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M1N12 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l_M1N12_D lab=WLB12}
C {lab_pin.sym} -20 3600 0 1 {name=l_M1N12_G lab=SEL12}
C {lab_pin.sym} 20 3630 0 0 {name=l_M1N12_S lab=VSS}
C {lab_pin.sym} 20 3600 0 0 {name=l_M1N12_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3600 0 0 {name=M2P12 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3630 0 0 {name=l_M2P12_D lab=WL12}
C {lab_pin.sym} 300 3600 0 1 {name=l_M2P12_G lab=WLB12}
C {lab_pin.sym} 340 3570 0 0 {name=l_M2P12_S lab=VDDP}
C {lab_pin.sym} 340 3600 0 0 {name=l_M2P12_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3600 0 0 {name=M2N12 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3570 0 0 {name=l_M2N12_D lab=WL12}
C {lab_pin.sym} 620 3600 0 1 {name=l_M2N12_G lab=WLB12}
C {lab_pin.sym} 660 3630 0 0 {name=l_M2N12_S lab=VSS}
C {lab_pin.sym} 660 3600 0 0 {name=l_M2N12_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3600 0 0 {name=MCL12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3570 0 0 {name=l_MCL12_D lab=WL12}
C {lab_pin.sym} 940 3600 0 1 {name=l_MCL12_G lab=PDC}
C {lab_pin.sym} 980 3630 0 0 {name=l_MCL12_S lab=VSS}
C {lab_pin.sym} 980 3600 0 0 {name=l_MCL12_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 3600 0 0 {name=xND13 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 3580 0 1 {name=l_ND13_A lab=PA1}
C {lab_pin.sym} 1220 3620 0 1 {name=l_ND13_B lab=PB3}
C {lab_pin.sym} 1340 3600 0 0 {name=l_ND13_Y lab=SEL13}
T {row 13} 1240 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3600 0 0 {name=M1P13 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3630 0 0 {name=l_M1P13_D lab=WLB13}
C {lab_pin.sym} 1580 3600 0 1 {name=l_M1P13_G lab=SEL13}
C {lab_pin.sym} 1620 3570 0 0 {name=l_M1P13_S lab=VDDP}
C {lab_pin.sym} 1620 3600 0 0 {name=l_M1P13_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=M1N13 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l_M1N13_D lab=WLB13}
C {lab_pin.sym} -20 3840 0 1 {name=l_M1N13_G lab=SEL13}
C {lab_pin.sym} 20 3870 0 0 {name=l_M1N13_S lab=VSS}
C {lab_pin.sym} 20 3840 0 0 {name=l_M1N13_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3840 0 0 {name=M2P13 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 0 {name=l_M2P13_D lab=WL13}
C {lab_pin.sym} 300 3840 0 1 {name=l_M2P13_G lab=WLB13}
C {lab_pin.sym} 340 3810 0 0 {name=l_M2P13_S lab=VDDP}
C {lab_pin.sym} 340 3840 0 0 {name=l_M2P13_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3840 0 0 {name=M2N13 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3810 0 0 {name=l_M2N13_D lab=WL13}
C {lab_pin.sym} 620 3840 0 1 {name=l_M2N13_G lab=WLB13}
C {lab_pin.sym} 660 3870 0 0 {name=l_M2N13_S lab=VSS}
C {lab_pin.sym} 660 3840 0 0 {name=l_M2N13_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3840 0 0 {name=MCL13 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3810 0 0 {name=l_MCL13_D lab=WL13}
C {lab_pin.sym} 940 3840 0 1 {name=l_MCL13_G lab=PDC}
C {lab_pin.sym} 980 3870 0 0 {name=l_MCL13_S lab=VSS}
C {lab_pin.sym} 980 3840 0 0 {name=l_MCL13_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 3840 0 0 {name=xND14 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 3820 0 1 {name=l_ND14_A lab=PA2}
C {lab_pin.sym} 1220 3860 0 1 {name=l_ND14_B lab=PB3}
C {lab_pin.sym} 1340 3840 0 0 {name=l_ND14_Y lab=SEL14}
T {row 14} 1240 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3840 0 0 {name=M1P14 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l_M1P14_D lab=WLB14}
C {lab_pin.sym} 1580 3840 0 1 {name=l_M1P14_G lab=SEL14}
C {lab_pin.sym} 1620 3810 0 0 {name=l_M1P14_S lab=VDDP}
C {lab_pin.sym} 1620 3840 0 0 {name=l_M1P14_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4080 0 0 {name=M1N14 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 0 {name=l_M1N14_D lab=WLB14}
C {lab_pin.sym} -20 4080 0 1 {name=l_M1N14_G lab=SEL14}
C {lab_pin.sym} 20 4110 0 0 {name=l_M1N14_S lab=VSS}
C {lab_pin.sym} 20 4080 0 0 {name=l_M1N14_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4080 0 0 {name=M2P14 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4110 0 0 {name=l_M2P14_D lab=WL14}
C {lab_pin.sym} 300 4080 0 1 {name=l_M2P14_G lab=WLB14}
C {lab_pin.sym} 340 4050 0 0 {name=l_M2P14_S lab=VDDP}
C {lab_pin.sym} 340 4080 0 0 {name=l_M2P14_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4080 0 0 {name=M2N14 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4050 0 0 {name=l_M2N14_D lab=WL14}
C {lab_pin.sym} 620 4080 0 1 {name=l_M2N14_G lab=WLB14}
C {lab_pin.sym} 660 4110 0 0 {name=l_M2N14_S lab=VSS}
C {lab_pin.sym} 660 4080 0 0 {name=l_M2N14_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4080 0 0 {name=MCL14 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4050 0 0 {name=l_MCL14_D lab=WL14}
C {lab_pin.sym} 940 4080 0 1 {name=l_MCL14_G lab=PDC}
C {lab_pin.sym} 980 4110 0 0 {name=l_MCL14_S lab=VSS}
C {lab_pin.sym} 980 4080 0 0 {name=l_MCL14_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 4080 0 0 {name=xND15 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 4060 0 1 {name=l_ND15_A lab=PA3}
C {lab_pin.sym} 1220 4100 0 1 {name=l_ND15_B lab=PB3}
C {lab_pin.sym} 1340 4080 0 0 {name=l_ND15_Y lab=SEL15}
T {row 15} 1240 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4080 0 0 {name=M1P15 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4110 0 0 {name=l_M1P15_D lab=WLB15}
C {lab_pin.sym} 1580 4080 0 1 {name=l_M1P15_G lab=SEL15}
C {lab_pin.sym} 1620 4050 0 0 {name=l_M1P15_S lab=VDDP}
C {lab_pin.sym} 1620 4080 0 0 {name=l_M1P15_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4320 0 0 {name=M1N15 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 0 {name=l_M1N15_D lab=WLB15}
C {lab_pin.sym} -20 4320 0 1 {name=l_M1N15_G lab=SEL15}
C {lab_pin.sym} 20 4350 0 0 {name=l_M1N15_S lab=VSS}
C {lab_pin.sym} 20 4320 0 0 {name=l_M1N15_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4320 0 0 {name=M2P15 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4350 0 0 {name=l_M2P15_D lab=WL15}
C {lab_pin.sym} 300 4320 0 1 {name=l_M2P15_G lab=WLB15}
C {lab_pin.sym} 340 4290 0 0 {name=l_M2P15_S lab=VDDP}
C {lab_pin.sym} 340 4320 0 0 {name=l_M2P15_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4320 0 0 {name=M2N15 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4290 0 0 {name=l_M2N15_D lab=WL15}
C {lab_pin.sym} 620 4320 0 1 {name=l_M2N15_G lab=WLB15}
C {lab_pin.sym} 660 4350 0 0 {name=l_M2N15_S lab=VSS}
C {lab_pin.sym} 660 4320 0 0 {name=l_M2N15_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4320 0 0 {name=MCL15 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4290 0 0 {name=l_MCL15_D lab=WL15}
C {lab_pin.sym} 940 4320 0 1 {name=l_MCL15_G lab=PDC}
C {lab_pin.sym} 980 4350 0 0 {name=l_MCL15_S lab=VSS}
C {lab_pin.sym} 980 4320 0 0 {name=l_MCL15_B lab=VSS}
