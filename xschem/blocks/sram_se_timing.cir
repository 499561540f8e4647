* sram_se_timing
.subckt sram_se_timing WLEN WEL PDC DWLF DWL WLON SAE LE PREON VDDP VSS

* decode copy, the same gates and loads as one real row
XDTNA DPB WLEN DPBMA VSS sg13_lv_nmos w=1.50u l=0.13u
XDTNB DPBMA WLON DPBMB VSS sg13_lv_nmos w=1.50u l=0.13u
XDTNC DPBMB VDDP VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XDTPA DPB WLEN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XDTPB DPB WLON VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
XDTPC DPB VDDP VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u

* predecode fan-out copy: the unselected row NOR2s of the three other rows on a real predecode output
XDF1A DFO1 VDDP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XDF1B DFO1 DPB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XDF1C DFM1 VDDP VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XDF1D DFO1 DPB DFM1 VDDP sg13_lv_pmos w=1.60u l=0.13u
XDF2A DFO2 VDDP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XDF2B DFO2 DPB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XDF2C DFM2 VDDP VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XDF2D DFO2 DPB DFM2 VDDP sg13_lv_pmos w=1.60u l=0.13u
XDF3A DFO3 VDDP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XDF3B DFO3 DPB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XDF3C DFM3 VDDP VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XDF3D DFO3 DPB DFM3 VDDP sg13_lv_pmos w=1.60u l=0.13u

* dummy row NOR2 and driver
XDRNA DSEL VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XDRNB DSEL DPB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XDRPA DSELM VSS VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XDRPB DSEL DPB DSELM VDDP sg13_lv_pmos w=1.60u l=0.13u
XDM1P DWLB DSEL VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XDM1N DWLB DSEL VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* The pull-up is 4 um against a real row's 6 um, so the dummy row arrives later and
* the development at SAE is at least what the kit-cell decode gave. This matters
* most at ff_hot, where the development is smallest.
XDM2P DWL DWLB VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2
XDM2N DWL DWLB VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2

* far-end receiver, held off by the latch reset
* The reset must win over FIRED, so that a clock pulse cut short by PDC cannot leave SAE armed.
XRF1 DFN DWLF RSTN VDDP VSS sg13g2_nand2_2

* word lines off as soon as the dummy row arrives in a read, after the write tap in a write
* The far end drives this gate directly, one stage earlier than the receiver's output.
XWON WLON DWLF WEL DW VDDP VSS sg13g2_a21oi_2

* shared reset of the timing latches
XRST RSTN PREON PDC VDDP VSS sg13g2_nor2_1

* fired latch, set once the dummy row has risen at the far end
XFL1 FIRED DFN FIREDB VDDP VSS sg13g2_nand2_1
XFL2 FIREDB RSTN FIRED VDDP VSS sg13g2_nand2_1

* write tap, keeps the word line up for at least twice the slowest flip
* Its input is gated to writes so that the delay cells stay quiet in a read.
XWD0 FIREDW WEL FIRED VDDP VSS sg13g2_nor2b_1
XWD1 WD1 FIREDW VDDP VSS sg13g2_dlygate4sd3_1
XWD2 WD2 WD1 VDDP VSS sg13g2_dlygate4sd3_1
XWD3 DW WD2 VDDP VSS sg13g2_dlygate4sd3_1

* sense enable, from the dummy row's fall in a read until PREON clears FIRED
* The far end drives this gate directly, as it does WLON. FIRED clears only with the
* latch reset, so a pulse cut short by PDC still cannot raise SAE.
XSAR ARMEDN FIRED WEL VDDP VSS sg13g2_nand2_1
XSS SAEG ARMEDN DWLF VDDP VSS sg13g2_nor2_2

* SAE driver, 16 amplifiers and 40 um of wire
* Keep the output stage at inv_8. With inv_16 the sharper SAE edge gave the
* amplifier's first stage too little time, and one ff_hot sample read a zero as a one.
XSAP SAEN SAEG VDDP VSS sg13g2_inv_4
XSAB SAE SAEN VDDP VSS sg13g2_inv_8

* LE width from SAE, longer than the extracted amplifier's decision and the
* latch's slower reset in the slowest sample at ss_cold
XT11 LEON SAE VDDP VSS sg13g2_dlygate4sd3_1
XT21 T21 LEON VDDP VSS sg13g2_dlygate4sd3_1
XT22 T22 T21 VDDP VSS sg13g2_dlygate4sd3_1
XT23 LEOFF T22 VDDP VSS sg13g2_dlygate4sd3_1

* LE pulse and driver, 16 latches and 40 um of wire
* LE opens with SAE. SO and SOB are both low until the amplifier decides, and the
* output latch is set only by the side that rises, so LE need not wait for it.
XLEG LEI LEOFF SAE VDDP VSS sg13g2_nor2b_1
XLEB LE LEI VDDP VSS sg13g2_buf_8

* precharge return: after LE in a read, after the row has fallen in a write
XPRR PRRN LEOFF VDDP VSS sg13g2_inv_1
XPRW PRWN WEL DW DFN VDDP VSS sg13g2_nand3b_1
XPRO PREON PRRN PRWN VDDP VSS sg13g2_nand2_1
.ends
