v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_precharge: typed out by xschem/typeout.py from xschem/blocks/sram_precharge.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MPC1_D lab=BL}
C {lab_pin.sym} -20 0 0 1 {name=l_MPC1_G lab=PRE_N}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPC1_S lab=VDDP}
C {lab_pin.sym} 20 0 0 0 {name=l_MPC1_B lab=VDDP}
T {precharge, restores a full-swing write within 0.5 ns at ss_cold} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPC2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_MPC2_D lab=BLB}
C {lab_pin.sym} 300 0 0 1 {name=l_MPC2_G lab=PRE_N}
C {lab_pin.sym} 340 -30 0 0 {name=l_MPC2_S lab=VDDP}
C {lab_pin.sym} 340 0 0 0 {name=l_MPC2_B lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MEQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l_MEQ_D lab=BL}
C {lab_pin.sym} 620 0 0 1 {name=l_MEQ_G lab=PRE_N}
C {lab_pin.sym} 660 -30 0 0 {name=l_MEQ_S lab=BLB}
C {lab_pin.sym} 660 0 0 0 {name=l_MEQ_B lab=VDDP}
T {equaliser} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CBL w=4.55u l=4.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l_CBL_c0 lab=BL}
C {lab_pin.sym} 960 30 0 1 {name=l_CBL_c1 lab=VSS}
T {bit-line load, with the cell current sets the development rate in a read} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CBLB w=4.55u l=4.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l_CBLB_c0 lab=BLB}
C {lab_pin.sym} 1280 30 0 1 {name=l_CBLB_c1 lab=VSS}
