* sram_bitcell
.subckt sram_bitcell BL BLB WL VDD VSS

* pull-up, weakest device and long so that a write wins
XMPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1.00u
XMPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1.00u

* pull-down, several times the access strength for read stability
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* access, long to set the read current for the development window and lower its mismatch
XMAX1 BL WL Q VSS sg13_lv_nmos w=0.15u l=1.50u
XMAX2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=1.50u
.ends
