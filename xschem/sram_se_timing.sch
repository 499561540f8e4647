v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_se_timing: typed out by xschem/typeout.py from xschem/blocks/sram_se_timing.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=WLEN}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=WEL}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=PDC}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=DWLF}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=DWL}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=WLON}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=SAE}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=LE}
C {iopin.sym} -200 20 0 0 {name=p9 lab=PREON}
C {iopin.sym} -200 60 0 0 {name=p10 lab=VDDP}
C {iopin.sym} -200 100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=DTNA l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_DTNA_D lab=DPB}
C {lab_pin.sym} -20 0 0 1 {name=l_DTNA_G lab=WLEN}
C {lab_pin.sym} 20 30 0 0 {name=l_DTNA_S lab=DPBMA}
C {lab_pin.sym} 20 0 0 0 {name=l_DTNA_B lab=VSS}
T {decode copy, the same gates and loads as one real row} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=DTNB l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l_DTNB_D lab=DPBMA}
C {lab_pin.sym} 300 0 0 1 {name=l_DTNB_G lab=WLON}
C {lab_pin.sym} 340 30 0 0 {name=l_DTNB_S lab=DPBMB}
C {lab_pin.sym} 340 0 0 0 {name=l_DTNB_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=DTNC l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l_DTNC_D lab=DPBMB}
C {lab_pin.sym} 620 0 0 1 {name=l_DTNC_G lab=VDDP}
C {lab_pin.sym} 660 30 0 0 {name=l_DTNC_S lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l_DTNC_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=DTPA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l_DTPA_D lab=DPB}
C {lab_pin.sym} 940 0 0 1 {name=l_DTPA_G lab=WLEN}
C {lab_pin.sym} 980 -30 0 0 {name=l_DTPA_S lab=VDDP}
C {lab_pin.sym} 980 0 0 0 {name=l_DTPA_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=DTPB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_DTPB_D lab=DPB}
C {lab_pin.sym} 1260 0 0 1 {name=l_DTPB_G lab=WLON}
C {lab_pin.sym} 1300 -30 0 0 {name=l_DTPB_S lab=VDDP}
C {lab_pin.sym} 1300 0 0 0 {name=l_DTPB_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=DTPC l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_DTPC_D lab=DPB}
C {lab_pin.sym} 1580 0 0 1 {name=l_DTPC_G lab=VDDP}
C {lab_pin.sym} 1620 -30 0 0 {name=l_DTPC_S lab=VDDP}
C {lab_pin.sym} 1620 0 0 0 {name=l_DTPC_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=DF1A l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_DF1A_D lab=DFO1}
C {lab_pin.sym} -20 240 0 1 {name=l_DF1A_G lab=VDDP}
C {lab_pin.sym} 20 270 0 0 {name=l_DF1A_S lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l_DF1A_B lab=VSS}
T {predecode fan-out copy: the unselected row NOR2s of the three other rows on a real predecode output} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=DF1B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l_DF1B_D lab=DFO1}
C {lab_pin.sym} 300 240 0 1 {name=l_DF1B_G lab=DPB}
C {lab_pin.sym} 340 270 0 0 {name=l_DF1B_S lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l_DF1B_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=DF1C l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l_DF1C_D lab=DFM1}
C {lab_pin.sym} 620 240 0 1 {name=l_DF1C_G lab=VDDP}
C {lab_pin.sym} 660 210 0 0 {name=l_DF1C_S lab=VDDP}
C {lab_pin.sym} 660 240 0 0 {name=l_DF1C_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=DF1D l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l_DF1D_D lab=DFO1}
C {lab_pin.sym} 940 240 0 1 {name=l_DF1D_G lab=DPB}
C {lab_pin.sym} 980 210 0 0 {name=l_DF1D_S lab=DFM1}
C {lab_pin.sym} 980 240 0 0 {name=l_DF1D_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=DF2A l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l_DF2A_D lab=DFO2}
C {lab_pin.sym} 1260 240 0 1 {name=l_DF2A_G lab=VDDP}
C {lab_pin.sym} 1300 270 0 0 {name=l_DF2A_S lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=l_DF2A_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=DF2B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l_DF2B_D lab=DFO2}
C {lab_pin.sym} 1580 240 0 1 {name=l_DF2B_G lab=DPB}
C {lab_pin.sym} 1620 270 0 0 {name=l_DF2B_S lab=VSS}
C {lab_pin.sym} 1620 240 0 0 {name=l_DF2B_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=DF2C l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_DF2C_D lab=DFM2}
C {lab_pin.sym} -20 480 0 1 {name=l_DF2C_G lab=VDDP}
C {lab_pin.sym} 20 450 0 0 {name=l_DF2C_S lab=VDDP}
C {lab_pin.sym} 20 480 0 0 {name=l_DF2C_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=DF2D l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l_DF2D_D lab=DFO2}
C {lab_pin.sym} 300 480 0 1 {name=l_DF2D_G lab=DPB}
C {lab_pin.sym} 340 450 0 0 {name=l_DF2D_S lab=DFM2}
C {lab_pin.sym} 340 480 0 0 {name=l_DF2D_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=DF3A l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l_DF3A_D lab=DFO3}
C {lab_pin.sym} 620 480 0 1 {name=l_DF3A_G lab=VDDP}
C {lab_pin.sym} 660 510 0 0 {name=l_DF3A_S lab=VSS}
C {lab_pin.sym} 660 480 0 0 {name=l_DF3A_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=DF3B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l_DF3B_D lab=DFO3}
C {lab_pin.sym} 940 480 0 1 {name=l_DF3B_G lab=DPB}
C {lab_pin.sym} 980 510 0 0 {name=l_DF3B_S lab=VSS}
C {lab_pin.sym} 980 480 0 0 {name=l_DF3B_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=DF3C l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 510 0 0 {name=l_DF3C_D lab=DFM3}
C {lab_pin.sym} 1260 480 0 1 {name=l_DF3C_G lab=VDDP}
C {lab_pin.sym} 1300 450 0 0 {name=l_DF3C_S lab=VDDP}
C {lab_pin.sym} 1300 480 0 0 {name=l_DF3C_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=DF3D l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l_DF3D_D lab=DFO3}
C {lab_pin.sym} 1580 480 0 1 {name=l_DF3D_G lab=DPB}
C {lab_pin.sym} 1620 450 0 0 {name=l_DF3D_S lab=DFM3}
C {lab_pin.sym} 1620 480 0 0 {name=l_DF3D_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=DRNA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l_DRNA_D lab=DSEL}
C {lab_pin.sym} -20 720 0 1 {name=l_DRNA_G lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l_DRNA_S lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l_DRNA_B lab=VSS}
T {dummy row NOR2 and driver} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=DRNB l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l_DRNB_D lab=DSEL}
C {lab_pin.sym} 300 720 0 1 {name=l_DRNB_G lab=DPB}
C {lab_pin.sym} 340 750 0 0 {name=l_DRNB_S lab=VSS}
C {lab_pin.sym} 340 720 0 0 {name=l_DRNB_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=DRPA l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l_DRPA_D lab=DSELM}
C {lab_pin.sym} 620 720 0 1 {name=l_DRPA_G lab=VSS}
C {lab_pin.sym} 660 690 0 0 {name=l_DRPA_S lab=VDDP}
C {lab_pin.sym} 660 720 0 0 {name=l_DRPA_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=DRPB l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l_DRPB_D lab=DSEL}
C {lab_pin.sym} 940 720 0 1 {name=l_DRPB_G lab=DPB}
C {lab_pin.sym} 980 690 0 0 {name=l_DRPB_S lab=DSELM}
C {lab_pin.sym} 980 720 0 0 {name=l_DRPB_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=DM1P l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l_DM1P_D lab=DWLB}
C {lab_pin.sym} 1260 720 0 1 {name=l_DM1P_G lab=DSEL}
C {lab_pin.sym} 1300 690 0 0 {name=l_DM1P_S lab=VDDP}
C {lab_pin.sym} 1300 720 0 0 {name=l_DM1P_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=DM1N l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l_DM1N_D lab=DWLB}
C {lab_pin.sym} 1580 720 0 1 {name=l_DM1N_G lab=DSEL}
C {lab_pin.sym} 1620 750 0 0 {name=l_DM1N_S lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l_DM1N_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=DM2P l=0.13u w=4.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l_DM2P_D lab=DWL}
C {lab_pin.sym} -20 960 0 1 {name=l_DM2P_G lab=DWLB}
C {lab_pin.sym} 20 930 0 0 {name=l_DM2P_S lab=VDDP}
C {lab_pin.sym} 20 960 0 0 {name=l_DM2P_B lab=VDDP}
T {The pull-up is 4 um against a real row's 6 um, so the dummy row arrives later and the development at SAE is at least what the kit-cell decode gave. This matters most at ff_hot, where the development is smallest.} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=DM2N l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 0 {name=l_DM2N_D lab=DWL}
C {lab_pin.sym} 300 960 0 1 {name=l_DM2N_G lab=DWLB}
C {lab_pin.sym} 340 990 0 0 {name=l_DM2N_S lab=VSS}
C {lab_pin.sym} 340 960 0 0 {name=l_DM2N_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 640 960 0 0 {name=xRF1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 940 0 1 {name=l_RF1_A lab=DWLF}
C {lab_pin.sym} 580 980 0 1 {name=l_RF1_B lab=RSTN}
C {lab_pin.sym} 700 960 0 0 {name=l_RF1_Y lab=DFN}
T {far-end receiver, held off by the latch reset The reset must win over FIRED, so that a clock pulse cut short by PDC cannot leave SAE armed.} 600 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 960 960 0 0 {name=xWON VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880 920 0 1 {name=l_WON_A1 lab=DWLF}
C {lab_pin.sym} 880 960 0 1 {name=l_WON_A2 lab=WEL}
C {lab_pin.sym} 880 1000 0 1 {name=l_WON_B1 lab=DW}
C {lab_pin.sym} 1040 960 0 0 {name=l_WON_Y lab=WLON}
T {word lines off as soon as the dummy row arrives in a read, after the write tap in a write The far end drives this gate directly, one stage earlier than the receiver's output.} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1280 960 0 0 {name=xRST VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 940 0 1 {name=l_RST_A lab=PREON}
C {lab_pin.sym} 1220 980 0 1 {name=l_RST_B lab=PDC}
C {lab_pin.sym} 1340 960 0 0 {name=l_RST_Y lab=RSTN}
T {shared reset of the timing latches} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 960 0 0 {name=xFL1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 940 0 1 {name=l_FL1_A lab=DFN}
C {lab_pin.sym} 1540 980 0 1 {name=l_FL1_B lab=FIREDB}
C {lab_pin.sym} 1660 960 0 0 {name=l_FL1_Y lab=FIRED}
T {fired latch, set once the dummy row has risen at the far end} 1560 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1200 0 0 {name=xFL2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1180 0 1 {name=l_FL2_A lab=RSTN}
C {lab_pin.sym} -60 1220 0 1 {name=l_FL2_B lab=FIRED}
C {lab_pin.sym} 60 1200 0 0 {name=l_FL2_Y lab=FIREDB}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 320 1200 0 0 {name=xWD0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1180 0 1 {name=l_WD0_A lab=WEL}
C {lab_pin.sym} 260 1220 0 1 {name=l_WD0_B_N lab=FIRED}
C {lab_pin.sym} 380 1200 0 0 {name=l_WD0_Y lab=FIREDW}
T {write tap, keeps the word line up for at least twice the slowest flip Its input is gated to writes so that the delay cells stay quiet in a read.} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 640 1200 0 0 {name=xWD1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 1200 0 1 {name=l_WD1_A lab=FIREDW}
C {lab_pin.sym} 680 1200 0 0 {name=l_WD1_X lab=WD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 1200 0 0 {name=xWD2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 1200 0 1 {name=l_WD2_A lab=WD1}
C {lab_pin.sym} 1000 1200 0 0 {name=l_WD2_X lab=WD2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1280 1200 0 0 {name=xWD3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 1200 0 1 {name=l_WD3_A lab=WD2}
C {lab_pin.sym} 1320 1200 0 0 {name=l_WD3_X lab=DW}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1200 0 0 {name=xSAR VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 1180 0 1 {name=l_SAR_A lab=FIRED}
C {lab_pin.sym} 1540 1220 0 1 {name=l_SAR_B lab=WEL}
C {lab_pin.sym} 1660 1200 0 0 {name=l_SAR_Y lab=ARMEDN}
T {sense enable, from the dummy row's fall in a read until PREON clears FIRED The far end drives this gate directly, as it does WLON. FIRED clears only with the latch reset, so a pulse cut short by PDC still cannot raise SAE.} 1560 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 1440 0 0 {name=xSS VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1420 0 1 {name=l_SS_A lab=ARMEDN}
C {lab_pin.sym} -60 1460 0 1 {name=l_SS_B lab=DWLF}
C {lab_pin.sym} 60 1440 0 0 {name=l_SS_Y lab=SAEG}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 320 1440 0 0 {name=xSAP VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 1440 0 1 {name=l_SAP_A lab=SAEG}
C {lab_pin.sym} 360 1440 0 0 {name=l_SAP_Y lab=SAEN}
T {SAE driver, 16 amplifiers and 40 um of wire Keep the output stage at inv_8. With inv_16 the sharper SAE edge gave the amplifier's first stage too little time, and one ff_hot sample read a zero as a one.} 280 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 640 1440 0 0 {name=xSAB VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 1440 0 1 {name=l_SAB_A lab=SAEN}
C {lab_pin.sym} 680 1440 0 0 {name=l_SAB_Y lab=SAE}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 1440 0 0 {name=xT11 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 1440 0 1 {name=l_T11_A lab=SAE}
C {lab_pin.sym} 1000 1440 0 0 {name=l_T11_X lab=LEON}
T {LE width from SAE, longer than the extracted amplifier's decision and the latch's slower reset in the slowest sample at ss_cold} 920 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1280 1440 0 0 {name=xT21 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 1440 0 1 {name=l_T21_A lab=LEON}
C {lab_pin.sym} 1320 1440 0 0 {name=l_T21_X lab=T21}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 1440 0 0 {name=xT22 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 1440 0 1 {name=l_T22_A lab=T21}
C {lab_pin.sym} 1640 1440 0 0 {name=l_T22_X lab=T22}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 1680 0 0 {name=xT23 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1680 0 1 {name=l_T23_A lab=T22}
C {lab_pin.sym} 40 1680 0 0 {name=l_T23_X lab=LEOFF}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 320 1680 0 0 {name=xLEG VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1660 0 1 {name=l_LEG_A lab=LEOFF}
C {lab_pin.sym} 260 1700 0 1 {name=l_LEG_B_N lab=SAE}
C {lab_pin.sym} 380 1680 0 0 {name=l_LEG_Y lab=LEI}
T {LE pulse and driver, 16 latches and 40 um of wire LE opens with SAE. SO and SOB are both low until the amplifier decides, and the output latch is set only by the side that rises, so LE need not wait for it.} 280 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 640 1680 0 0 {name=xLEB VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 1680 0 1 {name=l_LEB_A lab=LEI}
C {lab_pin.sym} 680 1680 0 0 {name=l_LEB_X lab=LE}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 1680 0 0 {name=xPRR VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 1680 0 1 {name=l_PRR_A lab=LEOFF}
C {lab_pin.sym} 1000 1680 0 0 {name=l_PRR_Y lab=PRRN}
T {precharge return: after LE in a read, after the row has fallen in a write} 920 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 1280 1680 0 0 {name=xPRW VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1640 0 1 {name=l_PRW_A_N lab=WEL}
C {lab_pin.sym} 1220 1680 0 1 {name=l_PRW_B lab=DW}
C {lab_pin.sym} 1220 1720 0 1 {name=l_PRW_C lab=DFN}
C {lab_pin.sym} 1340 1680 0 0 {name=l_PRW_Y lab=PRWN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1680 0 0 {name=xPRO VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 1660 0 1 {name=l_PRO_A lab=PRRN}
C {lab_pin.sym} 1540 1700 0 1 {name=l_PRO_B lab=PRWN}
C {lab_pin.sym} 1660 1680 0 0 {name=l_PRO_Y lab=PREON}
