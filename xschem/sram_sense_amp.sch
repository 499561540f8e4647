v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_sense_amp: typed out by xschem/typeout.py from xschem/blocks/sram_sense_amp.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=SAE}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=SO}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=SOB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MIN1_D lab=DIODE}
C {lab_pin.sym} -20 0 0 1 {name=l_MIN1_G lab=BL}
C {lab_pin.sym} 20 30 0 0 {name=l_MIN1_S lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l_MIN1_B lab=VSS}
T {input pair, 0.78 um2 for offset Minimum length and 1 um fingers give the highest threshold in the kit, which keeps the pair saturated with its gates at VDDP.} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MIN2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l_MIN2_D lab=OUT}
C {lab_pin.sym} 300 0 0 1 {name=l_MIN2_G lab=BLB}
C {lab_pin.sym} 340 30 0 0 {name=l_MIN2_S lab=TAIL}
C {lab_pin.sym} 340 0 0 0 {name=l_MIN2_B lab=VSS}
T {matched to XMIN1} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l_MP1_D lab=DIODE}
C {lab_pin.sym} 620 0 0 1 {name=l_MP1_G lab=DIODE}
C {lab_pin.sym} 660 -30 0 0 {name=l_MP1_S lab=VDDP}
C {lab_pin.sym} 660 0 0 0 {name=l_MP1_B lab=VDDP}
T {mirror diode, wide for a low Vgs At 1 uA per um the mirror's |Vgs| stays 50 mV or more below the pair's threshold at every corner.} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l_MP2_D lab=OUT}
C {lab_pin.sym} 940 0 0 1 {name=l_MP2_G lab=DIODE}
C {lab_pin.sym} 980 -30 0 0 {name=l_MP2_S lab=VDDP}
C {lab_pin.sym} 980 0 0 0 {name=l_MP2_B lab=VDDP}
T {mirror output, matched to XMP1} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MBAL l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_MBAL_D lab=VDDP}
C {lab_pin.sym} 1260 0 0 1 {name=l_MBAL_G lab=OUT}
C {lab_pin.sym} 1300 -30 0 0 {name=l_MBAL_S lab=VDDP}
C {lab_pin.sym} 1300 0 0 0 {name=l_MBAL_B lab=VDDP}
T {output load, copy of XMP1 This gate loads OUT as the two mirror gates load DIODE, so both nodes fall together when SAE rises. Without it OUT moves ahead of DIODE, which slows SO and can glitch SO while BLB is the higher line.} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=PRE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_PRE1_D lab=DIODE}
C {lab_pin.sym} 1580 0 0 1 {name=l_PRE1_G lab=SAE}
C {lab_pin.sym} 1620 -30 0 0 {name=l_PRE1_S lab=VDDP}
C {lab_pin.sym} 1620 0 0 0 {name=l_PRE1_B lab=VDDP}
T {DIODE precharge while SAE is low, minimum Both first-stage nodes are pulled to VDDP between reads, so the second stage turns off as soon as SAE falls and every read starts from the same level.} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=PRE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_PRE2_D lab=OUT}
C {lab_pin.sym} -20 240 0 1 {name=l_PRE2_G lab=SAE}
C {lab_pin.sym} 20 210 0 0 {name=l_PRE2_S lab=VDDP}
C {lab_pin.sym} 20 240 0 0 {name=l_PRE2_B lab=VDDP}
T {OUT precharge, matched to XPRE1} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MT l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l_MT_D lab=TAIL}
C {lab_pin.sym} 300 240 0 1 {name=l_MT_G lab=SAE}
C {lab_pin.sym} 340 270 0 0 {name=l_MT_S lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l_MT_B lab=VSS}
T {tail, long for about 13 uA} 280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MBST1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l_MBST1_D lab=TAIL}
C {lab_pin.sym} 620 240 0 1 {name=l_MBST1_G lab=SAE}
C {lab_pin.sym} 660 270 0 0 {name=l_MBST1_S lab=BOOST}
C {lab_pin.sym} 660 240 0 0 {name=l_MBST1_B lab=VSS}
T {boost switch on SAE The tail alone takes about 1 ns to pull the first stage down from VDDP. The boost stack adds 0.6 mA to 0.9 mA for the first 0.16 ns to 0.26 ns after SAE rises and is off at balance, so the margin is set by the tail alone.} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MBST2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l_MBST2_D lab=BOOST}
C {lab_pin.sym} 940 240 0 1 {name=l_MBST2_G lab=CHAIN3}
C {lab_pin.sym} 980 270 0 0 {name=l_MBST2_S lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l_MBST2_B lab=VSS}
T {boost switch on the delayed SAE} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MC1N l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l_MC1N_D lab=CHAIN1}
C {lab_pin.sym} 1260 240 0 1 {name=l_MC1N_G lab=SAE}
C {lab_pin.sym} 1300 270 0 0 {name=l_MC1N_S lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=l_MC1N_B lab=VSS}
T {boost delay, long NMOS sets the pulse width} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MC1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l_MC1P_D lab=CHAIN1}
C {lab_pin.sym} 1580 240 0 1 {name=l_MC1P_G lab=SAE}
C {lab_pin.sym} 1620 210 0 0 {name=l_MC1P_S lab=VDDP}
C {lab_pin.sym} 1620 240 0 0 {name=l_MC1P_B lab=VDDP}
T {boost delay, short PMOS} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MC2N l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MC2N_D lab=CHAIN2}
C {lab_pin.sym} -20 480 0 1 {name=l_MC2N_G lab=CHAIN1}
C {lab_pin.sym} 20 510 0 0 {name=l_MC2N_S lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l_MC2N_B lab=VSS}
T {boost delay, long NMOS} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MC2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l_MC2P_D lab=CHAIN2}
C {lab_pin.sym} 300 480 0 1 {name=l_MC2P_G lab=CHAIN1}
C {lab_pin.sym} 340 450 0 0 {name=l_MC2P_S lab=VDDP}
C {lab_pin.sym} 340 480 0 0 {name=l_MC2P_B lab=VDDP}
T {boost delay, short PMOS} 280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MC3N l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l_MC3N_D lab=CHAIN3}
C {lab_pin.sym} 620 480 0 1 {name=l_MC3N_G lab=CHAIN2}
C {lab_pin.sym} 660 510 0 0 {name=l_MC3N_S lab=VSS}
C {lab_pin.sym} 660 480 0 0 {name=l_MC3N_B lab=VSS}
T {boost delay, long NMOS} 600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MC3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l_MC3P_D lab=CHAIN3}
C {lab_pin.sym} 940 480 0 1 {name=l_MC3P_G lab=CHAIN2}
C {lab_pin.sym} 980 450 0 0 {name=l_MC3P_S lab=VDDP}
C {lab_pin.sym} 980 480 0 0 {name=l_MC3P_B lab=VDDP}
T {boost delay, short PMOS} 920 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=MA1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 510 0 0 {name=l_MA1_D lab=REFA}
C {lab_pin.sym} 1260 480 0 1 {name=l_MA1_G lab=DIODE}
C {lab_pin.sym} 1300 450 0 0 {name=l_MA1_S lab=VDDP}
C {lab_pin.sym} 1300 480 0 0 {name=l_MA1_B lab=VDDP}
T {SO compare, diode side} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MA2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l_MA2_D lab=DECA}
C {lab_pin.sym} 1580 480 0 1 {name=l_MA2_G lab=OUT}
C {lab_pin.sym} 1620 450 0 0 {name=l_MA2_S lab=VDDP}
C {lab_pin.sym} 1620 480 0 0 {name=l_MA2_B lab=VDDP}
T {SO compare, output side} 1560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=NA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l_NA1_D lab=REFA}
C {lab_pin.sym} -20 720 0 1 {name=l_NA1_G lab=REFA}
C {lab_pin.sym} 20 750 0 0 {name=l_NA1_S lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l_NA1_B lab=VSS}
T {SO load diode, narrow for a small node} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=NA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l_NA2_D lab=DECA}
C {lab_pin.sym} 300 720 0 1 {name=l_NA2_G lab=REFA}
C {lab_pin.sym} 340 750 0 0 {name=l_NA2_S lab=VSS}
C {lab_pin.sym} 340 720 0 0 {name=l_NA2_B lab=VSS}
T {SO load mirror, matched to XNA1} 280 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=MB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l_MB1_D lab=DECB}
C {lab_pin.sym} 620 720 0 1 {name=l_MB1_G lab=DIODE}
C {lab_pin.sym} 660 690 0 0 {name=l_MB1_S lab=VDDP}
C {lab_pin.sym} 660 720 0 0 {name=l_MB1_B lab=VDDP}
T {SOB compare, diode side} 600 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l_MB2_D lab=REFB}
C {lab_pin.sym} 940 720 0 1 {name=l_MB2_G lab=OUT}
C {lab_pin.sym} 980 690 0 0 {name=l_MB2_S lab=VDDP}
C {lab_pin.sym} 980 720 0 0 {name=l_MB2_B lab=VDDP}
T {SOB compare, output side} 920 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=NB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l_NB1_D lab=REFB}
C {lab_pin.sym} 1260 720 0 1 {name=l_NB1_G lab=REFB}
C {lab_pin.sym} 1300 750 0 0 {name=l_NB1_S lab=VSS}
C {lab_pin.sym} 1300 720 0 0 {name=l_NB1_B lab=VSS}
T {SOB load diode, narrow for a small node} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=NB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l_NB2_D lab=DECB}
C {lab_pin.sym} 1580 720 0 1 {name=l_NB2_G lab=REFB}
C {lab_pin.sym} 1620 750 0 0 {name=l_NB2_S lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l_NB2_B lab=VSS}
T {SOB load mirror, matched to XNB1} 1560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=RA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l_RA_D lab=DECA}
C {lab_pin.sym} -20 960 0 1 {name=l_RA_G lab=SAE}
C {lab_pin.sym} 20 930 0 0 {name=l_RA_S lab=VDDP}
C {lab_pin.sym} 20 960 0 0 {name=l_RA_B lab=VDDP}
T {SO reset while SAE is low, minimum} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=RB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l_RB_D lab=DECB}
C {lab_pin.sym} 300 960 0 1 {name=l_RB_G lab=SAE}
C {lab_pin.sym} 340 930 0 0 {name=l_RB_S lab=VDDP}
C {lab_pin.sym} 340 960 0 0 {name=l_RB_B lab=VDDP}
T {SOB reset while SAE is low, minimum} 280 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=IAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l_IAN_D lab=SO}
C {lab_pin.sym} 620 960 0 1 {name=l_IAN_G lab=DECA}
C {lab_pin.sym} 660 990 0 0 {name=l_IAN_S lab=VSS}
C {lab_pin.sym} 660 960 0 0 {name=l_IAN_B lab=VSS}
T {SO inverter, drives one latch stack} 600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=IAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 0 {name=l_IAP_D lab=SO}
C {lab_pin.sym} 940 960 0 1 {name=l_IAP_G lab=DECA}
C {lab_pin.sym} 980 930 0 0 {name=l_IAP_S lab=VDDP}
C {lab_pin.sym} 980 960 0 0 {name=l_IAP_B lab=VDDP}
T {SO inverter pull-up} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=IBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l_IBN_D lab=SOB}
C {lab_pin.sym} 1260 960 0 1 {name=l_IBN_G lab=DECB}
C {lab_pin.sym} 1300 990 0 0 {name=l_IBN_S lab=VSS}
C {lab_pin.sym} 1300 960 0 0 {name=l_IBN_B lab=VSS}
T {SOB inverter, drives one latch stack} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=IBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l_IBP_D lab=SOB}
C {lab_pin.sym} 1580 960 0 1 {name=l_IBP_G lab=DECB}
C {lab_pin.sym} 1620 930 0 0 {name=l_IBP_S lab=VDDP}
C {lab_pin.sym} 1620 960 0 0 {name=l_IBP_B lab=VDDP}
T {SOB inverter pull-up} 1560 1010 0 0 0.2 0.2 {}
