* sram_write_driver
.subckt sram_write_driver BL BLB DL WE VDDP VSS

* data and enable inverters
XMDP DLB DL VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
XMDN DLB DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMEP WEB WE VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
XMEN WEB WE VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* pull-down stacks, take a 30 fF bit line to 10% in 0.25 ns at ss_cold
XMPL1 BL DLB NPL VSS sg13_lv_nmos w=1.00u l=0.13u
XMPL2 NPL WE VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMPR1 BLB DL NPR VSS sg13_lv_nmos w=1.00u l=0.13u
XMPR2 NPR WE VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* cross-coupled pair, holds the high line at VDDP with precharge off
XMXP1 BL BLB VTOP VDDP sg13_lv_pmos w=0.50u l=0.13u
XMXP2 BLB BL VTOP VDDP sg13_lv_pmos w=0.50u l=0.13u
XMXN1 BL BLB VBOT VSS sg13_lv_nmos w=0.50u l=0.13u
XMXN2 BLB BL VBOT VSS sg13_lv_nmos w=0.50u l=0.13u

* supply and ground switches, off in a read so that the pair never latches the bit lines
XMSP VTOP WEB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u
XMSN VBOT WE VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends
