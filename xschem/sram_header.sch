v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sleep header} -200 -380 0 0 0.4 0.4 {}
T {input inverter on VDD} -60 -60 0 0 0.2 0.2 {}
T {sleep latch, set by PD once no access is in progress,
cleared as soon as PD falls. The clock pulse holds off
the set until ACT has risen, so PD just after an enabled
edge waits for that access.} 180 260 0 0 0.2 0.2 {}
T {header gate drive} 680 -60 0 0 0.2 0.2 {}
T {header, carries the write restore
of 16 columns with 5% droop} 1100 -140 0 0 0.2 0.2 {}
T {VDDP detector, trips near VDD
less one PMOS threshold} 1340 -140 0 0 0.2 0.2 {}
T {weak pull-down so the
trip point sits high} 1340 180 0 0 0.2 0.2 {}
T {settling delay, lets VDDP finish
its climb after the trip} 1520 -20 0 0 0.2 0.2 {}
T {input inverter on VDD} 1680 290 0 0 0.2 0.2 {}
T {PDC latch, released after VDDP is
back and while CLK is low} 1960 220 0 0 0.2 0.2 {}
T {PDC driver, 16 clamps and
the gating in three blocks} 2320 -110 0 0 0.2 0.2 {}
N -200 0 -40 0 {}
N 40 0 180 0 {}
N -200 -80 140 -80 {}
N 140 -80 140 -40 {}
N 140 -40 180 -40 {}
N -200 60 160 60 {}
N 160 60 160 40 {}
N 160 40 180 40 {}
N 300 0 360 0 {}
N 360 0 360 -20 {}
N 360 -20 420 -20 {}
N 540 0 580 0 {}
N 580 0 580 100 {}
N 580 100 400 100 {}
N 400 100 400 180 {}
N 400 180 420 180 {}
N 580 0 680 0 {}
N 540 160 620 160 {}
N 620 160 620 220 {}
N 620 220 380 220 {}
N 380 220 380 20 {}
N 380 20 420 20 {}
N 760 0 840 0 {}
N 920 0 1040 0 {}
N 1080 -30 1080 -80 {}
N 1080 30 1080 70 {}
N 1080 70 1240 70 {}
N 1080 70 1080 240 {}
N 1240 70 1240 0 {}
N 1240 0 1280 0 {}
N 1240 70 1240 140 {}
N 1240 140 1280 140 {}
N 1320 -30 1320 -80 {}
N 1320 170 1320 220 {}
N 1320 30 1320 70 {}
N 1320 70 1320 110 {}
N 1320 70 1400 70 {}
N 1480 70 1560 70 {}
N 1640 70 1720 70 {}
N 1800 70 1850 70 {}
N 1850 70 1850 110 {}
N 1850 110 1900 110 {}
N 1800 250 1870 250 {}
N 1870 250 1870 150 {}
N 1870 150 1900 150 {}
N 2020 110 2100 110 {}
N 2220 130 2260 130 {}
N 2260 130 2260 60 {}
N 2260 60 2080 60 {}
N 2080 60 2080 -10 {}
N 2080 -10 2100 -10 {}
N 2220 -30 2280 -30 {}
N 2280 -30 2280 200 {}
N 2280 200 2080 200 {}
N 2080 200 2080 150 {}
N 2080 150 2100 150 {}
N 2280 -30 2360 -30 {}
N 2440 -30 2500 -30 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=PD}
C {ipin.sym} -200 320 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ACT}
C {ipin.sym} -200 60 0 0 {name=p4 lab=CLKPN}
C {opin.sym} 2500 -30 0 0 {name=p5 lab=PDC}
C {iopin.sym} -200 -240 0 1 {name=p6 lab=VDD}
C {iopin.sym} 1080 240 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -200 -200 0 1 {name=p8 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xIAC VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1760 250 0 0 {name=xICK VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 240 0 0 0 {name=xSS VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 480 0 0 0 {name=xSL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 480 160 0 0 {name=xSL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 720 0 0 0 {name=xHG1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 880 0 0 0 {name=xHG2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=MH l=0.13u w=40.0u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MDP l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=MDN l=2.00u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 70 0 0 {name=xDT1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 70 0 0 {name=xDT2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1760 70 0 0 {name=xDT3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1960 110 0 0 {name=xPR VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2160 -30 0 0 {name=xPL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2160 130 0 0 {name=xPL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2400 -30 0 0 {name=xPDB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 420 140 0 1 {name=l1 lab=PD}
C {lab_pin.sym} 1720 250 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} 1900 70 0 1 {name=l3 lab=SLPB}
C {lab_pin.sym} 2100 -50 0 1 {name=l4 lab=SLPB}
C {lab_pin.sym} 1080 -80 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 1320 -80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 1320 220 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1320 140 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 40 0 0 0 {name=l11 lab=ACTN}
C {lab_pin.sym} 360 -20 0 1 {name=l12 lab=SLPSN}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=SLP}
C {lab_pin.sym} 620 220 0 0 {name=l14 lab=SLPB}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=HGN}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=HG}
C {lab_pin.sym} 1320 70 0 0 {name=l17 lab=VDET}
C {lab_pin.sym} 1480 70 0 0 {name=l18 lab=VUP}
C {lab_pin.sym} 1640 70 0 0 {name=l19 lab=VOKD}
C {lab_pin.sym} 1850 70 0 0 {name=l20 lab=VOK}
C {lab_pin.sym} 1870 250 0 0 {name=l21 lab=CLKN}
C {lab_pin.sym} 2020 110 0 0 {name=l22 lab=PDCRN}
C {lab_pin.sym} 2280 -30 0 0 {name=l23 lab=PDCI}
C {lab_pin.sym} 2260 60 0 0 {name=l24 lab=PDCB}
