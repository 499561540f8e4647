v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell} -340 -320 0 0 0.4 0.4 {}
T {pull-up, weakest device and long so that a write wins} 40 -180 0 0 0.2 0.2 {}
T {pull-down, several times the access strength for read stability} 40 150 0 0 0.2 0.2 {}
T {access, long to set the read current for the development window and lower its mismatch,
short enough to flip the cell within 1.0 ns at 1.08 V and 125 C} -340 90 0 0 0.2 0.2 {}
N -340 -200 20 -200 {}
N 20 -200 280 -200 {}
N 20 -200 20 -130 {}
N 280 -200 280 -130 {}
N -340 220 20 220 {}
N 20 220 280 220 {}
N 20 130 20 220 {}
N 280 130 280 220 {}
N 20 -70 20 -20 {}
N 20 -20 20 60 {}
N 20 60 20 70 {}
N 20 -20 360 -20 {}
N 320 -100 360 -100 {}
N 360 -100 360 -20 {}
N 360 -20 360 100 {}
N 360 100 320 100 {}
N -180 30 -180 60 {}
N -180 60 20 60 {}
N 280 -70 280 20 {}
N 280 20 280 60 {}
N 280 60 280 70 {}
N 280 20 -60 20 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 20 {}
N -60 20 -60 100 {}
N -60 100 -20 100 {}
N 480 30 480 60 {}
N 480 60 280 60 {}
N -340 -60 -180 -60 {}
N -180 -60 -180 -30 {}
N 640 -60 480 -60 {}
N 480 -60 480 -30 {}
N -220 0 -240 0 {}
N -240 0 -240 300 {}
N 520 0 540 0 {}
N 540 0 540 300 {}
N -340 300 -240 300 {}
N -240 300 540 300 {}
C {iopin.sym} -340 -60 0 1 {name=p1 lab=BL}
C {iopin.sym} 640 -60 0 0 {name=p2 lab=BLB}
C {iopin.sym} -340 300 0 1 {name=p3 lab=WL}
C {iopin.sym} -340 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -340 220 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU1 l=1.00u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 1 {name=MPU2 l=1.00u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPD1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 1 {name=MPD2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MAX1 l=1.20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=MAX2 l=1.20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -100 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 280 100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 360 -20 0 0 {name=l7 lab=Q}
C {lab_pin.sym} -60 20 0 1 {name=l8 lab=QB}
