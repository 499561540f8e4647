* sram_ctrl
.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WLON PREON PDC AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WEL WLEN PRE_N WE ACT CLKPN VDDP VSS

* clock buffer, six latch gates and the pulse generator
XCB1 CLKN CLK VDDP VSS sg13g2_inv_2
XCB2 CLKI CLKN VDDP VSS sg13g2_inv_2

* write-data latch gate: the data latches close only at a write edge and stay open through a read
* WEN must meet the same setup and hold as the other inputs, so the gate never glitches.
XCBW CLKW CLKN WEN VDDP VSS sg13g2_nor2_2

* input latches, open while CLK is low
XLCE CENL CEN CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLWE WEL WEN CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA0 AL0 A0 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA1 AL1 A1 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA2 AL2 A2 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA3 AL3 A3 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLD0 DL0 D0 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD1 DL1 D1 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD2 DL2 D2 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD3 DL3 D3 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD4 DL4 D4 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD5 DL5 D5 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD6 DL6 D6 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD7 DL7 D7 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD8 DL8 D8 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD9 DL9 D9 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD10 DL10 D10 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD11 DL11 D11 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD12 DL12 D12 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD13 DL13 D13 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD14 DL14 D14 CLKW VDDP VDDP VSS sg13g2_dllrq_1
XLD15 DL15 D15 CLKW VDDP VDDP VSS sg13g2_dllrq_1

* pulse delay, sets the width of the clock pulse
XPD1 CLKD CLKI VDDP VSS sg13g2_dlygate4sd3_1
XPD2 CLKDN CLKD VDDP VSS sg13g2_inv_1

* access enable, settled before the edge
XEN ENABLE CENL PDC VDDP VSS sg13g2_nor2_1

* clock pulse (active low), only for an enabled edge and never in power-down
* Its clock input is the pin itself, ahead of the latch-gate buffers, to save two stages of access.
XPG CLKPN CLK CLKDN ENABLE VDDP VSS sg13g2_nand3_1

* idle pulse, for an edge with CEN high
* It clears an access latch left set at power-up. Within the datasheet's timing no access is in progress at such an edge.
XIP IDLEP CLK CLKDN CENL VDDP VSS sg13g2_and3_1

* latch resets
XRA ACTRN PREON PDC IDLEP VDDP VSS sg13g2_nor3_1
XRW WLENRN PDC WLON VDDP VSS sg13g2_nor2b_1

* access latch, set at the edge and cleared at PREON
XACT1 ACTI CLKPN ACTB VDDP VSS sg13g2_nand2_1
XACT2 ACTB ACTRN ACTI VDDP VSS sg13g2_nand2_1

* word-line enable latch, cleared while WLON is low
* WLEN drives five predecode gates and the WE gate, so this side is double strength
XWL1 WLEN CLKPN WLENB VDDP VSS sg13g2_nand2_2
XWL2 WLENB WLENRN WLEN VDDP VSS sg13g2_nand2_1

* drivers: PRE_N and WE run across 16 columns

XBPR PRE_N ACTI VDDP VSS sg13g2_buf_4
XBAC ACT ACTI VDDP VSS sg13g2_buf_1
XWEG WEI WEL WLEN VDDP VSS sg13g2_nor2b_2
XBWE WE WEI VDDP VSS sg13g2_buf_8
.ends
