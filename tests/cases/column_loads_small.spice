* two-line column for the load script's tests, every value in femtofarads chosen by hand
.subckt sram_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE DL SAE LE Q VDD VDDP VSS
X0 bl WL0 q VSS sg13_lv_nmos w=0.15u l=1.5u
Cw0 WL0 VSS 1.0e-15
Cw1 WL0 bl 0.5e-15
Cw2 WL1 VSS 2.0e-15
Cw3 WL2 VSS 2.0e-15
Cw4 WL3 VSS 2.0e-15
Cw5 WL4 VSS 2.0e-15
Cw6 WL5 VSS 2.0e-15
Cw7 WL6 VSS 2.0e-15
Cw8 WL7 VSS 2.0e-15
Cw9 WL8 VSS 2.0e-15
Cw10 WL9 VSS 2.0e-15
Cw11 WL10 VSS 2.0e-15
Cw12 WL11 VSS 2.0e-15
Cw13 WL12 VSS 2.0e-15
Cw14 WL13 VSS 2.0e-15
Cw15 WL14 VSS 2.0e-15
Cw16 WL15 VSS 2.0e-15
Cw17 SAE VSS 4.0e-15
Cw18 SAE LE 3.0e-15
Cw19 PRE_N VSS 0.25e-15
Cw20 WE VDD 1.5e-15
.ends
