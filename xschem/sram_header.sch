v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_header: typed out by xschem/typeout.py from xschem/blocks/sram_header.cir, do not edit} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=CLK}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=ACT}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=PDC}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xIAC VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 1 {name=l_IAC_A lab=ACT}
C {lab_pin.sym} 40 0 0 0 {name=l_IAC_Y lab=ACTN}
T {input inverters on VDD} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 0 0 0 {name=xICK VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 280 0 0 1 {name=l_ICK_A lab=CLK}
C {lab_pin.sym} 360 0 0 0 {name=l_ICK_Y lab=CLKN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 0 0 0 {name=xSS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 1 {name=l_SS_A lab=PD}
C {lab_pin.sym} 580 20 0 1 {name=l_SS_B lab=ACTN}
C {lab_pin.sym} 700 0 0 0 {name=l_SS_Y lab=SLPSN}
T {sleep latch, set by PD once no access is in progress, cleared as soon as PD falls} 600 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 960 0 0 0 {name=xSL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 -20 0 1 {name=l_SL1_A lab=SLPSN}
C {lab_pin.sym} 900 20 0 1 {name=l_SL1_B lab=SLPB}
C {lab_pin.sym} 1020 0 0 0 {name=l_SL1_Y lab=SLP}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1280 0 0 0 {name=xSL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -20 0 1 {name=l_SL2_A lab=PD}
C {lab_pin.sym} 1220 20 0 1 {name=l_SL2_B lab=SLP}
C {lab_pin.sym} 1340 0 0 0 {name=l_SL2_Y lab=SLPB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1600 0 0 0 {name=xHG1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 0 0 1 {name=l_HG1_A lab=SLP}
C {lab_pin.sym} 1640 0 0 0 {name=l_HG1_Y lab=HGN}
T {header gate drive} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 240 0 0 {name=xHG2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 240 0 1 {name=l_HG2_A lab=HGN}
C {lab_pin.sym} 40 240 0 0 {name=l_HG2_Y lab=HG}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MH l=0.13u w=40.0u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l_MH_D lab=VDDP}
C {lab_pin.sym} 300 240 0 1 {name=l_MH_G lab=HG}
C {lab_pin.sym} 340 210 0 0 {name=l_MH_S lab=VDD}
C {lab_pin.sym} 340 240 0 0 {name=l_MH_B lab=VDD}
T {header, carries the write restore of 16 columns with 5% droop} 280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MDP l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l_MDP_D lab=VDET}
C {lab_pin.sym} 620 240 0 1 {name=l_MDP_G lab=VDDP}
C {lab_pin.sym} 660 210 0 0 {name=l_MDP_S lab=VDD}
C {lab_pin.sym} 660 240 0 0 {name=l_MDP_B lab=VDD}
T {VDDP detector, trips near VDD less one PMOS threshold} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MDN l=2.00u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l_MDN_D lab=VDET}
C {lab_pin.sym} 940 240 0 1 {name=l_MDN_G lab=VDDP}
C {lab_pin.sym} 980 270 0 0 {name=l_MDN_S lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l_MDN_B lab=VSS}
T {weak pull-down so the trip point sits high} 920 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 240 0 0 {name=xDT1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 240 0 1 {name=l_DT1_A lab=VDET}
C {lab_pin.sym} 1320 240 0 0 {name=l_DT1_Y lab=VUP}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 240 0 0 {name=xDT2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 240 0 1 {name=l_DT2_A lab=VUP}
C {lab_pin.sym} 1640 240 0 0 {name=l_DT2_X lab=VOKD}
T {settling delay, lets VDDP finish its climb after the trip} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 480 0 0 {name=xDT3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 480 0 1 {name=l_DT3_A lab=VOKD}
C {lab_pin.sym} 40 480 0 0 {name=l_DT3_X lab=VOK}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 320 480 0 0 {name=xPR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 440 0 1 {name=l_PR_A lab=SLPB}
C {lab_pin.sym} 260 480 0 1 {name=l_PR_B lab=VOK}
C {lab_pin.sym} 260 520 0 1 {name=l_PR_C lab=CLKN}
C {lab_pin.sym} 380 480 0 0 {name=l_PR_Y lab=PDCRN}
T {PDC latch, released after VDDP is back and while CLK is low} 280 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 480 0 0 {name=xPL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 580 460 0 1 {name=l_PL1_A lab=SLPB}
C {lab_pin.sym} 580 500 0 1 {name=l_PL1_B lab=PDCB}
C {lab_pin.sym} 700 480 0 0 {name=l_PL1_Y lab=PDCI}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 960 480 0 0 {name=xPL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 900 460 0 1 {name=l_PL2_A lab=PDCRN}
C {lab_pin.sym} 900 500 0 1 {name=l_PL2_B lab=PDCI}
C {lab_pin.sym} 1020 480 0 0 {name=l_PL2_Y lab=PDCB}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1280 480 0 0 {name=xPDB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 480 0 1 {name=l_PDB_A lab=PDCI}
C {lab_pin.sym} 1320 480 0 0 {name=l_PDB_X lab=PDC}
T {PDC driver, 16 clamps and the gating in three blocks} 1240 530 0 0 0.2 0.2 {}
