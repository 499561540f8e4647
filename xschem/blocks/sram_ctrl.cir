* sram_ctrl
.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3 WLON PREON PDC AL0 AL1 AL2 AL3 CLKW WEL WLEN PRE_N WE ACT CLKPN VDDP VSS

* clock buffer, six latch gates and the pulse generator
XCB1 CLKN CLK VDDP VSS sg13g2_inv_2
XCB2 CLKI CLKN VDDP VSS sg13g2_inv_2

* write-data latch gate: the data latches at the column feet open only while CLK is low before a write
* WEN must meet the same setup and hold as the other inputs, so the gate never glitches. Closed
* latches through a read keep D's toggling off the 16 DL lines.
XCBW CLKW CLKI WEN VDDP VSS sg13g2_or2_2

* input latches, open while CLK is low
XLCE CENL CEN CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLWE WEL WEN CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA0 AL0 A0 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA1 AL1 A1 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA2 AL2 A2 CLKI VDDP VDDP VSS sg13g2_dllrq_1
XLA3 AL3 A3 CLKI VDDP VDDP VSS sg13g2_dllrq_1

* pulse delay, sets the width of the clock pulse
XPD1 CLKD CLKI VDDP VSS sg13g2_dlygate4sd3_1
XPD2 CLKDN CLKD VDDP VSS sg13g2_inv_1

* pulse gate, high from before an enabled edge until the pulse delay has run
XEN GATE CLKD CENL PDC VDDP VSS sg13g2_nor3_1

* clock pulse (active low), only for an enabled edge and never in power-down
* Its clock input is the pin itself, ahead of the latch-gate buffers, to save two stages of access.
* The enable and the pulse delay are merged into GATE so that this is a NAND2 of double
* strength, because the kit's NAND3 took 0.16 ns into CLKPN's load at ss_cold.
XPG CLKPN CLK GATE VDDP VSS sg13g2_nand2_2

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
* WE is a NAND2 and one inverter from WLEN, two stages fewer than a NOR2B and a
* buffer, so that the bit line falls soon after the faster word line has risen.
XWEL WELN WEL VDDP VSS sg13g2_inv_1
XWEG WEIN WELN WLEN VDDP VSS sg13g2_nand2_2
XBWE WE WEIN VDDP VSS sg13g2_inv_8
.ends
