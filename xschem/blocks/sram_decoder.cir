* sram_decoder
.subckt sram_decoder AL0 AL1 AL2 AL3 WLEN WLON PDC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* address complements
XIA0 ALB0 AL0 VDDP VSS sg13g2_inv_1
XIA1 ALB1 AL1 VDDP VSS sg13g2_inv_1
XIA2 ALB2 AL2 VDDP VSS sg13g2_inv_1
XIA3 ALB3 AL3 VDDP VSS sg13g2_inv_1

* low-pair predecode, settles while the input latches are open
XPA0 PA0 ALB1 ALB0 VDDP VSS sg13g2_nand2_1
XPA1 PA1 ALB1 AL0 VDDP VSS sg13g2_nand2_1
XPA2 PA2 AL1 ALB0 VDDP VSS sg13g2_nand2_1
XPA3 PA3 AL1 AL0 VDDP VSS sg13g2_nand2_1

* high-pair predecode, settles while the input latches are open
XPH0 PH0 ALB3 ALB2 VDDP VSS sg13g2_and2_1
XPH1 PH1 ALB3 AL2 VDDP VSS sg13g2_and2_1
XPH2 PH2 AL3 ALB2 VDDP VSS sg13g2_and2_1
XPH3 PH3 AL3 AL2 VDDP VSS sg13g2_and2_1

* timed predecode: WLEN starts the row and WLON ends it
* Drawn with the row drivers, because the kit's NAND3 comes in one strength only and
* took 0.29 ns to pull PB down against four rows at ss_cold. The series NMOS are
* 1.5 um for that edge, and WLEN, the last to arrive, is next to the output.
XTN0A PB0 WLEN PBM0A VSS sg13_lv_nmos w=1.50u l=0.13u
XTN0B PBM0A WLON PBM0B VSS sg13_lv_nmos w=1.50u l=0.13u
XTN0C PBM0B PH0 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XTP0A PB0 WLEN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP0B PB0 WLON VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP0C PB0 PH0 VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u

XTN1A PB1 WLEN PBM1A VSS sg13_lv_nmos w=1.50u l=0.13u
XTN1B PBM1A WLON PBM1B VSS sg13_lv_nmos w=1.50u l=0.13u
XTN1C PBM1B PH1 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XTP1A PB1 WLEN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP1B PB1 WLON VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP1C PB1 PH1 VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u

XTN2A PB2 WLEN PBM2A VSS sg13_lv_nmos w=1.50u l=0.13u
XTN2B PBM2A WLON PBM2B VSS sg13_lv_nmos w=1.50u l=0.13u
XTN2C PBM2B PH2 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XTP2A PB2 WLEN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP2B PB2 WLON VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP2C PB2 PH2 VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u

XTN3A PB3 WLEN PBM3A VSS sg13_lv_nmos w=1.50u l=0.13u
XTN3B PBM3A WLON PBM3B VSS sg13_lv_nmos w=1.50u l=0.13u
XTN3C PBM3B PH3 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XTP3A PB3 WLEN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP3B PB3 WLON VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XTP3C PB3 PH3 VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u

* row 0
* final decode, a NOR2 drawn with the row driver
* The timed input PB is kept small, because each predecode NAND3 drives four rows
* and was the slowest stage. The settled input PA is wide instead, so the series
* pull-up is nearly as strong as the kit's double-strength NOR2.
XRNA0 SEL0 PA0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB0 SEL0 PB0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA0 SELM0 PA0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB0 SEL0 PB0 SELM0 VDDP sg13_lv_pmos w=1.60u l=0.13u
* first driver stage, fans out to the output stage only
XM1P0 WLB0 SEL0 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N0 WLB0 SEL0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* output stage, drives 32 long access gates (about 70 fF) and 40 um of wire
XM2P0 WL0 WLB0 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N0 WL0 WLB0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
* clamp, holds the row low from VDD while VDDP is down
XMCL0 WL0 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 1
XRNA1 SEL1 PA1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB1 SEL1 PB0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA1 SELM1 PA1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB1 SEL1 PB0 SELM1 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P1 WLB1 SEL1 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N1 WLB1 SEL1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P1 WL1 WLB1 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N1 WL1 WLB1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL1 WL1 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 2
XRNA2 SEL2 PA2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB2 SEL2 PB0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA2 SELM2 PA2 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB2 SEL2 PB0 SELM2 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P2 WLB2 SEL2 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N2 WLB2 SEL2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P2 WL2 WLB2 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N2 WL2 WLB2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL2 WL2 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 3
XRNA3 SEL3 PA3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB3 SEL3 PB0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA3 SELM3 PA3 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB3 SEL3 PB0 SELM3 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P3 WLB3 SEL3 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N3 WLB3 SEL3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P3 WL3 WLB3 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N3 WL3 WLB3 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL3 WL3 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 4
XRNA4 SEL4 PA0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB4 SEL4 PB1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA4 SELM4 PA0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB4 SEL4 PB1 SELM4 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P4 WLB4 SEL4 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N4 WLB4 SEL4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P4 WL4 WLB4 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N4 WL4 WLB4 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL4 WL4 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 5
XRNA5 SEL5 PA1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB5 SEL5 PB1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA5 SELM5 PA1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB5 SEL5 PB1 SELM5 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P5 WLB5 SEL5 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N5 WLB5 SEL5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P5 WL5 WLB5 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N5 WL5 WLB5 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL5 WL5 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 6
XRNA6 SEL6 PA2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB6 SEL6 PB1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA6 SELM6 PA2 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB6 SEL6 PB1 SELM6 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P6 WLB6 SEL6 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N6 WLB6 SEL6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P6 WL6 WLB6 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N6 WL6 WLB6 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL6 WL6 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 7
XRNA7 SEL7 PA3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB7 SEL7 PB1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA7 SELM7 PA3 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB7 SEL7 PB1 SELM7 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P7 WLB7 SEL7 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N7 WLB7 SEL7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P7 WL7 WLB7 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N7 WL7 WLB7 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL7 WL7 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 8
XRNA8 SEL8 PA0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB8 SEL8 PB2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA8 SELM8 PA0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB8 SEL8 PB2 SELM8 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P8 WLB8 SEL8 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N8 WLB8 SEL8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P8 WL8 WLB8 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N8 WL8 WLB8 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL8 WL8 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 9
XRNA9 SEL9 PA1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB9 SEL9 PB2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA9 SELM9 PA1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB9 SEL9 PB2 SELM9 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P9 WLB9 SEL9 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N9 WLB9 SEL9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P9 WL9 WLB9 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N9 WL9 WLB9 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL9 WL9 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 10
XRNA10 SEL10 PA2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB10 SEL10 PB2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA10 SELM10 PA2 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB10 SEL10 PB2 SELM10 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P10 WLB10 SEL10 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N10 WLB10 SEL10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P10 WL10 WLB10 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N10 WL10 WLB10 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL10 WL10 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 11
XRNA11 SEL11 PA3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB11 SEL11 PB2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA11 SELM11 PA3 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB11 SEL11 PB2 SELM11 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P11 WLB11 SEL11 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N11 WLB11 SEL11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P11 WL11 WLB11 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N11 WL11 WLB11 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL11 WL11 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 12
XRNA12 SEL12 PA0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB12 SEL12 PB3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA12 SELM12 PA0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB12 SEL12 PB3 SELM12 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P12 WLB12 SEL12 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N12 WLB12 SEL12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P12 WL12 WLB12 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N12 WL12 WLB12 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL12 WL12 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 13
XRNA13 SEL13 PA1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB13 SEL13 PB3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA13 SELM13 PA1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB13 SEL13 PB3 SELM13 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P13 WLB13 SEL13 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N13 WLB13 SEL13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P13 WL13 WLB13 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N13 WL13 WLB13 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL13 WL13 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 14
XRNA14 SEL14 PA2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB14 SEL14 PB3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA14 SELM14 PA2 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB14 SEL14 PB3 SELM14 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P14 WLB14 SEL14 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N14 WLB14 SEL14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P14 WL14 WLB14 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N14 WL14 WLB14 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL14 WL14 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 15
XRNA15 SEL15 PA3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRNB15 SEL15 PB3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XRPA15 SELM15 PA3 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XRPB15 SEL15 PB3 SELM15 VDDP sg13_lv_pmos w=1.60u l=0.13u
XM1P15 WLB15 SEL15 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N15 WLB15 SEL15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P15 WL15 WLB15 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N15 WL15 WLB15 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL15 WL15 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
