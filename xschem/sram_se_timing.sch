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
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 0 0 0 {name=xDPB VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -40 0 1 {name=l_DPB_A lab=WLON}
C {lab_pin.sym} -60 0 0 1 {name=l_DPB_B lab=WLEN}
C {lab_pin.sym} -60 40 0 1 {name=l_DPB_C lab=VDDP}
C {lab_pin.sym} 60 0 0 0 {name=l_DPB_Y lab=DPB}
T {decode copy, the same gates and loads as one real row} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 0 0 0 {name=xDF1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -20 0 1 {name=l_DF1_A lab=DPB}
C {lab_pin.sym} 260 20 0 1 {name=l_DF1_B lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l_DF1_Y lab=DFO1}
T {predecode fan-out copy: the three other rows that share a real predecode output} 280 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 640 0 0 0 {name=xDF2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 1 {name=l_DF2_A lab=DPB}
C {lab_pin.sym} 580 20 0 1 {name=l_DF2_B lab=VDDP}
C {lab_pin.sym} 700 0 0 0 {name=l_DF2_Y lab=DFO2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 960 0 0 0 {name=xDF3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 -20 0 1 {name=l_DF3_A lab=DPB}
C {lab_pin.sym} 900 20 0 1 {name=l_DF3_B lab=VDDP}
C {lab_pin.sym} 1020 0 0 0 {name=l_DF3_Y lab=DFO3}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1280 0 0 0 {name=xDND VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -20 0 1 {name=l_DND_A lab=VSS}
C {lab_pin.sym} 1220 20 0 1 {name=l_DND_B lab=DPB}
C {lab_pin.sym} 1340 0 0 0 {name=l_DND_Y lab=DSEL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=DM1P l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_DM1P_D lab=DWLB}
C {lab_pin.sym} 1580 0 0 1 {name=l_DM1P_G lab=DSEL}
C {lab_pin.sym} 1620 -30 0 0 {name=l_DM1P_S lab=VDDP}
C {lab_pin.sym} 1620 0 0 0 {name=l_DM1P_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=DM1N l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_DM1N_D lab=DWLB}
C {lab_pin.sym} -20 240 0 1 {name=l_DM1N_G lab=DSEL}
C {lab_pin.sym} 20 270 0 0 {name=l_DM1N_S lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l_DM1N_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=DM2P l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l_DM2P_D lab=DWL}
C {lab_pin.sym} 300 240 0 1 {name=l_DM2P_G lab=DWLB}
C {lab_pin.sym} 340 210 0 0 {name=l_DM2P_S lab=VDDP}
C {lab_pin.sym} 340 240 0 0 {name=l_DM2P_B lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=DM2N l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l_DM2N_D lab=DWL}
C {lab_pin.sym} 620 240 0 1 {name=l_DM2N_G lab=DWLB}
C {lab_pin.sym} 660 270 0 0 {name=l_DM2N_S lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l_DM2N_B lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 960 240 0 0 {name=xRF1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 220 0 1 {name=l_RF1_A lab=DWLF}
C {lab_pin.sym} 900 260 0 1 {name=l_RF1_B lab=RSTN}
C {lab_pin.sym} 1020 240 0 0 {name=l_RF1_Y lab=DFN}
T {far-end receiver, held off by the latch reset The reset must win over FIRED, so that a clock pulse cut short by PDC cannot leave SAE armed.} 920 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 1280 240 0 0 {name=xWON VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1200 200 0 1 {name=l_WON_A1 lab=DWLF}
C {lab_pin.sym} 1200 240 0 1 {name=l_WON_A2 lab=WEL}
C {lab_pin.sym} 1200 280 0 1 {name=l_WON_B1 lab=DW}
C {lab_pin.sym} 1360 240 0 0 {name=l_WON_Y lab=WLON}
T {word lines off as soon as the dummy row arrives in a read, after the write tap in a write The far end drives this gate directly, one stage earlier than the receiver's output.} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 240 0 0 {name=xRST VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 220 0 1 {name=l_RST_A lab=PREON}
C {lab_pin.sym} 1540 260 0 1 {name=l_RST_B lab=PDC}
C {lab_pin.sym} 1660 240 0 0 {name=l_RST_Y lab=RSTN}
T {shared reset of the timing latches} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 480 0 0 {name=xFL1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 460 0 1 {name=l_FL1_A lab=DFN}
C {lab_pin.sym} -60 500 0 1 {name=l_FL1_B lab=FIREDB}
C {lab_pin.sym} 60 480 0 0 {name=l_FL1_Y lab=FIRED}
T {fired latch, set once the dummy row has risen at the far end} -40 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 480 0 0 {name=xFL2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 460 0 1 {name=l_FL2_A lab=RSTN}
C {lab_pin.sym} 260 500 0 1 {name=l_FL2_B lab=FIRED}
C {lab_pin.sym} 380 480 0 0 {name=l_FL2_Y lab=FIREDB}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 640 480 0 0 {name=xWD0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 460 0 1 {name=l_WD0_A lab=WEL}
C {lab_pin.sym} 580 500 0 1 {name=l_WD0_B_N lab=FIRED}
C {lab_pin.sym} 700 480 0 0 {name=l_WD0_Y lab=FIREDW}
T {write tap, keeps the word line up for at least twice the slowest flip Its input is gated to writes so that the delay cells stay quiet in a read.} 600 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 480 0 0 {name=xWD1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 480 0 1 {name=l_WD1_A lab=FIREDW}
C {lab_pin.sym} 1000 480 0 0 {name=l_WD1_X lab=WD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1280 480 0 0 {name=xWD2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 480 0 1 {name=l_WD2_A lab=WD1}
C {lab_pin.sym} 1320 480 0 0 {name=l_WD2_X lab=WD2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 480 0 0 {name=xWD3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 480 0 1 {name=l_WD3_A lab=WD2}
C {lab_pin.sym} 1640 480 0 0 {name=l_WD3_X lab=DW}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 720 0 0 {name=xSAR VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 700 0 1 {name=l_SAR_A lab=FIRED}
C {lab_pin.sym} -60 740 0 1 {name=l_SAR_B lab=WEL}
C {lab_pin.sym} 60 720 0 0 {name=l_SAR_X lab=ARMED}
T {sense enable, from the dummy row's fall in a read until PREON clears FIRED} -40 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 320 720 0 0 {name=xSS VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 700 0 1 {name=l_SS_A lab=ARMED}
C {lab_pin.sym} 260 740 0 1 {name=l_SS_B lab=DFN}
C {lab_pin.sym} 380 720 0 0 {name=l_SS_Y lab=SAEN}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 640 720 0 0 {name=xSAB VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 720 0 1 {name=l_SAB_A lab=SAEN}
C {lab_pin.sym} 680 720 0 0 {name=l_SAB_Y lab=SAE}
T {SAE driver, 16 amplifiers and 40 um of wire} 600 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 720 0 0 {name=xT11 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 720 0 1 {name=l_T11_A lab=SAE}
C {lab_pin.sym} 1000 720 0 0 {name=l_T11_X lab=LEON}
T {LE width from SAE, longer than the extracted amplifier's decision and the latch's slower reset in the slowest sample at ss_cold} 920 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1280 720 0 0 {name=xT21 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 720 0 1 {name=l_T21_A lab=LEON}
C {lab_pin.sym} 1320 720 0 0 {name=l_T21_X lab=T21}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 720 0 0 {name=xT22 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 720 0 1 {name=l_T22_A lab=T21}
C {lab_pin.sym} 1640 720 0 0 {name=l_T22_X lab=T22}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 960 0 0 {name=xT23 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 960 0 1 {name=l_T23_A lab=T22}
C {lab_pin.sym} 40 960 0 0 {name=l_T23_X lab=LEOFF}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 320 960 0 0 {name=xLEG VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 940 0 1 {name=l_LEG_A lab=LEOFF}
C {lab_pin.sym} 260 980 0 1 {name=l_LEG_B_N lab=SAE}
C {lab_pin.sym} 380 960 0 0 {name=l_LEG_Y lab=LEI}
T {LE pulse and driver, 16 latches and 40 um of wire LE opens with SAE. SO and SOB are both low until the amplifier decides, and the output latch is set only by the side that rises, so LE need not wait for it.} 280 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 640 960 0 0 {name=xLEB VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 960 0 1 {name=l_LEB_A lab=LEI}
C {lab_pin.sym} 680 960 0 0 {name=l_LEB_X lab=LE}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 960 0 0 {name=xPRR VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 960 0 1 {name=l_PRR_A lab=LEOFF}
C {lab_pin.sym} 1000 960 0 0 {name=l_PRR_Y lab=PRRN}
T {precharge return: after LE in a read, after the row has fallen in a write} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 1280 960 0 0 {name=xPRW VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 920 0 1 {name=l_PRW_A_N lab=WEL}
C {lab_pin.sym} 1220 960 0 1 {name=l_PRW_B lab=DW}
C {lab_pin.sym} 1220 1000 0 1 {name=l_PRW_C lab=DFN}
C {lab_pin.sym} 1340 960 0 0 {name=l_PRW_Y lab=PRWN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 960 0 0 {name=xPRO VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 940 0 1 {name=l_PRO_A lab=PRRN}
C {lab_pin.sym} 1540 980 0 1 {name=l_PRO_B lab=PRWN}
C {lab_pin.sym} 1660 960 0 0 {name=l_PRO_Y lab=PREON}
