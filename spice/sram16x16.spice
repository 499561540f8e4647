* sram16x16: typed out by spice/typeout.py, do not edit
.subckt sram16x16 CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD VDD VSS

* header and power-down sequencing
xheader PD CLK ACT CLKPN PDC VDD VDDP VSS sram_header

* input latches, clock pulse and access control
xctrl CLK CEN WEN A0 A1 A2 A3 WLON PREON PDC AL0 AL1 AL2 AL3 CLKW WEL WLEN PRE_N WE ACT CLKPN VDDP VSS sram_ctrl

* write-data latches at the column feet, open while CLK is low before a write
xdata0 DL0 D0 CLKW_c0 VDDP VDDP VSS sg13g2_dllrq_1
xdata1 DL1 D1 CLKW_c1 VDDP VDDP VSS sg13g2_dllrq_1
xdata2 DL2 D2 CLKW_c2 VDDP VDDP VSS sg13g2_dllrq_1
xdata3 DL3 D3 CLKW_c3 VDDP VDDP VSS sg13g2_dllrq_1
xdata4 DL4 D4 CLKW_c4 VDDP VDDP VSS sg13g2_dllrq_1
xdata5 DL5 D5 CLKW_c5 VDDP VDDP VSS sg13g2_dllrq_1
xdata6 DL6 D6 CLKW_c6 VDDP VDDP VSS sg13g2_dllrq_1
xdata7 DL7 D7 CLKW_c7 VDDP VDDP VSS sg13g2_dllrq_1
xdata8 DL8 D8 CLKW_c8 VDDP VDDP VSS sg13g2_dllrq_1
xdata9 DL9 D9 CLKW_c9 VDDP VDDP VSS sg13g2_dllrq_1
xdata10 DL10 D10 CLKW_c10 VDDP VDDP VSS sg13g2_dllrq_1
xdata11 DL11 D11 CLKW_c11 VDDP VDDP VSS sg13g2_dllrq_1
xdata12 DL12 D12 CLKW_c12 VDDP VDDP VSS sg13g2_dllrq_1
xdata13 DL13 D13 CLKW_c13 VDDP VDDP VSS sg13g2_dllrq_1
xdata14 DL14 D14 CLKW_c14 VDDP VDDP VSS sg13g2_dllrq_1
xdata15 DL15 D15 CLKW_c15 VDDP VDDP VSS sg13g2_dllrq_1

* decoder and word-line drivers
xdecoder AL0 AL1 AL2 AL3 WLEN WLON PDC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS sram_decoder

* sense timing and its dummy row
* The dummy cells hold Q low with BL at VSS and BLB at VDDP, so the dummy row
* presents the word-line load of a real row and draws no read current.
xtiming WLEN WEL PDC DWL_c15 DWL WLON SAE LE PREON VDDP VSS sram_se_timing
xdummy_c0 VSS VDDP DWL_c0 VDD VSS sram_bitcell
xdummy_c1 VSS VDDP DWL_c1 VDD VSS sram_bitcell
xdummy_c2 VSS VDDP DWL_c2 VDD VSS sram_bitcell
xdummy_c3 VSS VDDP DWL_c3 VDD VSS sram_bitcell
xdummy_c4 VSS VDDP DWL_c4 VDD VSS sram_bitcell
xdummy_c5 VSS VDDP DWL_c5 VDD VSS sram_bitcell
xdummy_c6 VSS VDDP DWL_c6 VDD VSS sram_bitcell
xdummy_c7 VSS VDDP DWL_c7 VDD VSS sram_bitcell
xdummy_c8 VSS VDDP DWL_c8 VDD VSS sram_bitcell
xdummy_c9 VSS VDDP DWL_c9 VDD VSS sram_bitcell
xdummy_c10 VSS VDDP DWL_c10 VDD VSS sram_bitcell
xdummy_c11 VSS VDDP DWL_c11 VDD VSS sram_bitcell
xdummy_c12 VSS VDDP DWL_c12 VDD VSS sram_bitcell
xdummy_c13 VSS VDDP DWL_c13 VDD VSS sram_bitcell
xdummy_c14 VSS VDDP DWL_c14 VDD VSS sram_bitcell
xdummy_c15 VSS VDDP DWL_c15 VDD VSS sram_bitcell

* word-line wire and far loads
rw_WL0_c0 WL0 WL0_c0 1.5
rw_WL0_c1 WL0_c0 WL0_c1 1.5
rw_WL0_c2 WL0_c1 WL0_c2 1.5
rw_WL0_c3 WL0_c2 WL0_c3 1.5
rw_WL0_c4 WL0_c3 WL0_c4 1.5
rw_WL0_c5 WL0_c4 WL0_c5 1.5
rw_WL0_c6 WL0_c5 WL0_c6 1.5
rw_WL0_c7 WL0_c6 WL0_c7 1.5
rw_WL0_c8 WL0_c7 WL0_c8 1.5
rw_WL0_c9 WL0_c8 WL0_c9 1.5
rw_WL0_c10 WL0_c9 WL0_c10 1.5
rw_WL0_c11 WL0_c10 WL0_c11 1.5
rw_WL0_c12 WL0_c11 WL0_c12 1.5
rw_WL0_c13 WL0_c12 WL0_c13 1.5
rw_WL0_c14 WL0_c13 WL0_c14 1.5
rw_WL0_c15 WL0_c14 WL0_c15 1.5
rw_WL1_c0 WL1 WL1_c0 1.5
rw_WL1_c1 WL1_c0 WL1_c1 1.5
rw_WL1_c2 WL1_c1 WL1_c2 1.5
rw_WL1_c3 WL1_c2 WL1_c3 1.5
rw_WL1_c4 WL1_c3 WL1_c4 1.5
rw_WL1_c5 WL1_c4 WL1_c5 1.5
rw_WL1_c6 WL1_c5 WL1_c6 1.5
rw_WL1_c7 WL1_c6 WL1_c7 1.5
rw_WL1_c8 WL1_c7 WL1_c8 1.5
rw_WL1_c9 WL1_c8 WL1_c9 1.5
rw_WL1_c10 WL1_c9 WL1_c10 1.5
rw_WL1_c11 WL1_c10 WL1_c11 1.5
rw_WL1_c12 WL1_c11 WL1_c12 1.5
rw_WL1_c13 WL1_c12 WL1_c13 1.5
rw_WL1_c14 WL1_c13 WL1_c14 1.5
rw_WL1_c15 WL1_c14 WL1_c15 1.5
rw_WL2_c0 WL2 WL2_c0 1.5
rw_WL2_c1 WL2_c0 WL2_c1 1.5
rw_WL2_c2 WL2_c1 WL2_c2 1.5
rw_WL2_c3 WL2_c2 WL2_c3 1.5
rw_WL2_c4 WL2_c3 WL2_c4 1.5
rw_WL2_c5 WL2_c4 WL2_c5 1.5
rw_WL2_c6 WL2_c5 WL2_c6 1.5
rw_WL2_c7 WL2_c6 WL2_c7 1.5
rw_WL2_c8 WL2_c7 WL2_c8 1.5
rw_WL2_c9 WL2_c8 WL2_c9 1.5
rw_WL2_c10 WL2_c9 WL2_c10 1.5
rw_WL2_c11 WL2_c10 WL2_c11 1.5
rw_WL2_c12 WL2_c11 WL2_c12 1.5
rw_WL2_c13 WL2_c12 WL2_c13 1.5
rw_WL2_c14 WL2_c13 WL2_c14 1.5
rw_WL2_c15 WL2_c14 WL2_c15 1.5
rw_WL3_c0 WL3 WL3_c0 1.5
rw_WL3_c1 WL3_c0 WL3_c1 1.5
rw_WL3_c2 WL3_c1 WL3_c2 1.5
rw_WL3_c3 WL3_c2 WL3_c3 1.5
rw_WL3_c4 WL3_c3 WL3_c4 1.5
rw_WL3_c5 WL3_c4 WL3_c5 1.5
rw_WL3_c6 WL3_c5 WL3_c6 1.5
rw_WL3_c7 WL3_c6 WL3_c7 1.5
rw_WL3_c8 WL3_c7 WL3_c8 1.5
rw_WL3_c9 WL3_c8 WL3_c9 1.5
rw_WL3_c10 WL3_c9 WL3_c10 1.5
rw_WL3_c11 WL3_c10 WL3_c11 1.5
rw_WL3_c12 WL3_c11 WL3_c12 1.5
rw_WL3_c13 WL3_c12 WL3_c13 1.5
rw_WL3_c14 WL3_c13 WL3_c14 1.5
rw_WL3_c15 WL3_c14 WL3_c15 1.5
rw_WL4_c0 WL4 WL4_c0 1.5
rw_WL4_c1 WL4_c0 WL4_c1 1.5
rw_WL4_c2 WL4_c1 WL4_c2 1.5
rw_WL4_c3 WL4_c2 WL4_c3 1.5
rw_WL4_c4 WL4_c3 WL4_c4 1.5
rw_WL4_c5 WL4_c4 WL4_c5 1.5
rw_WL4_c6 WL4_c5 WL4_c6 1.5
rw_WL4_c7 WL4_c6 WL4_c7 1.5
rw_WL4_c8 WL4_c7 WL4_c8 1.5
rw_WL4_c9 WL4_c8 WL4_c9 1.5
rw_WL4_c10 WL4_c9 WL4_c10 1.5
rw_WL4_c11 WL4_c10 WL4_c11 1.5
rw_WL4_c12 WL4_c11 WL4_c12 1.5
rw_WL4_c13 WL4_c12 WL4_c13 1.5
rw_WL4_c14 WL4_c13 WL4_c14 1.5
rw_WL4_c15 WL4_c14 WL4_c15 1.5
rw_WL5_c0 WL5 WL5_c0 1.5
rw_WL5_c1 WL5_c0 WL5_c1 1.5
rw_WL5_c2 WL5_c1 WL5_c2 1.5
rw_WL5_c3 WL5_c2 WL5_c3 1.5
rw_WL5_c4 WL5_c3 WL5_c4 1.5
rw_WL5_c5 WL5_c4 WL5_c5 1.5
rw_WL5_c6 WL5_c5 WL5_c6 1.5
rw_WL5_c7 WL5_c6 WL5_c7 1.5
rw_WL5_c8 WL5_c7 WL5_c8 1.5
rw_WL5_c9 WL5_c8 WL5_c9 1.5
rw_WL5_c10 WL5_c9 WL5_c10 1.5
rw_WL5_c11 WL5_c10 WL5_c11 1.5
rw_WL5_c12 WL5_c11 WL5_c12 1.5
rw_WL5_c13 WL5_c12 WL5_c13 1.5
rw_WL5_c14 WL5_c13 WL5_c14 1.5
rw_WL5_c15 WL5_c14 WL5_c15 1.5
rw_WL6_c0 WL6 WL6_c0 1.5
rw_WL6_c1 WL6_c0 WL6_c1 1.5
rw_WL6_c2 WL6_c1 WL6_c2 1.5
rw_WL6_c3 WL6_c2 WL6_c3 1.5
rw_WL6_c4 WL6_c3 WL6_c4 1.5
rw_WL6_c5 WL6_c4 WL6_c5 1.5
rw_WL6_c6 WL6_c5 WL6_c6 1.5
rw_WL6_c7 WL6_c6 WL6_c7 1.5
rw_WL6_c8 WL6_c7 WL6_c8 1.5
rw_WL6_c9 WL6_c8 WL6_c9 1.5
rw_WL6_c10 WL6_c9 WL6_c10 1.5
rw_WL6_c11 WL6_c10 WL6_c11 1.5
rw_WL6_c12 WL6_c11 WL6_c12 1.5
rw_WL6_c13 WL6_c12 WL6_c13 1.5
rw_WL6_c14 WL6_c13 WL6_c14 1.5
rw_WL6_c15 WL6_c14 WL6_c15 1.5
rw_WL7_c0 WL7 WL7_c0 1.5
rw_WL7_c1 WL7_c0 WL7_c1 1.5
rw_WL7_c2 WL7_c1 WL7_c2 1.5
rw_WL7_c3 WL7_c2 WL7_c3 1.5
rw_WL7_c4 WL7_c3 WL7_c4 1.5
rw_WL7_c5 WL7_c4 WL7_c5 1.5
rw_WL7_c6 WL7_c5 WL7_c6 1.5
rw_WL7_c7 WL7_c6 WL7_c7 1.5
rw_WL7_c8 WL7_c7 WL7_c8 1.5
rw_WL7_c9 WL7_c8 WL7_c9 1.5
rw_WL7_c10 WL7_c9 WL7_c10 1.5
rw_WL7_c11 WL7_c10 WL7_c11 1.5
rw_WL7_c12 WL7_c11 WL7_c12 1.5
rw_WL7_c13 WL7_c12 WL7_c13 1.5
rw_WL7_c14 WL7_c13 WL7_c14 1.5
rw_WL7_c15 WL7_c14 WL7_c15 1.5
rw_WL8_c0 WL8 WL8_c0 1.5
rw_WL8_c1 WL8_c0 WL8_c1 1.5
rw_WL8_c2 WL8_c1 WL8_c2 1.5
rw_WL8_c3 WL8_c2 WL8_c3 1.5
rw_WL8_c4 WL8_c3 WL8_c4 1.5
rw_WL8_c5 WL8_c4 WL8_c5 1.5
rw_WL8_c6 WL8_c5 WL8_c6 1.5
rw_WL8_c7 WL8_c6 WL8_c7 1.5
rw_WL8_c8 WL8_c7 WL8_c8 1.5
rw_WL8_c9 WL8_c8 WL8_c9 1.5
rw_WL8_c10 WL8_c9 WL8_c10 1.5
rw_WL8_c11 WL8_c10 WL8_c11 1.5
rw_WL8_c12 WL8_c11 WL8_c12 1.5
rw_WL8_c13 WL8_c12 WL8_c13 1.5
rw_WL8_c14 WL8_c13 WL8_c14 1.5
rw_WL8_c15 WL8_c14 WL8_c15 1.5
rw_WL9_c0 WL9 WL9_c0 1.5
rw_WL9_c1 WL9_c0 WL9_c1 1.5
rw_WL9_c2 WL9_c1 WL9_c2 1.5
rw_WL9_c3 WL9_c2 WL9_c3 1.5
rw_WL9_c4 WL9_c3 WL9_c4 1.5
rw_WL9_c5 WL9_c4 WL9_c5 1.5
rw_WL9_c6 WL9_c5 WL9_c6 1.5
rw_WL9_c7 WL9_c6 WL9_c7 1.5
rw_WL9_c8 WL9_c7 WL9_c8 1.5
rw_WL9_c9 WL9_c8 WL9_c9 1.5
rw_WL9_c10 WL9_c9 WL9_c10 1.5
rw_WL9_c11 WL9_c10 WL9_c11 1.5
rw_WL9_c12 WL9_c11 WL9_c12 1.5
rw_WL9_c13 WL9_c12 WL9_c13 1.5
rw_WL9_c14 WL9_c13 WL9_c14 1.5
rw_WL9_c15 WL9_c14 WL9_c15 1.5
rw_WL10_c0 WL10 WL10_c0 1.5
rw_WL10_c1 WL10_c0 WL10_c1 1.5
rw_WL10_c2 WL10_c1 WL10_c2 1.5
rw_WL10_c3 WL10_c2 WL10_c3 1.5
rw_WL10_c4 WL10_c3 WL10_c4 1.5
rw_WL10_c5 WL10_c4 WL10_c5 1.5
rw_WL10_c6 WL10_c5 WL10_c6 1.5
rw_WL10_c7 WL10_c6 WL10_c7 1.5
rw_WL10_c8 WL10_c7 WL10_c8 1.5
rw_WL10_c9 WL10_c8 WL10_c9 1.5
rw_WL10_c10 WL10_c9 WL10_c10 1.5
rw_WL10_c11 WL10_c10 WL10_c11 1.5
rw_WL10_c12 WL10_c11 WL10_c12 1.5
rw_WL10_c13 WL10_c12 WL10_c13 1.5
rw_WL10_c14 WL10_c13 WL10_c14 1.5
rw_WL10_c15 WL10_c14 WL10_c15 1.5
rw_WL11_c0 WL11 WL11_c0 1.5
rw_WL11_c1 WL11_c0 WL11_c1 1.5
rw_WL11_c2 WL11_c1 WL11_c2 1.5
rw_WL11_c3 WL11_c2 WL11_c3 1.5
rw_WL11_c4 WL11_c3 WL11_c4 1.5
rw_WL11_c5 WL11_c4 WL11_c5 1.5
rw_WL11_c6 WL11_c5 WL11_c6 1.5
rw_WL11_c7 WL11_c6 WL11_c7 1.5
rw_WL11_c8 WL11_c7 WL11_c8 1.5
rw_WL11_c9 WL11_c8 WL11_c9 1.5
rw_WL11_c10 WL11_c9 WL11_c10 1.5
rw_WL11_c11 WL11_c10 WL11_c11 1.5
rw_WL11_c12 WL11_c11 WL11_c12 1.5
rw_WL11_c13 WL11_c12 WL11_c13 1.5
rw_WL11_c14 WL11_c13 WL11_c14 1.5
rw_WL11_c15 WL11_c14 WL11_c15 1.5
rw_WL12_c0 WL12 WL12_c0 1.5
rw_WL12_c1 WL12_c0 WL12_c1 1.5
rw_WL12_c2 WL12_c1 WL12_c2 1.5
rw_WL12_c3 WL12_c2 WL12_c3 1.5
rw_WL12_c4 WL12_c3 WL12_c4 1.5
rw_WL12_c5 WL12_c4 WL12_c5 1.5
rw_WL12_c6 WL12_c5 WL12_c6 1.5
rw_WL12_c7 WL12_c6 WL12_c7 1.5
rw_WL12_c8 WL12_c7 WL12_c8 1.5
rw_WL12_c9 WL12_c8 WL12_c9 1.5
rw_WL12_c10 WL12_c9 WL12_c10 1.5
rw_WL12_c11 WL12_c10 WL12_c11 1.5
rw_WL12_c12 WL12_c11 WL12_c12 1.5
rw_WL12_c13 WL12_c12 WL12_c13 1.5
rw_WL12_c14 WL12_c13 WL12_c14 1.5
rw_WL12_c15 WL12_c14 WL12_c15 1.5
rw_WL13_c0 WL13 WL13_c0 1.5
rw_WL13_c1 WL13_c0 WL13_c1 1.5
rw_WL13_c2 WL13_c1 WL13_c2 1.5
rw_WL13_c3 WL13_c2 WL13_c3 1.5
rw_WL13_c4 WL13_c3 WL13_c4 1.5
rw_WL13_c5 WL13_c4 WL13_c5 1.5
rw_WL13_c6 WL13_c5 WL13_c6 1.5
rw_WL13_c7 WL13_c6 WL13_c7 1.5
rw_WL13_c8 WL13_c7 WL13_c8 1.5
rw_WL13_c9 WL13_c8 WL13_c9 1.5
rw_WL13_c10 WL13_c9 WL13_c10 1.5
rw_WL13_c11 WL13_c10 WL13_c11 1.5
rw_WL13_c12 WL13_c11 WL13_c12 1.5
rw_WL13_c13 WL13_c12 WL13_c13 1.5
rw_WL13_c14 WL13_c13 WL13_c14 1.5
rw_WL13_c15 WL13_c14 WL13_c15 1.5
rw_WL14_c0 WL14 WL14_c0 1.5
rw_WL14_c1 WL14_c0 WL14_c1 1.5
rw_WL14_c2 WL14_c1 WL14_c2 1.5
rw_WL14_c3 WL14_c2 WL14_c3 1.5
rw_WL14_c4 WL14_c3 WL14_c4 1.5
rw_WL14_c5 WL14_c4 WL14_c5 1.5
rw_WL14_c6 WL14_c5 WL14_c6 1.5
rw_WL14_c7 WL14_c6 WL14_c7 1.5
rw_WL14_c8 WL14_c7 WL14_c8 1.5
rw_WL14_c9 WL14_c8 WL14_c9 1.5
rw_WL14_c10 WL14_c9 WL14_c10 1.5
rw_WL14_c11 WL14_c10 WL14_c11 1.5
rw_WL14_c12 WL14_c11 WL14_c12 1.5
rw_WL14_c13 WL14_c12 WL14_c13 1.5
rw_WL14_c14 WL14_c13 WL14_c14 1.5
rw_WL14_c15 WL14_c14 WL14_c15 1.5
rw_WL15_c0 WL15 WL15_c0 1.5
rw_WL15_c1 WL15_c0 WL15_c1 1.5
rw_WL15_c2 WL15_c1 WL15_c2 1.5
rw_WL15_c3 WL15_c2 WL15_c3 1.5
rw_WL15_c4 WL15_c3 WL15_c4 1.5
rw_WL15_c5 WL15_c4 WL15_c5 1.5
rw_WL15_c6 WL15_c5 WL15_c6 1.5
rw_WL15_c7 WL15_c6 WL15_c7 1.5
rw_WL15_c8 WL15_c7 WL15_c8 1.5
rw_WL15_c9 WL15_c8 WL15_c9 1.5
rw_WL15_c10 WL15_c9 WL15_c10 1.5
rw_WL15_c11 WL15_c10 WL15_c11 1.5
rw_WL15_c12 WL15_c11 WL15_c12 1.5
rw_WL15_c13 WL15_c12 WL15_c13 1.5
rw_WL15_c14 WL15_c13 WL15_c14 1.5
rw_WL15_c15 WL15_c14 WL15_c15 1.5

* dummy-row wire, a real row's
rw_DWL_c0 DWL DWL_c0 1.5
cw_DWL_c0 DWL_c0 VSS 1.536f
rw_DWL_c1 DWL_c0 DWL_c1 1.5
cw_DWL_c1 DWL_c1 VSS 1.536f
rw_DWL_c2 DWL_c1 DWL_c2 1.5
cw_DWL_c2 DWL_c2 VSS 1.536f
rw_DWL_c3 DWL_c2 DWL_c3 1.5
cw_DWL_c3 DWL_c3 VSS 1.536f
rw_DWL_c4 DWL_c3 DWL_c4 1.5
cw_DWL_c4 DWL_c4 VSS 1.536f
rw_DWL_c5 DWL_c4 DWL_c5 1.5
cw_DWL_c5 DWL_c5 VSS 1.536f
rw_DWL_c6 DWL_c5 DWL_c6 1.5
cw_DWL_c6 DWL_c6 VSS 1.536f
rw_DWL_c7 DWL_c6 DWL_c7 1.5
cw_DWL_c7 DWL_c7 VSS 1.536f
rw_DWL_c8 DWL_c7 DWL_c8 1.5
cw_DWL_c8 DWL_c8 VSS 1.536f
rw_DWL_c9 DWL_c8 DWL_c9 1.5
cw_DWL_c9 DWL_c9 VSS 1.536f
rw_DWL_c10 DWL_c9 DWL_c10 1.5
cw_DWL_c10 DWL_c10 VSS 1.536f
rw_DWL_c11 DWL_c10 DWL_c11 1.5
cw_DWL_c11 DWL_c11 VSS 1.536f
rw_DWL_c12 DWL_c11 DWL_c12 1.5
cw_DWL_c12 DWL_c12 VSS 1.536f
rw_DWL_c13 DWL_c12 DWL_c13 1.5
cw_DWL_c13 DWL_c13 VSS 1.536f
rw_DWL_c14 DWL_c13 DWL_c14 1.5
cw_DWL_c14 DWL_c14 VSS 1.536f
rw_DWL_c15 DWL_c14 DWL_c15 1.5
cw_DWL_c15 DWL_c15 VSS 1.536f

* control-line wire and far loads
rw_PRE_N_c0 PRE_N PRE_N_c0 1.5
rw_PRE_N_c1 PRE_N_c0 PRE_N_c1 1.5
rw_PRE_N_c2 PRE_N_c1 PRE_N_c2 1.5
rw_PRE_N_c3 PRE_N_c2 PRE_N_c3 1.5
rw_PRE_N_c4 PRE_N_c3 PRE_N_c4 1.5
rw_PRE_N_c5 PRE_N_c4 PRE_N_c5 1.5
rw_PRE_N_c6 PRE_N_c5 PRE_N_c6 1.5
rw_PRE_N_c7 PRE_N_c6 PRE_N_c7 1.5
rw_PRE_N_c8 PRE_N_c7 PRE_N_c8 1.5
rw_PRE_N_c9 PRE_N_c8 PRE_N_c9 1.5
rw_PRE_N_c10 PRE_N_c9 PRE_N_c10 1.5
rw_PRE_N_c11 PRE_N_c10 PRE_N_c11 1.5
rw_PRE_N_c12 PRE_N_c11 PRE_N_c12 1.5
rw_PRE_N_c13 PRE_N_c12 PRE_N_c13 1.5
rw_PRE_N_c14 PRE_N_c13 PRE_N_c14 1.5
rw_PRE_N_c15 PRE_N_c14 PRE_N_c15 1.5
rw_WE_c0 WE WE_c0 1.5
rw_WE_c1 WE_c0 WE_c1 1.5
rw_WE_c2 WE_c1 WE_c2 1.5
rw_WE_c3 WE_c2 WE_c3 1.5
rw_WE_c4 WE_c3 WE_c4 1.5
rw_WE_c5 WE_c4 WE_c5 1.5
rw_WE_c6 WE_c5 WE_c6 1.5
rw_WE_c7 WE_c6 WE_c7 1.5
rw_WE_c8 WE_c7 WE_c8 1.5
rw_WE_c9 WE_c8 WE_c9 1.5
rw_WE_c10 WE_c9 WE_c10 1.5
rw_WE_c11 WE_c10 WE_c11 1.5
rw_WE_c12 WE_c11 WE_c12 1.5
rw_WE_c13 WE_c12 WE_c13 1.5
rw_WE_c14 WE_c13 WE_c14 1.5
rw_WE_c15 WE_c14 WE_c15 1.5
rw_SAE_c0 SAE SAE_c0 1.5
rw_SAE_c1 SAE_c0 SAE_c1 1.5
rw_SAE_c2 SAE_c1 SAE_c2 1.5
rw_SAE_c3 SAE_c2 SAE_c3 1.5
rw_SAE_c4 SAE_c3 SAE_c4 1.5
rw_SAE_c5 SAE_c4 SAE_c5 1.5
rw_SAE_c6 SAE_c5 SAE_c6 1.5
rw_SAE_c7 SAE_c6 SAE_c7 1.5
rw_SAE_c8 SAE_c7 SAE_c8 1.5
rw_SAE_c9 SAE_c8 SAE_c9 1.5
rw_SAE_c10 SAE_c9 SAE_c10 1.5
rw_SAE_c11 SAE_c10 SAE_c11 1.5
rw_SAE_c12 SAE_c11 SAE_c12 1.5
rw_SAE_c13 SAE_c12 SAE_c13 1.5
rw_SAE_c14 SAE_c13 SAE_c14 1.5
rw_SAE_c15 SAE_c14 SAE_c15 1.5
rw_LE_c0 LE LE_c0 1.5
rw_LE_c1 LE_c0 LE_c1 1.5
rw_LE_c2 LE_c1 LE_c2 1.5
rw_LE_c3 LE_c2 LE_c3 1.5
rw_LE_c4 LE_c3 LE_c4 1.5
rw_LE_c5 LE_c4 LE_c5 1.5
rw_LE_c6 LE_c5 LE_c6 1.5
rw_LE_c7 LE_c6 LE_c7 1.5
rw_LE_c8 LE_c7 LE_c8 1.5
rw_LE_c9 LE_c8 LE_c9 1.5
rw_LE_c10 LE_c9 LE_c10 1.5
rw_LE_c11 LE_c10 LE_c11 1.5
rw_LE_c12 LE_c11 LE_c12 1.5
rw_LE_c13 LE_c12 LE_c13 1.5
rw_LE_c14 LE_c13 LE_c14 1.5
rw_LE_c15 LE_c14 LE_c15 1.5
rw_CLKW_c0 CLKW CLKW_c0 1.5
cw_CLKW_c0 CLKW_c0 VSS 0.949f
rw_CLKW_c1 CLKW_c0 CLKW_c1 1.5
cw_CLKW_c1 CLKW_c1 VSS 0.949f
rw_CLKW_c2 CLKW_c1 CLKW_c2 1.5
cw_CLKW_c2 CLKW_c2 VSS 0.949f
rw_CLKW_c3 CLKW_c2 CLKW_c3 1.5
cw_CLKW_c3 CLKW_c3 VSS 0.949f
rw_CLKW_c4 CLKW_c3 CLKW_c4 1.5
cw_CLKW_c4 CLKW_c4 VSS 0.949f
rw_CLKW_c5 CLKW_c4 CLKW_c5 1.5
cw_CLKW_c5 CLKW_c5 VSS 0.949f
rw_CLKW_c6 CLKW_c5 CLKW_c6 1.5
cw_CLKW_c6 CLKW_c6 VSS 0.949f
rw_CLKW_c7 CLKW_c6 CLKW_c7 1.5
cw_CLKW_c7 CLKW_c7 VSS 0.949f
rw_CLKW_c8 CLKW_c7 CLKW_c8 1.5
cw_CLKW_c8 CLKW_c8 VSS 0.949f
rw_CLKW_c9 CLKW_c8 CLKW_c9 1.5
cw_CLKW_c9 CLKW_c9 VSS 0.949f
rw_CLKW_c10 CLKW_c9 CLKW_c10 1.5
cw_CLKW_c10 CLKW_c10 VSS 0.949f
rw_CLKW_c11 CLKW_c10 CLKW_c11 1.5
cw_CLKW_c11 CLKW_c11 VSS 0.949f
rw_CLKW_c12 CLKW_c11 CLKW_c12 1.5
cw_CLKW_c12 CLKW_c12 VSS 0.949f
rw_CLKW_c13 CLKW_c12 CLKW_c13 1.5
cw_CLKW_c13 CLKW_c13 VSS 0.949f
rw_CLKW_c14 CLKW_c13 CLKW_c14 1.5
cw_CLKW_c14 CLKW_c14 VSS 0.949f
rw_CLKW_c15 CLKW_c14 CLKW_c15 1.5
cw_CLKW_c15 CLKW_c15 VSS 0.949f

* columns
xcolumn0 WL0_c0 WL1_c0 WL2_c0 WL3_c0 WL4_c0 WL5_c0 WL6_c0 WL7_c0 WL8_c0 WL9_c0 WL10_c0 WL11_c0 WL12_c0 WL13_c0 WL14_c0 WL15_c0 PRE_N_c0 WE_c0 DL0 SAE_c0 LE_c0 Q0 VDD VDDP VSS sram_column
xcolumn1 WL0_c1 WL1_c1 WL2_c1 WL3_c1 WL4_c1 WL5_c1 WL6_c1 WL7_c1 WL8_c1 WL9_c1 WL10_c1 WL11_c1 WL12_c1 WL13_c1 WL14_c1 WL15_c1 PRE_N_c1 WE_c1 DL1 SAE_c1 LE_c1 Q1 VDD VDDP VSS sram_column
xcolumn2 WL0_c2 WL1_c2 WL2_c2 WL3_c2 WL4_c2 WL5_c2 WL6_c2 WL7_c2 WL8_c2 WL9_c2 WL10_c2 WL11_c2 WL12_c2 WL13_c2 WL14_c2 WL15_c2 PRE_N_c2 WE_c2 DL2 SAE_c2 LE_c2 Q2 VDD VDDP VSS sram_column
xcolumn3 WL0_c3 WL1_c3 WL2_c3 WL3_c3 WL4_c3 WL5_c3 WL6_c3 WL7_c3 WL8_c3 WL9_c3 WL10_c3 WL11_c3 WL12_c3 WL13_c3 WL14_c3 WL15_c3 PRE_N_c3 WE_c3 DL3 SAE_c3 LE_c3 Q3 VDD VDDP VSS sram_column
xcolumn4 WL0_c4 WL1_c4 WL2_c4 WL3_c4 WL4_c4 WL5_c4 WL6_c4 WL7_c4 WL8_c4 WL9_c4 WL10_c4 WL11_c4 WL12_c4 WL13_c4 WL14_c4 WL15_c4 PRE_N_c4 WE_c4 DL4 SAE_c4 LE_c4 Q4 VDD VDDP VSS sram_column
xcolumn5 WL0_c5 WL1_c5 WL2_c5 WL3_c5 WL4_c5 WL5_c5 WL6_c5 WL7_c5 WL8_c5 WL9_c5 WL10_c5 WL11_c5 WL12_c5 WL13_c5 WL14_c5 WL15_c5 PRE_N_c5 WE_c5 DL5 SAE_c5 LE_c5 Q5 VDD VDDP VSS sram_column
xcolumn6 WL0_c6 WL1_c6 WL2_c6 WL3_c6 WL4_c6 WL5_c6 WL6_c6 WL7_c6 WL8_c6 WL9_c6 WL10_c6 WL11_c6 WL12_c6 WL13_c6 WL14_c6 WL15_c6 PRE_N_c6 WE_c6 DL6 SAE_c6 LE_c6 Q6 VDD VDDP VSS sram_column
xcolumn7 WL0_c7 WL1_c7 WL2_c7 WL3_c7 WL4_c7 WL5_c7 WL6_c7 WL7_c7 WL8_c7 WL9_c7 WL10_c7 WL11_c7 WL12_c7 WL13_c7 WL14_c7 WL15_c7 PRE_N_c7 WE_c7 DL7 SAE_c7 LE_c7 Q7 VDD VDDP VSS sram_column
xcolumn8 WL0_c8 WL1_c8 WL2_c8 WL3_c8 WL4_c8 WL5_c8 WL6_c8 WL7_c8 WL8_c8 WL9_c8 WL10_c8 WL11_c8 WL12_c8 WL13_c8 WL14_c8 WL15_c8 PRE_N_c8 WE_c8 DL8 SAE_c8 LE_c8 Q8 VDD VDDP VSS sram_column
xcolumn9 WL0_c9 WL1_c9 WL2_c9 WL3_c9 WL4_c9 WL5_c9 WL6_c9 WL7_c9 WL8_c9 WL9_c9 WL10_c9 WL11_c9 WL12_c9 WL13_c9 WL14_c9 WL15_c9 PRE_N_c9 WE_c9 DL9 SAE_c9 LE_c9 Q9 VDD VDDP VSS sram_column
xcolumn10 WL0_c10 WL1_c10 WL2_c10 WL3_c10 WL4_c10 WL5_c10 WL6_c10 WL7_c10 WL8_c10 WL9_c10 WL10_c10 WL11_c10 WL12_c10 WL13_c10 WL14_c10 WL15_c10 PRE_N_c10 WE_c10 DL10 SAE_c10 LE_c10 Q10 VDD VDDP VSS sram_column
xcolumn11 WL0_c11 WL1_c11 WL2_c11 WL3_c11 WL4_c11 WL5_c11 WL6_c11 WL7_c11 WL8_c11 WL9_c11 WL10_c11 WL11_c11 WL12_c11 WL13_c11 WL14_c11 WL15_c11 PRE_N_c11 WE_c11 DL11 SAE_c11 LE_c11 Q11 VDD VDDP VSS sram_column
xcolumn12 WL0_c12 WL1_c12 WL2_c12 WL3_c12 WL4_c12 WL5_c12 WL6_c12 WL7_c12 WL8_c12 WL9_c12 WL10_c12 WL11_c12 WL12_c12 WL13_c12 WL14_c12 WL15_c12 PRE_N_c12 WE_c12 DL12 SAE_c12 LE_c12 Q12 VDD VDDP VSS sram_column
xcolumn13 WL0_c13 WL1_c13 WL2_c13 WL3_c13 WL4_c13 WL5_c13 WL6_c13 WL7_c13 WL8_c13 WL9_c13 WL10_c13 WL11_c13 WL12_c13 WL13_c13 WL14_c13 WL15_c13 PRE_N_c13 WE_c13 DL13 SAE_c13 LE_c13 Q13 VDD VDDP VSS sram_column
xcolumn14 WL0_c14 WL1_c14 WL2_c14 WL3_c14 WL4_c14 WL5_c14 WL6_c14 WL7_c14 WL8_c14 WL9_c14 WL10_c14 WL11_c14 WL12_c14 WL13_c14 WL14_c14 WL15_c14 PRE_N_c14 WE_c14 DL14 SAE_c14 LE_c14 Q14 VDD VDDP VSS sram_column
xcolumn15 WL0_c15 WL1_c15 WL2_c15 WL3_c15 WL4_c15 WL5_c15 WL6_c15 WL7_c15 WL8_c15 WL9_c15 WL10_c15 WL11_c15 WL12_c15 WL13_c15 WL14_c15 WL15_c15 PRE_N_c15 WE_c15 DL15 SAE_c15 LE_c15 Q15 VDD VDDP VSS sram_column
.ends sram16x16
