v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense amplifier} -250 -540 0 0 0.4 0.4 {}
T {first stage} 0 -480 0 0 0.3 0.3 {}
T {latch} 1000 -480 0 0 0.3 0.3 {}
T {SO and SOB drivers} 1660 -480 0 0 0.3 0.3 {}
T {SAE and SAEB inverters} -80 360 0 0 0.3 0.3 {}
T {XPRE1 minimum} -60 -250 0 0 0.15 0.15 {}
T {XMP1 5 um, about 1 uA per um} 60 -360 0 0 0.15 0.15 {}
T {XMP2 matched to XMP1} 330 -360 0 0 0.15 0.15 {}
T {XMBAL OUT falls with DIODE} 540 -250 0 0 0.15 0.15 {}
T {XPRE2 matched to XPRE1} 680 -360 0 0 0.15 0.15 {}
T {XMIN1 0.78 um2 for offset} -20 -60 0 0 0.15 0.15 {}
T {XMIN2 matched to XMIN1} 400 -60 0 0 0.15 0.15 {}
T {XMT 2 um long, about 10 uA} 100 80 0 0 0.15 0.15 {}
T {XMBST1 1.2 um, boost of 95 ps (ff_hot) to 210 ps (ss_cold) from the loaded SAE line} 480 30 0 0 0.15 0.15 {}
T {XMBST2 matched to XMBST1} 480 130 0 0 0.15 0.15 {}
T {XMC1P resets the latch soon after SAE falls} -200 400 0 0 0.15 0.15 {}
T {XMC1N 0.24 um long, sets the boost length} -200 600 0 0 0.15 0.15 {}
T {XMC2P 0.3 um, a slow enable that lets the first stage develop} 240 430 0 0 0.15 0.15 {}
T {XMC2N resets the latch} 240 570 0 0 0.15 0.15 {}
T {XRA minimum} 900 -360 0 0 0.15 0.15 {}
T {XPCA 0.3 um} 1080 -360 0 0 0.15 0.15 {}
T {XPCB matched to XPCA} 1340 -360 0 0 0.15 0.15 {}
T {XRB matched to XRA} 1480 -250 0 0 0.15 0.15 {}
T {XNCA 2 um by 0.16 um for offset} 1060 -140 0 0 0.15 0.15 {}
T {XNCB matched to XNCA} 1400 -140 0 0 0.15 0.15 {}
T {XRFA minimum} 880 30 0 0 0.15 0.15 {}
T {XRFB matched to XRFA} 1560 30 0 0 0.15 0.15 {}
T {XLA 3 um for offset} 1020 40 0 0 0.15 0.15 {}
T {XLB matched to XLA} 1400 40 0 0 0.15 0.15 {}
T {XLT 0.6 um, sets the integration time} 1280 130 0 0 0.15 0.15 {}
T {XOAP 0.75 um pull-up} 1600 -360 0 0 0.15 0.15 {}
T {XOAN1 minimum, weak on DECA} 1560 -60 0 0 0.15 0.15 {}
T {XOAN2 0.3 um, holds SO low} 1700 110 0 0 0.15 0.15 {}
T {XOBP matched to XOAP} 2060 -360 0 0 0.15 0.15 {}
T {XOBN1 matched to XOAN1} 2100 -60 0 0 0.15 0.15 {}
T {XOBN2 matched to XOAN2} 1960 110 0 0 0.15 0.15 {}
N -250 -400 20 -400 {}
N 20 -400 140 -400 {}
N 140 -400 380 -400 {}
N 380 -400 580 -400 {}
N 580 -400 700 -400 {}
N 700 -400 1020 -400 {}
N 1020 -400 1140 -400 {}
N 1140 -400 1380 -400 {}
N 1380 -400 1500 -400 {}
N 1500 -400 1720 -400 {}
N 1720 -400 2080 -400 {}
N -250 300 260 300 {}
N 260 300 460 300 {}
N 460 300 1260 300 {}
N 1260 300 2100 300 {}
N 20 -330 20 -400 {}
N 140 -330 140 -400 {}
N 380 -330 380 -400 {}
N 580 -330 580 -400 {}
N 700 -330 700 -400 {}
N 180 -300 260 -300 {}
N 260 -300 340 -300 {}
N 260 -300 260 -240 {}
N 140 -270 140 -240 {}
N 20 -270 20 -240 {}
N 20 -240 140 -240 {}
N 140 -240 260 -240 {}
N 140 -240 140 -130 {}
N 380 -270 380 -200 {}
N 380 -200 380 -130 {}
N 380 -200 480 -200 {}
N 480 -200 480 -300 {}
N 480 -300 540 -300 {}
N 480 -200 700 -200 {}
N 700 -200 700 -270 {}
N 140 -70 140 -40 {}
N 380 -70 380 -40 {}
N 140 -40 260 -40 {}
N 260 -40 380 -40 {}
N 380 -40 460 -40 {}
N 260 -40 260 10 {}
N 460 -40 460 10 {}
N 460 70 460 90 {}
N 460 90 460 110 {}
N 260 70 260 300 {}
N 460 170 460 300 {}
N -20 440 -40 440 {}
N -40 440 -40 500 {}
N -40 500 -40 560 {}
N -40 560 -20 560 {}
N 20 470 20 500 {}
N 20 500 20 530 {}
N 20 500 160 500 {}
N 180 440 160 440 {}
N 160 440 160 500 {}
N 160 500 160 560 {}
N 160 560 180 560 {}
N 220 470 220 500 {}
N 220 500 220 530 {}
N 220 500 280 500 {}
N 1020 -330 1020 -400 {}
N 1140 -330 1140 -400 {}
N 1380 -330 1380 -400 {}
N 1500 -330 1500 -400 {}
N 1140 -270 1140 -250 {}
N 1140 -250 1140 -200 {}
N 1140 -200 1140 -180 {}
N 1140 -180 1140 -130 {}
N 1020 -270 1020 -250 {}
N 1020 -250 1140 -250 {}
N 1380 -270 1380 -250 {}
N 1380 -250 1380 -220 {}
N 1380 -220 1380 -160 {}
N 1380 -160 1380 -130 {}
N 1500 -270 1500 -250 {}
N 1500 -250 1380 -250 {}
N 1180 -300 1240 -300 {}
N 1240 -300 1240 -220 {}
N 1240 -220 1380 -220 {}
N 1340 -300 1280 -300 {}
N 1280 -300 1280 -200 {}
N 1280 -200 1140 -200 {}
N 1180 -100 1240 -100 {}
N 1240 -100 1240 -160 {}
N 1240 -160 1380 -160 {}
N 1340 -100 1280 -100 {}
N 1280 -100 1280 -180 {}
N 1280 -180 1140 -180 {}
N 1140 -70 1140 -50 {}
N 1140 -50 1140 -30 {}
N 1380 -70 1380 -50 {}
N 1380 -50 1380 -30 {}
N 1140 30 1140 60 {}
N 1140 60 1260 60 {}
N 1260 60 1380 60 {}
N 1380 60 1380 30 {}
N 1260 60 1260 90 {}
N 1260 150 1260 300 {}
N 1720 -330 1720 -400 {}
N 2080 -330 2080 -400 {}
N 1680 -300 1660 -300 {}
N 1660 -300 1660 -200 {}
N 1660 -200 1660 -100 {}
N 1660 -100 1680 -100 {}
N 2120 -300 2140 -300 {}
N 2140 -300 2140 -200 {}
N 2140 -200 2140 -100 {}
N 2140 -100 2120 -100 {}
N 1720 -270 1720 -200 {}
N 1720 -200 1720 -130 {}
N 1720 -200 1780 -200 {}
N 1780 -200 1780 -40 {}
N 1780 -40 1780 30 {}
N 2080 -270 2080 -200 {}
N 2080 -200 2080 -130 {}
N 2080 -200 2020 -200 {}
N 2020 -200 2020 -20 {}
N 2020 -20 2020 30 {}
N 1820 60 1860 60 {}
N 1860 60 1860 -20 {}
N 1860 -20 2020 -20 {}
N 1980 60 1940 60 {}
N 1940 60 1940 -40 {}
N 1940 -40 1780 -40 {}
C {ipin.sym} -250 -160 0 0 {name=p1 lab=BL}
C {ipin.sym} -250 -120 0 0 {name=p2 lab=BLB}
C {ipin.sym} -250 -40 0 0 {name=p3 lab=SAE}
C {opin.sym} 2250 -200 0 0 {name=p4 lab=SO}
C {opin.sym} 2250 -160 0 0 {name=p5 lab=SOB}
C {iopin.sym} -250 -400 0 1 {name=p6 lab=VDD}
C {iopin.sym} -250 300 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 0 {name=MIN1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 1 {name=MIN2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 1 {name=MP1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=MP2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MBAL l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=PRE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 1 {name=PRE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=MT l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=MBST1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 140 0 0 {name=MBST2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MC1N l=0.24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MC1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MC2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MC2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=LT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=LA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 1 {name=LB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -100 0 1 {name=NCA l=0.16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -100 0 0 {name=NCB l=0.16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -300 0 1 {name=PCA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -300 0 0 {name=PCB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=RA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 1 {name=RB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -20 0 0 {name=RFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -20 0 1 {name=RFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=OAP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=OAN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 1 {name=OAN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 1 {name=OBP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 1 {name=OBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=OBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -240 0 0 {name=l1 lab=DIODE}
C {lab_pin.sym} 480 -200 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 260 -40 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 460 90 0 0 {name=l4 lab=BOOST}
C {lab_pin.sym} 100 -100 0 0 {name=l5 lab=BL}
C {lab_pin.sym} 420 -100 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=SAE}
C {lab_pin.sym} 740 -300 0 1 {name=l8 lab=SAE}
C {lab_pin.sym} 220 40 0 0 {name=l9 lab=SAE}
C {lab_pin.sym} 420 40 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 420 140 0 0 {name=l11 lab=SAEB}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 140 -300 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -300 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 -300 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 580 -270 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 700 -300 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 140 -100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 260 40 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 460 40 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 460 140 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -40 500 0 0 {name=l23 lab=SAE}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=SAEB}
C {lab_pin.sym} 280 500 0 1 {name=l25 lab=LATCH}
C {lab_pin.sym} 20 410 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 410 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 220 440 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 590 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 220 590 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 -250 0 0 {name=l34 lab=DECA}
C {lab_pin.sym} 1500 -250 0 1 {name=l35 lab=DECB}
C {lab_pin.sym} 1140 -50 0 0 {name=l36 lab=FOOTA}
C {lab_pin.sym} 1380 -50 0 1 {name=l37 lab=FOOTB}
C {lab_pin.sym} 1260 60 0 0 {name=l38 lab=LATCHTAIL}
C {lab_pin.sym} 980 -300 0 0 {name=l39 lab=LATCH}
C {lab_pin.sym} 1540 -300 0 1 {name=l40 lab=LATCH}
C {lab_pin.sym} 1220 120 0 0 {name=l41 lab=LATCH}
C {lab_pin.sym} 1100 0 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 1420 0 0 1 {name=l43 lab=DIODE}
C {lab_pin.sym} 940 -20 0 0 {name=l44 lab=LATCH}
C {lab_pin.sym} 980 -50 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 980 -20 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 980 10 0 1 {name=l47 lab=FOOTA}
C {lab_pin.sym} 1580 -20 0 1 {name=l48 lab=LATCH}
C {lab_pin.sym} 1540 -50 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1540 -20 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1540 10 0 0 {name=l51 lab=FOOTB}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1140 -300 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1380 -300 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1500 -300 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1140 -100 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1380 -100 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1260 120 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1660 -200 0 0 {name=l61 lab=DECA}
C {lab_pin.sym} 2140 -200 0 1 {name=l62 lab=DECB}
C {lab_pin.sym} 1780 -200 0 1 {name=l63 lab=SO}
C {lab_pin.sym} 2020 -200 0 0 {name=l64 lab=SOB}
C {lab_pin.sym} 1720 -300 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1720 -100 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1720 -70 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2080 -100 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2080 -70 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1780 60 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1780 90 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2020 60 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 90 0 1 {name=l74 lab=VSS}
