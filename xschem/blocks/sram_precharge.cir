* sram_precharge
.subckt sram_precharge BL BLB PRE_N VDDP VSS

* precharge, restores a full-swing write within 0.5 ns at ss_cold
XMPC1 BL PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
XMPC2 BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u

* equaliser
XMEQ BL PRE_N BLB VDDP sg13_lv_pmos w=0.30u l=0.13u

* bit-line load, with the cell current sets the development rate in a read
XCBL BL VSS cap_cmim w=4.55u l=4.55u
XCBLB BLB VSS cap_cmim w=4.55u l=4.55u
.ends
