* sram_out_latch
.subckt sram_out_latch SO SOB LE Q VDD VSS

* set stack, LE at the top
* Both stacks must overpower a latch pull-up at ss_cold, and LE sits next to the latch node because it arrives last.
XMS1 STOREB LE SETMID VSS sg13_lv_nmos w=0.6u l=0.13u
* set stack, data input
XMS2 SETMID SO VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* reset stack, matched to XMS1
XMR1 STORE LE RESETMID VSS sg13_lv_nmos w=0.6u l=0.13u
* reset stack, matched to XMS2
XMR2 RESETMID SOB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* latch pull-up, weakest so that a stack wins
XLP1 STORE STOREB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* latch pull-down
XLN1 STORE STOREB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* latch pull-up, weakest so that a stack wins
XLP2 STOREB STORE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* latch pull-down
XLN2 STOREB STORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Q driver, flip-flop input and 10 fF of wire
XQN Q STOREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Q driver pull-up, twice the NMOS
XQP Q STOREB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
