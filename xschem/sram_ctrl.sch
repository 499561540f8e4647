v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_ctrl: typed out by xschem/typeout.py from xschem/blocks/sram_ctrl.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=CLK}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=CEN}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=WEN}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=A0}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=A1}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=A2}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=A3}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=D0}
C {iopin.sym} -200 20 0 0 {name=p9 lab=D1}
C {iopin.sym} -200 60 0 0 {name=p10 lab=D2}
C {iopin.sym} -200 100 0 0 {name=p11 lab=D3}
C {iopin.sym} -200 140 0 0 {name=p12 lab=D4}
C {iopin.sym} -200 180 0 0 {name=p13 lab=D5}
C {iopin.sym} -200 220 0 0 {name=p14 lab=D6}
C {iopin.sym} -200 260 0 0 {name=p15 lab=D7}
C {iopin.sym} -200 300 0 0 {name=p16 lab=D8}
C {iopin.sym} -200 340 0 0 {name=p17 lab=D9}
C {iopin.sym} -200 380 0 0 {name=p18 lab=D10}
C {iopin.sym} -200 420 0 0 {name=p19 lab=D11}
C {iopin.sym} -200 460 0 0 {name=p20 lab=D12}
C {iopin.sym} -200 500 0 0 {name=p21 lab=D13}
C {iopin.sym} -200 540 0 0 {name=p22 lab=D14}
C {iopin.sym} -200 580 0 0 {name=p23 lab=D15}
C {iopin.sym} -200 620 0 0 {name=p24 lab=WLON}
C {iopin.sym} -200 660 0 0 {name=p25 lab=PREON}
C {iopin.sym} -200 700 0 0 {name=p26 lab=PDC}
C {iopin.sym} -200 740 0 0 {name=p27 lab=AL0}
C {iopin.sym} -200 780 0 0 {name=p28 lab=AL1}
C {iopin.sym} -200 820 0 0 {name=p29 lab=AL2}
C {iopin.sym} -200 860 0 0 {name=p30 lab=AL3}
C {iopin.sym} -200 900 0 0 {name=p31 lab=DL0}
C {iopin.sym} -200 940 0 0 {name=p32 lab=DL1}
C {iopin.sym} -200 980 0 0 {name=p33 lab=DL2}
C {iopin.sym} -200 1020 0 0 {name=p34 lab=DL3}
C {iopin.sym} -200 1060 0 0 {name=p35 lab=DL4}
C {iopin.sym} -200 1100 0 0 {name=p36 lab=DL5}
C {iopin.sym} -200 1140 0 0 {name=p37 lab=DL6}
C {iopin.sym} -200 1180 0 0 {name=p38 lab=DL7}
C {iopin.sym} -200 1220 0 0 {name=p39 lab=DL8}
C {iopin.sym} -200 1260 0 0 {name=p40 lab=DL9}
C {iopin.sym} -200 1300 0 0 {name=p41 lab=DL10}
C {iopin.sym} -200 1340 0 0 {name=p42 lab=DL11}
C {iopin.sym} -200 1380 0 0 {name=p43 lab=DL12}
C {iopin.sym} -200 1420 0 0 {name=p44 lab=DL13}
C {iopin.sym} -200 1460 0 0 {name=p45 lab=DL14}
C {iopin.sym} -200 1500 0 0 {name=p46 lab=DL15}
C {iopin.sym} -200 1540 0 0 {name=p47 lab=WEL}
C {iopin.sym} -200 1580 0 0 {name=p48 lab=WLEN}
C {iopin.sym} -200 1620 0 0 {name=p49 lab=PRE_N}
C {iopin.sym} -200 1660 0 0 {name=p50 lab=WE}
C {iopin.sym} -200 1700 0 0 {name=p51 lab=ACT}
C {iopin.sym} -200 1740 0 0 {name=p52 lab=CLKPN}
C {iopin.sym} -200 1780 0 0 {name=p53 lab=VDDP}
C {iopin.sym} -200 1820 0 0 {name=p54 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xCB1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 1 {name=l_CB1_A lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l_CB1_Y lab=CLKN}
T {clock buffer, six latch gates and the pulse generator} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 0 0 0 {name=xCB2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 0 0 1 {name=l_CB2_A lab=CLKN}
C {lab_pin.sym} 360 0 0 0 {name=l_CB2_Y lab=CLKI}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 640 0 0 0 {name=xCBW VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 1 {name=l_CBW_A lab=CLKN}
C {lab_pin.sym} 580 20 0 1 {name=l_CBW_B lab=WEN}
C {lab_pin.sym} 700 0 0 0 {name=l_CBW_Y lab=CLKW}
T {write-data latch gate: the data latches close only at a write edge and stay open through a read WEN must meet the same setup and hold as the other inputs, so the gate never glitches.} 600 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 960 0 0 0 {name=xLCE VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 870 0 0 1 {name=l_LCE_D lab=CEN}
C {lab_pin.sym} 870 -20 0 1 {name=l_LCE_GATE_N lab=CLKI}
C {lab_pin.sym} 870 20 0 1 {name=l_LCE_RESET_B lab=VDDP}
C {lab_pin.sym} 1050 -20 0 0 {name=l_LCE_Q lab=CENL}
T {input latches, open while CLK is low} 920 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1280 0 0 0 {name=xLWE VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1190 0 0 1 {name=l_LWE_D lab=WEN}
C {lab_pin.sym} 1190 -20 0 1 {name=l_LWE_GATE_N lab=CLKI}
C {lab_pin.sym} 1190 20 0 1 {name=l_LWE_RESET_B lab=VDDP}
C {lab_pin.sym} 1370 -20 0 0 {name=l_LWE_Q lab=WEL}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1600 0 0 0 {name=xLA0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1510 0 0 1 {name=l_LA0_D lab=A0}
C {lab_pin.sym} 1510 -20 0 1 {name=l_LA0_GATE_N lab=CLKI}
C {lab_pin.sym} 1510 20 0 1 {name=l_LA0_RESET_B lab=VDDP}
C {lab_pin.sym} 1690 -20 0 0 {name=l_LA0_Q lab=AL0}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 0 240 0 0 {name=xLA1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 240 0 1 {name=l_LA1_D lab=A1}
C {lab_pin.sym} -90 220 0 1 {name=l_LA1_GATE_N lab=CLKI}
C {lab_pin.sym} -90 260 0 1 {name=l_LA1_RESET_B lab=VDDP}
C {lab_pin.sym} 90 220 0 0 {name=l_LA1_Q lab=AL1}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 320 240 0 0 {name=xLA2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 230 240 0 1 {name=l_LA2_D lab=A2}
C {lab_pin.sym} 230 220 0 1 {name=l_LA2_GATE_N lab=CLKI}
C {lab_pin.sym} 230 260 0 1 {name=l_LA2_RESET_B lab=VDDP}
C {lab_pin.sym} 410 220 0 0 {name=l_LA2_Q lab=AL2}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 640 240 0 0 {name=xLA3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 550 240 0 1 {name=l_LA3_D lab=A3}
C {lab_pin.sym} 550 220 0 1 {name=l_LA3_GATE_N lab=CLKI}
C {lab_pin.sym} 550 260 0 1 {name=l_LA3_RESET_B lab=VDDP}
C {lab_pin.sym} 730 220 0 0 {name=l_LA3_Q lab=AL3}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 960 240 0 0 {name=xLD0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 870 240 0 1 {name=l_LD0_D lab=D0}
C {lab_pin.sym} 870 220 0 1 {name=l_LD0_GATE_N lab=CLKW}
C {lab_pin.sym} 870 260 0 1 {name=l_LD0_RESET_B lab=VDDP}
C {lab_pin.sym} 1050 220 0 0 {name=l_LD0_Q lab=DL0}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1280 240 0 0 {name=xLD1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1190 240 0 1 {name=l_LD1_D lab=D1}
C {lab_pin.sym} 1190 220 0 1 {name=l_LD1_GATE_N lab=CLKW}
C {lab_pin.sym} 1190 260 0 1 {name=l_LD1_RESET_B lab=VDDP}
C {lab_pin.sym} 1370 220 0 0 {name=l_LD1_Q lab=DL1}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1600 240 0 0 {name=xLD2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1510 240 0 1 {name=l_LD2_D lab=D2}
C {lab_pin.sym} 1510 220 0 1 {name=l_LD2_GATE_N lab=CLKW}
C {lab_pin.sym} 1510 260 0 1 {name=l_LD2_RESET_B lab=VDDP}
C {lab_pin.sym} 1690 220 0 0 {name=l_LD2_Q lab=DL2}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 0 480 0 0 {name=xLD3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 480 0 1 {name=l_LD3_D lab=D3}
C {lab_pin.sym} -90 460 0 1 {name=l_LD3_GATE_N lab=CLKW}
C {lab_pin.sym} -90 500 0 1 {name=l_LD3_RESET_B lab=VDDP}
C {lab_pin.sym} 90 460 0 0 {name=l_LD3_Q lab=DL3}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 320 480 0 0 {name=xLD4 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 230 480 0 1 {name=l_LD4_D lab=D4}
C {lab_pin.sym} 230 460 0 1 {name=l_LD4_GATE_N lab=CLKW}
C {lab_pin.sym} 230 500 0 1 {name=l_LD4_RESET_B lab=VDDP}
C {lab_pin.sym} 410 460 0 0 {name=l_LD4_Q lab=DL4}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 640 480 0 0 {name=xLD5 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 550 480 0 1 {name=l_LD5_D lab=D5}
C {lab_pin.sym} 550 460 0 1 {name=l_LD5_GATE_N lab=CLKW}
C {lab_pin.sym} 550 500 0 1 {name=l_LD5_RESET_B lab=VDDP}
C {lab_pin.sym} 730 460 0 0 {name=l_LD5_Q lab=DL5}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 960 480 0 0 {name=xLD6 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 870 480 0 1 {name=l_LD6_D lab=D6}
C {lab_pin.sym} 870 460 0 1 {name=l_LD6_GATE_N lab=CLKW}
C {lab_pin.sym} 870 500 0 1 {name=l_LD6_RESET_B lab=VDDP}
C {lab_pin.sym} 1050 460 0 0 {name=l_LD6_Q lab=DL6}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1280 480 0 0 {name=xLD7 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1190 480 0 1 {name=l_LD7_D lab=D7}
C {lab_pin.sym} 1190 460 0 1 {name=l_LD7_GATE_N lab=CLKW}
C {lab_pin.sym} 1190 500 0 1 {name=l_LD7_RESET_B lab=VDDP}
C {lab_pin.sym} 1370 460 0 0 {name=l_LD7_Q lab=DL7}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1600 480 0 0 {name=xLD8 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1510 480 0 1 {name=l_LD8_D lab=D8}
C {lab_pin.sym} 1510 460 0 1 {name=l_LD8_GATE_N lab=CLKW}
C {lab_pin.sym} 1510 500 0 1 {name=l_LD8_RESET_B lab=VDDP}
C {lab_pin.sym} 1690 460 0 0 {name=l_LD8_Q lab=DL8}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 0 720 0 0 {name=xLD9 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 720 0 1 {name=l_LD9_D lab=D9}
C {lab_pin.sym} -90 700 0 1 {name=l_LD9_GATE_N lab=CLKW}
C {lab_pin.sym} -90 740 0 1 {name=l_LD9_RESET_B lab=VDDP}
C {lab_pin.sym} 90 700 0 0 {name=l_LD9_Q lab=DL9}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 320 720 0 0 {name=xLD10 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 230 720 0 1 {name=l_LD10_D lab=D10}
C {lab_pin.sym} 230 700 0 1 {name=l_LD10_GATE_N lab=CLKW}
C {lab_pin.sym} 230 740 0 1 {name=l_LD10_RESET_B lab=VDDP}
C {lab_pin.sym} 410 700 0 0 {name=l_LD10_Q lab=DL10}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 640 720 0 0 {name=xLD11 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 550 720 0 1 {name=l_LD11_D lab=D11}
C {lab_pin.sym} 550 700 0 1 {name=l_LD11_GATE_N lab=CLKW}
C {lab_pin.sym} 550 740 0 1 {name=l_LD11_RESET_B lab=VDDP}
C {lab_pin.sym} 730 700 0 0 {name=l_LD11_Q lab=DL11}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 960 720 0 0 {name=xLD12 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 870 720 0 1 {name=l_LD12_D lab=D12}
C {lab_pin.sym} 870 700 0 1 {name=l_LD12_GATE_N lab=CLKW}
C {lab_pin.sym} 870 740 0 1 {name=l_LD12_RESET_B lab=VDDP}
C {lab_pin.sym} 1050 700 0 0 {name=l_LD12_Q lab=DL12}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1280 720 0 0 {name=xLD13 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1190 720 0 1 {name=l_LD13_D lab=D13}
C {lab_pin.sym} 1190 700 0 1 {name=l_LD13_GATE_N lab=CLKW}
C {lab_pin.sym} 1190 740 0 1 {name=l_LD13_RESET_B lab=VDDP}
C {lab_pin.sym} 1370 700 0 0 {name=l_LD13_Q lab=DL13}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1600 720 0 0 {name=xLD14 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1510 720 0 1 {name=l_LD14_D lab=D14}
C {lab_pin.sym} 1510 700 0 1 {name=l_LD14_GATE_N lab=CLKW}
C {lab_pin.sym} 1510 740 0 1 {name=l_LD14_RESET_B lab=VDDP}
C {lab_pin.sym} 1690 700 0 0 {name=l_LD14_Q lab=DL14}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 0 960 0 0 {name=xLD15 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 960 0 1 {name=l_LD15_D lab=D15}
C {lab_pin.sym} -90 940 0 1 {name=l_LD15_GATE_N lab=CLKW}
C {lab_pin.sym} -90 980 0 1 {name=l_LD15_RESET_B lab=VDDP}
C {lab_pin.sym} 90 940 0 0 {name=l_LD15_Q lab=DL15}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 960 0 0 {name=xPD1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 960 0 1 {name=l_PD1_A lab=CLKI}
C {lab_pin.sym} 360 960 0 0 {name=l_PD1_X lab=CLKD}
T {pulse delay, sets the width of the clock pulse} 280 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 960 0 0 {name=xPD2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 960 0 1 {name=l_PD2_A lab=CLKD}
C {lab_pin.sym} 680 960 0 0 {name=l_PD2_Y lab=CLKDN}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 960 0 0 {name=xEN VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 940 0 1 {name=l_EN_A lab=CENL}
C {lab_pin.sym} 900 980 0 1 {name=l_EN_B lab=PDC}
C {lab_pin.sym} 1020 960 0 0 {name=l_EN_Y lab=ENABLE}
T {access enable, settled before the edge} 920 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1280 960 0 0 {name=xPG VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 920 0 1 {name=l_PG_A lab=CLK}
C {lab_pin.sym} 1220 960 0 1 {name=l_PG_B lab=CLKDN}
C {lab_pin.sym} 1220 1000 0 1 {name=l_PG_C lab=ENABLE}
C {lab_pin.sym} 1340 960 0 0 {name=l_PG_Y lab=CLKPN}
T {clock pulse (active low), only for an enabled edge and never in power-down Its clock input is the pin itself, ahead of the latch-gate buffers, to save two stages of access.} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1600 960 0 0 {name=xIP VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 920 0 1 {name=l_IP_A lab=CLK}
C {lab_pin.sym} 1540 960 0 1 {name=l_IP_B lab=CLKDN}
C {lab_pin.sym} 1540 1000 0 1 {name=l_IP_C lab=CENL}
C {lab_pin.sym} 1660 960 0 0 {name=l_IP_X lab=IDLEP}
T {idle pulse, for an edge with CEN high It clears an access latch left set at power-up. Within the datasheet's timing no access is in progress at such an edge.} 1560 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 1200 0 0 {name=xRA VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1160 0 1 {name=l_RA_A lab=PREON}
C {lab_pin.sym} -60 1200 0 1 {name=l_RA_B lab=PDC}
C {lab_pin.sym} -60 1240 0 1 {name=l_RA_C lab=IDLEP}
C {lab_pin.sym} 60 1200 0 0 {name=l_RA_Y lab=ACTRN}
T {latch resets} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 320 1200 0 0 {name=xRW VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1180 0 1 {name=l_RW_A lab=PDC}
C {lab_pin.sym} 260 1220 0 1 {name=l_RW_B_N lab=WLON}
C {lab_pin.sym} 380 1200 0 0 {name=l_RW_Y lab=WLENRN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 1200 0 0 {name=xACT1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 1180 0 1 {name=l_ACT1_A lab=CLKPN}
C {lab_pin.sym} 580 1220 0 1 {name=l_ACT1_B lab=ACTB}
C {lab_pin.sym} 700 1200 0 0 {name=l_ACT1_Y lab=ACTI}
T {access latch, set at the edge and cleared at PREON} 600 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 960 1200 0 0 {name=xACT2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 1180 0 1 {name=l_ACT2_A lab=ACTRN}
C {lab_pin.sym} 900 1220 0 1 {name=l_ACT2_B lab=ACTI}
C {lab_pin.sym} 1020 1200 0 0 {name=l_ACT2_Y lab=ACTB}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1280 1200 0 0 {name=xWL1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 1180 0 1 {name=l_WL1_A lab=CLKPN}
C {lab_pin.sym} 1220 1220 0 1 {name=l_WL1_B lab=WLENB}
C {lab_pin.sym} 1340 1200 0 0 {name=l_WL1_Y lab=WLEN}
T {word-line enable latch, cleared while WLON is low WLEN drives five predecode gates and the WE gate, so this side is double strength} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1200 0 0 {name=xWL2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 1180 0 1 {name=l_WL2_A lab=WLENRN}
C {lab_pin.sym} 1540 1220 0 1 {name=l_WL2_B lab=WLEN}
C {lab_pin.sym} 1660 1200 0 0 {name=l_WL2_Y lab=WLENB}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 1440 0 0 {name=xBPR VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1440 0 1 {name=l_BPR_A lab=ACTI}
C {lab_pin.sym} 40 1440 0 0 {name=l_BPR_X lab=PRE_N}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 320 1440 0 0 {name=xBAC VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 1440 0 1 {name=l_BAC_A lab=ACTI}
C {lab_pin.sym} 360 1440 0 0 {name=l_BAC_X lab=ACT}
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 640 1440 0 0 {name=xWEG VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 1420 0 1 {name=l_WEG_A lab=WEL}
C {lab_pin.sym} 580 1460 0 1 {name=l_WEG_B_N lab=WLEN}
C {lab_pin.sym} 700 1440 0 0 {name=l_WEG_Y lab=WEI}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 960 1440 0 0 {name=xBWE VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 1440 0 1 {name=l_BWE_A lab=WEI}
C {lab_pin.sym} 1000 1440 0 0 {name=l_BWE_X lab=WE}
