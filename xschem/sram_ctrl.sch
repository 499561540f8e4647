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
C {iopin.sym} -200 -20 0 0 {name=p8 lab=WLON}
C {iopin.sym} -200 20 0 0 {name=p9 lab=PREON}
C {iopin.sym} -200 60 0 0 {name=p10 lab=PDC}
C {iopin.sym} -200 100 0 0 {name=p11 lab=AL0}
C {iopin.sym} -200 140 0 0 {name=p12 lab=AL1}
C {iopin.sym} -200 180 0 0 {name=p13 lab=AL2}
C {iopin.sym} -200 220 0 0 {name=p14 lab=AL3}
C {iopin.sym} -200 260 0 0 {name=p15 lab=CLKW}
C {iopin.sym} -200 300 0 0 {name=p16 lab=WEL}
C {iopin.sym} -200 340 0 0 {name=p17 lab=WLEN}
C {iopin.sym} -200 380 0 0 {name=p18 lab=PRE_N}
C {iopin.sym} -200 420 0 0 {name=p19 lab=WE}
C {iopin.sym} -200 460 0 0 {name=p20 lab=ACT}
C {iopin.sym} -200 500 0 0 {name=p21 lab=CLKPN}
C {iopin.sym} -200 540 0 0 {name=p22 lab=VDDP}
C {iopin.sym} -200 580 0 0 {name=p23 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xCB1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 1 {name=l_CB1_A lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l_CB1_Y lab=CLKN}
T {clock buffer, six latch gates and the pulse generator} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 0 0 0 {name=xCB2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 0 0 1 {name=l_CB2_A lab=CLKN}
C {lab_pin.sym} 360 0 0 0 {name=l_CB2_Y lab=CLKI}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 640 0 0 0 {name=xCBW VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 1 {name=l_CBW_A lab=CLKI}
C {lab_pin.sym} 580 20 0 1 {name=l_CBW_B lab=WEN}
C {lab_pin.sym} 700 0 0 0 {name=l_CBW_X lab=CLKW}
T {write-data latch gate: the data latches at the column feet open only while CLK is low before a write WEN must meet the same setup and hold as the other inputs, so the gate never glitches. Closed latches through a read keep D's toggling off the 16 DL lines.} 600 50 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 240 0 0 {name=xPD1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 240 0 1 {name=l_PD1_A lab=CLKI}
C {lab_pin.sym} 1000 240 0 0 {name=l_PD1_X lab=CLKD}
T {pulse delay, sets the width of the clock pulse} 920 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 240 0 0 {name=xPD2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 240 0 1 {name=l_PD2_A lab=CLKD}
C {lab_pin.sym} 1320 240 0 0 {name=l_PD2_Y lab=CLKDN}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1600 240 0 0 {name=xEN VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 200 0 1 {name=l_EN_A lab=CLKD}
C {lab_pin.sym} 1540 240 0 1 {name=l_EN_B lab=CENL}
C {lab_pin.sym} 1540 280 0 1 {name=l_EN_C lab=PDC}
C {lab_pin.sym} 1660 240 0 0 {name=l_EN_Y lab=GATE}
T {pulse gate, high from before an enabled edge until the pulse delay has run} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 480 0 0 {name=xPG VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 460 0 1 {name=l_PG_A lab=CLK}
C {lab_pin.sym} -60 500 0 1 {name=l_PG_B lab=GATE}
C {lab_pin.sym} 60 480 0 0 {name=l_PG_Y lab=CLKPN}
T {clock pulse (active low), only for an enabled edge and never in power-down Its clock input is the pin itself, ahead of the latch-gate buffers, to save two stages of access. The enable and the pulse delay are merged into GATE so that this is a NAND2 of double strength, because the kit's NAND3 took 0.16 ns into CLKPN's load at ss_cold.} -40 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 320 480 0 0 {name=xIP VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 440 0 1 {name=l_IP_A lab=CLK}
C {lab_pin.sym} 260 480 0 1 {name=l_IP_B lab=CLKDN}
C {lab_pin.sym} 260 520 0 1 {name=l_IP_C lab=CENL}
C {lab_pin.sym} 380 480 0 0 {name=l_IP_X lab=IDLEP}
T {idle pulse, for an edge with CEN high It clears an access latch left set at power-up. Within the datasheet's timing no access is in progress at such an edge.} 280 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 640 480 0 0 {name=xRA VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 440 0 1 {name=l_RA_A lab=PREON}
C {lab_pin.sym} 580 480 0 1 {name=l_RA_B lab=PDC}
C {lab_pin.sym} 580 520 0 1 {name=l_RA_C lab=IDLEP}
C {lab_pin.sym} 700 480 0 0 {name=l_RA_Y lab=ACTRN}
T {latch resets} 600 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 960 480 0 0 {name=xRW VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 460 0 1 {name=l_RW_A lab=PDC}
C {lab_pin.sym} 900 500 0 1 {name=l_RW_B_N lab=WLON}
C {lab_pin.sym} 1020 480 0 0 {name=l_RW_Y lab=WLENRN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1280 480 0 0 {name=xACT1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 460 0 1 {name=l_ACT1_A lab=CLKPN}
C {lab_pin.sym} 1220 500 0 1 {name=l_ACT1_B lab=ACTB}
C {lab_pin.sym} 1340 480 0 0 {name=l_ACT1_Y lab=ACTI}
T {access latch, set at the edge and cleared at PREON} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 480 0 0 {name=xACT2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 460 0 1 {name=l_ACT2_A lab=ACTRN}
C {lab_pin.sym} 1540 500 0 1 {name=l_ACT2_B lab=ACTI}
C {lab_pin.sym} 1660 480 0 0 {name=l_ACT2_Y lab=ACTB}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 720 0 0 {name=xWL1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 700 0 1 {name=l_WL1_A lab=CLKPN}
C {lab_pin.sym} -60 740 0 1 {name=l_WL1_B lab=WLENB}
C {lab_pin.sym} 60 720 0 0 {name=l_WL1_Y lab=WLEN}
T {word-line enable latch, cleared while WLON is low WLEN drives five predecode gates and the WE gate, so this side is double strength} -40 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 720 0 0 {name=xWL2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 700 0 1 {name=l_WL2_A lab=WLENRN}
C {lab_pin.sym} 260 740 0 1 {name=l_WL2_B lab=WLEN}
C {lab_pin.sym} 380 720 0 0 {name=l_WL2_Y lab=WLENB}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 640 720 0 0 {name=xBPR VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 600 720 0 1 {name=l_BPR_A lab=ACTI}
C {lab_pin.sym} 680 720 0 0 {name=l_BPR_X lab=PRE_N}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 960 720 0 0 {name=xBAC VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 720 0 1 {name=l_BAC_A lab=ACTI}
C {lab_pin.sym} 1000 720 0 0 {name=l_BAC_X lab=ACT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 720 0 0 {name=xWEL VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 720 0 1 {name=l_WEL_A lab=WEL}
C {lab_pin.sym} 1320 720 0 0 {name=l_WEL_Y lab=WELN}
T {WE is a NAND2 and one inverter from WLEN, two stages fewer than a NOR2B and a buffer, so that the bit line falls soon after the faster word line has risen.} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1600 720 0 0 {name=xWEG VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 700 0 1 {name=l_WEG_A lab=WELN}
C {lab_pin.sym} 1540 740 0 1 {name=l_WEG_B lab=WLEN}
C {lab_pin.sym} 1660 720 0 0 {name=l_WEG_Y lab=WEIN}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 960 0 0 {name=xBWE VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 960 0 1 {name=l_BWE_A lab=WEIN}
C {lab_pin.sym} 40 960 0 0 {name=l_BWE_Y lab=WE}
