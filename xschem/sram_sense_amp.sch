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
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l_MP1_D lab=DIODE}
C {lab_pin.sym} 620 0 0 1 {name=l_MP1_G lab=DIODE}
C {lab_pin.sym} 660 -30 0 0 {name=l_MP1_S lab=VDDP}
C {lab_pin.sym} 660 0 0 0 {name=l_MP1_B lab=VDDP}
T {mirror diode, 5 um at about 1 uA per um The mirror's |Vgs| stays 49 mV or more below the pair's threshold at every corner, and the node is half the first cut's.} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l_MP2_D lab=OUT}
C {lab_pin.sym} 940 0 0 1 {name=l_MP2_G lab=DIODE}
C {lab_pin.sym} 980 -30 0 0 {name=l_MP2_S lab=VDDP}
C {lab_pin.sym} 980 0 0 0 {name=l_MP2_B lab=VDDP}
T {mirror output, matched to XMP1} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MBAL l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_MBAL_D lab=VDDP}
C {lab_pin.sym} 1260 0 0 1 {name=l_MBAL_G lab=OUT}
C {lab_pin.sym} 1300 -30 0 0 {name=l_MBAL_S lab=VDDP}
C {lab_pin.sym} 1300 0 0 0 {name=l_MBAL_B lab=VDDP}
T {OUT load, sized so that OUT and DIODE fall together DIODE carries both mirror gates. Without this gate OUT falls ahead of DIODE when SAE rises, which the latch reads as an offset of several millivolts. The 5.5 um width makes the two read polarities equally fast.} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=PRE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_PRE1_D lab=DIODE}
C {lab_pin.sym} 1580 0 0 1 {name=l_PRE1_G lab=SAE}
C {lab_pin.sym} 1620 -30 0 0 {name=l_PRE1_S lab=VDDP}
C {lab_pin.sym} 1620 0 0 0 {name=l_PRE1_B lab=VDDP}
T {DIODE precharge while SAE is low, minimum} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=PRE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_PRE2_D lab=OUT}
C {lab_pin.sym} -20 240 0 1 {name=l_PRE2_G lab=SAE}
C {lab_pin.sym} 20 210 0 0 {name=l_PRE2_S lab=VDDP}
C {lab_pin.sym} 20 240 0 0 {name=l_PRE2_B lab=VDDP}
T {OUT precharge, matched to XPRE1} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MT l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l_MT_D lab=TAIL}
C {lab_pin.sym} 300 240 0 1 {name=l_MT_G lab=SAE}
C {lab_pin.sym} 340 270 0 0 {name=l_MT_S lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l_MT_B lab=VSS}
T {tail, 2 um long for about 10 uA This is the only static current while SAE is high, and it sets the DC margin.} 280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MBST1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l_MBST1_D lab=TAIL}
C {lab_pin.sym} 620 240 0 1 {name=l_MBST1_G lab=SAE}
C {lab_pin.sym} 660 270 0 0 {name=l_MBST1_S lab=BOOST}
C {lab_pin.sym} 660 240 0 0 {name=l_MBST1_B lab=VSS}
T {boost switch on SAE, 1.2 um The stack conducts from SAE rising until SAEB falls, 50 ps to 80 ps, and pulls TAIL down from VDDP less one threshold. A wider stack drives DIODE and OUT so far down that the pair leaves saturation and the read gets slower.} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MBST2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l_MBST2_D lab=BOOST}
C {lab_pin.sym} 940 240 0 1 {name=l_MBST2_G lab=SAEB}
C {lab_pin.sym} 980 270 0 0 {name=l_MBST2_S lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l_MBST2_B lab=VSS}
T {boost switch on SAEB, matched to XMBST1} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MC1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l_MC1N_D lab=SAEB}
C {lab_pin.sym} 1260 240 0 1 {name=l_MC1N_G lab=SAE}
C {lab_pin.sym} 1300 270 0 0 {name=l_MC1N_S lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=l_MC1N_B lab=VSS}
T {SAEB inverter, minimum NMOS sets the boost length} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MC1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l_MC1P_D lab=SAEB}
C {lab_pin.sym} 1580 240 0 1 {name=l_MC1P_G lab=SAE}
C {lab_pin.sym} 1620 210 0 0 {name=l_MC1P_S lab=VDDP}
C {lab_pin.sym} 1620 240 0 0 {name=l_MC1P_B lab=VDDP}
T {SAEB pull-up, wide enough to reset the latch soon after SAE falls} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MC2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MC2N_D lab=LATCH}
C {lab_pin.sym} -20 480 0 1 {name=l_MC2N_G lab=SAEB}
C {lab_pin.sym} 20 510 0 0 {name=l_MC2N_S lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l_MC2N_B lab=VSS}
T {LATCH inverter pull-down, resets the latch} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MC2P l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l_MC2P_D lab=LATCH}
C {lab_pin.sym} 300 480 0 1 {name=l_MC2P_G lab=SAEB}
C {lab_pin.sym} 340 450 0 0 {name=l_MC2P_S lab=VDDP}
C {lab_pin.sym} 340 480 0 0 {name=l_MC2P_B lab=VDDP}
T {LATCH pull-up, 0.9 um for a sharp enable} 280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=LT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l_LT_D lab=LATCHTAIL}
C {lab_pin.sym} 620 480 0 1 {name=l_LT_G lab=LATCH}
C {lab_pin.sym} 660 510 0 0 {name=l_LT_S lab=VSS}
C {lab_pin.sym} 660 480 0 0 {name=l_LT_B lab=VSS}
T {latch tail, 0.6 um A stronger tail makes the latch faster but shortens the time in which it integrates the input, and its own mismatch then decides more reads.} 600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=LA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l_LA_D lab=FOOTA}
C {lab_pin.sym} 940 480 0 1 {name=l_LA_G lab=OUT}
C {lab_pin.sym} 980 510 0 0 {name=l_LA_S lab=LATCHTAIL}
C {lab_pin.sym} 980 480 0 0 {name=l_LA_B lab=VSS}
T {latch input on OUT, 3 um for offset With 1 um inputs the latch's offset alone failed 6 of 30 samples at ss_cold.} 920 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=LB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l_LB_D lab=FOOTB}
C {lab_pin.sym} 1260 480 0 1 {name=l_LB_G lab=DIODE}
C {lab_pin.sym} 1300 510 0 0 {name=l_LB_S lab=LATCHTAIL}
C {lab_pin.sym} 1300 480 0 0 {name=l_LB_B lab=VSS}
T {latch input on DIODE, matched to XLA} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=NCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l_NCA_D lab=DECA}
C {lab_pin.sym} 1580 480 0 1 {name=l_NCA_G lab=DECB}
C {lab_pin.sym} 1620 510 0 0 {name=l_NCA_S lab=FOOTA}
C {lab_pin.sym} 1620 480 0 0 {name=l_NCA_B lab=VSS}
T {cross-coupled NMOS, 0.5 um} 1560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=NCB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l_NCB_D lab=DECB}
C {lab_pin.sym} -20 720 0 1 {name=l_NCB_G lab=DECA}
C {lab_pin.sym} 20 750 0 0 {name=l_NCB_S lab=FOOTB}
C {lab_pin.sym} 20 720 0 0 {name=l_NCB_B lab=VSS}
T {cross-coupled NMOS, matched to XNCA} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=PCA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l_PCA_D lab=DECA}
C {lab_pin.sym} 300 720 0 1 {name=l_PCA_G lab=DECB}
C {lab_pin.sym} 340 690 0 0 {name=l_PCA_S lab=VDDP}
C {lab_pin.sym} 340 720 0 0 {name=l_PCA_B lab=VDDP}
T {cross-coupled PMOS, 0.3 um} 280 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=PCB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l_PCB_D lab=DECB}
C {lab_pin.sym} 620 720 0 1 {name=l_PCB_G lab=DECA}
C {lab_pin.sym} 660 690 0 0 {name=l_PCB_S lab=VDDP}
C {lab_pin.sym} 660 720 0 0 {name=l_PCB_B lab=VDDP}
T {cross-coupled PMOS, matched to XPCA} 600 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=RA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l_RA_D lab=DECA}
C {lab_pin.sym} 940 720 0 1 {name=l_RA_G lab=LATCH}
C {lab_pin.sym} 980 690 0 0 {name=l_RA_S lab=VDDP}
C {lab_pin.sym} 980 720 0 0 {name=l_RA_B lab=VDDP}
T {DECA reset while LATCH is low, minimum} 920 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=RB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l_RB_D lab=DECB}
C {lab_pin.sym} 1260 720 0 1 {name=l_RB_G lab=LATCH}
C {lab_pin.sym} 1300 690 0 0 {name=l_RB_S lab=VDDP}
C {lab_pin.sym} 1300 720 0 0 {name=l_RB_B lab=VDDP}
T {DECB reset, matched to XRA} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=RFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l_RFA_D lab=FOOTA}
C {lab_pin.sym} 1580 720 0 1 {name=l_RFA_G lab=LATCH}
C {lab_pin.sym} 1620 690 0 0 {name=l_RFA_S lab=VDDP}
C {lab_pin.sym} 1620 720 0 0 {name=l_RFA_B lab=VDDP}
T {FOOTA reset, minimum Without it the winning side's FOOT and LATCHTAIL recharge only through XRA, and SO stays high for 0.5 ns after SAE falls.} 1560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=RFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l_RFB_D lab=FOOTB}
C {lab_pin.sym} -20 960 0 1 {name=l_RFB_G lab=LATCH}
C {lab_pin.sym} 20 930 0 0 {name=l_RFB_S lab=VDDP}
C {lab_pin.sym} 20 960 0 0 {name=l_RFB_B lab=VDDP}
T {FOOTB reset, matched to XRFA} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=OAP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l_OAP_D lab=SO}
C {lab_pin.sym} 300 960 0 1 {name=l_OAP_G lab=DECA}
C {lab_pin.sym} 340 930 0 0 {name=l_OAP_S lab=VDDP}
C {lab_pin.sym} 340 960 0 0 {name=l_OAP_B lab=VDDP}
T {SO driver, 0.75 um pull-up The pull-down on DECA is kept weak so that SO switches while DECA is still near mid-rail.} 280 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=OAN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l_OAN1_D lab=SO}
C {lab_pin.sym} 620 960 0 1 {name=l_OAN1_G lab=DECA}
C {lab_pin.sym} 660 990 0 0 {name=l_OAN1_S lab=VSS}
C {lab_pin.sym} 660 960 0 0 {name=l_OAN1_B lab=VSS}
T {SO pull-down, minimum} 600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=OAN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l_OAN2_D lab=SO}
C {lab_pin.sym} 940 960 0 1 {name=l_OAN2_G lab=SOB}
C {lab_pin.sym} 980 990 0 0 {name=l_OAN2_S lab=VSS}
C {lab_pin.sym} 980 960 0 0 {name=l_OAN2_B lab=VSS}
T {SO held low by SOB, 0.3 um While the latch is balanced both DEC nodes sit near mid-rail. XOAN2 and XOBN2 then act as a cross-coupled pair, so SO and SOB cannot both rise.} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 960 0 0 {name=OBP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 990 0 0 {name=l_OBP_D lab=SOB}
C {lab_pin.sym} 1260 960 0 1 {name=l_OBP_G lab=DECB}
C {lab_pin.sym} 1300 930 0 0 {name=l_OBP_S lab=VDDP}
C {lab_pin.sym} 1300 960 0 0 {name=l_OBP_B lab=VDDP}
T {SOB driver, matched to XOAP} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=OBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l_OBN1_D lab=SOB}
C {lab_pin.sym} 1580 960 0 1 {name=l_OBN1_G lab=DECB}
C {lab_pin.sym} 1620 990 0 0 {name=l_OBN1_S lab=VSS}
C {lab_pin.sym} 1620 960 0 0 {name=l_OBN1_B lab=VSS}
T {SOB pull-down, matched to XOAN1} 1560 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=OBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_OBN2_D lab=SOB}
C {lab_pin.sym} -20 1200 0 1 {name=l_OBN2_G lab=SO}
C {lab_pin.sym} 20 1230 0 0 {name=l_OBN2_S lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l_OBN2_B lab=VSS}
T {SOB held low by SO, matched to XOAN2} -40 1250 0 0 0.2 0.2 {}
