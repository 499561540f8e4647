* sram_header
.subckt sram_header PD CLK ACT PDC VDD VDDP VSS

* input inverters on VDD
XIAC ACTN ACT VDD VSS sg13g2_inv_1
XICK CLKN CLK VDD VSS sg13g2_inv_1

* sleep latch, set by PD once no access is in progress, cleared as soon as PD falls
XSS SLPSN PD ACTN VDD VSS sg13g2_nand2_1
XSL1 SLP SLPSN SLPB VDD VSS sg13g2_nand2_1
XSL2 SLPB PD SLP VDD VSS sg13g2_nand2_1

* header gate drive
XHG1 HGN SLP VDD VSS sg13g2_inv_2
XHG2 HG HGN VDD VSS sg13g2_inv_8

* header, carries the write restore of 16 columns with 5% droop
XMH VDDP HG VDD VDD sg13_lv_pmos w=40.0u l=0.13u ng=20

* VDDP detector, trips near VDD less one PMOS threshold
XMDP VDET VDDP VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* weak pull-down so the trip point sits high
XMDN VDET VDDP VSS VSS sg13_lv_nmos w=0.15u l=2.00u
XDT1 VUP VDET VDD VSS sg13g2_inv_1

* settling delay, lets VDDP finish its climb after the trip
XDT2 VOKD VUP VDD VSS sg13g2_dlygate4sd3_1
XDT3 VOK VOKD VDD VSS sg13g2_dlygate4sd3_1

* PDC latch, released after VDDP is back and while CLK is low
XPR PDCRN SLPB VOK CLKN VDD VSS sg13g2_nand3_1
XPL1 PDCI SLPB PDCB VDD VSS sg13g2_nand2_1
XPL2 PDCB PDCRN PDCI VDD VSS sg13g2_nand2_1

* PDC driver, 16 clamps and the gating in three blocks
XPDB PDC PDCI VDD VSS sg13g2_buf_4
.ends
