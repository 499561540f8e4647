* sram_column
.subckt sram_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE DL SAE LE Q VDD VDDP VSS

* cells, on the array supply
xcell0 BL BLB WL0 VDD VSS sram_bitcell
xcell1 BL BLB WL1 VDD VSS sram_bitcell
xcell2 BL BLB WL2 VDD VSS sram_bitcell
xcell3 BL BLB WL3 VDD VSS sram_bitcell
xcell4 BL BLB WL4 VDD VSS sram_bitcell
xcell5 BL BLB WL5 VDD VSS sram_bitcell
xcell6 BL BLB WL6 VDD VSS sram_bitcell
xcell7 BL BLB WL7 VDD VSS sram_bitcell
xcell8 BL BLB WL8 VDD VSS sram_bitcell
xcell9 BL BLB WL9 VDD VSS sram_bitcell
xcell10 BL BLB WL10 VDD VSS sram_bitcell
xcell11 BL BLB WL11 VDD VSS sram_bitcell
xcell12 BL BLB WL12 VDD VSS sram_bitcell
xcell13 BL BLB WL13 VDD VSS sram_bitcell
xcell14 BL BLB WL14 VDD VSS sram_bitcell
xcell15 BL BLB WL15 VDD VSS sram_bitcell

* periphery, on VDDP
xpre BL BLB PRE_N VDDP VSS sram_precharge
xwrite BL BLB DL WE VDDP VSS sram_write_driver

* sense amplifier on VDD: its tail boost draws about 0.75 mA for 0.2 ns in each of
* 16 columns at once, which pulled VDDP down by 26% through the header
xsense BL BLB SAE SO SOB VDD VSS sram_sense_amp

* output latch, on VDD so that Q holds through power-down
xlatch SO SOB LE Q VDD VSS sram_out_latch
.ends
