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
XPB0 PB0 WLON WLEN PH0 VDDP VSS sg13g2_nand3_1
XPB1 PB1 WLON WLEN PH1 VDDP VSS sg13g2_nand3_1
XPB2 PB2 WLON WLEN PH2 VDDP VSS sg13g2_nand3_1
XPB3 PB3 WLON WLEN PH3 VDDP VSS sg13g2_nand3_1

* row 0
* final decode, double strength for the rising edge into the driver
XND0 SEL0 PA0 PB0 VDDP VSS sg13g2_nor2_2
* first driver stage, fans out to the output stage only
XM1P0 WLB0 SEL0 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N0 WLB0 SEL0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* output stage, drives 32 long access gates (about 70 fF) and 40 um of wire
XM2P0 WL0 WLB0 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N0 WL0 WLB0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
* clamp, holds the row low from VDD while VDDP is down
XMCL0 WL0 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 1
XND1 SEL1 PA1 PB0 VDDP VSS sg13g2_nor2_2
XM1P1 WLB1 SEL1 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N1 WLB1 SEL1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P1 WL1 WLB1 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N1 WL1 WLB1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL1 WL1 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 2
XND2 SEL2 PA2 PB0 VDDP VSS sg13g2_nor2_2
XM1P2 WLB2 SEL2 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N2 WLB2 SEL2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P2 WL2 WLB2 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N2 WL2 WLB2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL2 WL2 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 3
XND3 SEL3 PA3 PB0 VDDP VSS sg13g2_nor2_2
XM1P3 WLB3 SEL3 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N3 WLB3 SEL3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P3 WL3 WLB3 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N3 WL3 WLB3 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL3 WL3 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 4
XND4 SEL4 PA0 PB1 VDDP VSS sg13g2_nor2_2
XM1P4 WLB4 SEL4 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N4 WLB4 SEL4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P4 WL4 WLB4 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N4 WL4 WLB4 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL4 WL4 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 5
XND5 SEL5 PA1 PB1 VDDP VSS sg13g2_nor2_2
XM1P5 WLB5 SEL5 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N5 WLB5 SEL5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P5 WL5 WLB5 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N5 WL5 WLB5 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL5 WL5 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 6
XND6 SEL6 PA2 PB1 VDDP VSS sg13g2_nor2_2
XM1P6 WLB6 SEL6 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N6 WLB6 SEL6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P6 WL6 WLB6 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N6 WL6 WLB6 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL6 WL6 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 7
XND7 SEL7 PA3 PB1 VDDP VSS sg13g2_nor2_2
XM1P7 WLB7 SEL7 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N7 WLB7 SEL7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P7 WL7 WLB7 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N7 WL7 WLB7 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL7 WL7 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 8
XND8 SEL8 PA0 PB2 VDDP VSS sg13g2_nor2_2
XM1P8 WLB8 SEL8 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N8 WLB8 SEL8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P8 WL8 WLB8 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N8 WL8 WLB8 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL8 WL8 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 9
XND9 SEL9 PA1 PB2 VDDP VSS sg13g2_nor2_2
XM1P9 WLB9 SEL9 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N9 WLB9 SEL9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P9 WL9 WLB9 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N9 WL9 WLB9 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL9 WL9 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 10
XND10 SEL10 PA2 PB2 VDDP VSS sg13g2_nor2_2
XM1P10 WLB10 SEL10 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N10 WLB10 SEL10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P10 WL10 WLB10 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N10 WL10 WLB10 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL10 WL10 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 11
XND11 SEL11 PA3 PB2 VDDP VSS sg13g2_nor2_2
XM1P11 WLB11 SEL11 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N11 WLB11 SEL11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P11 WL11 WLB11 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N11 WL11 WLB11 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL11 WL11 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 12
XND12 SEL12 PA0 PB3 VDDP VSS sg13g2_nor2_2
XM1P12 WLB12 SEL12 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N12 WLB12 SEL12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P12 WL12 WLB12 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N12 WL12 WLB12 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL12 WL12 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 13
XND13 SEL13 PA1 PB3 VDDP VSS sg13g2_nor2_2
XM1P13 WLB13 SEL13 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N13 WLB13 SEL13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P13 WL13 WLB13 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N13 WL13 WLB13 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL13 WL13 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 14
XND14 SEL14 PA2 PB3 VDDP VSS sg13g2_nor2_2
XM1P14 WLB14 SEL14 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N14 WLB14 SEL14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P14 WL14 WLB14 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N14 WL14 WLB14 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL14 WL14 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* row 15
XND15 SEL15 PA3 PB3 VDDP VSS sg13g2_nor2_2
XM1P15 WLB15 SEL15 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XM1N15 WLB15 SEL15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM2P15 WL15 WLB15 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=2
XM2N15 WL15 WLB15 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2
XMCL15 WL15 PDC VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
