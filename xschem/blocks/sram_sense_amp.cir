* sram_sense_amp
.subckt sram_sense_amp BL BLB SAE SO SOB VDDP VSS

* input pair, 0.78 um2 for offset
* Minimum length and 1 um fingers give the highest threshold in the kit, which keeps the pair saturated with its gates at VDDP.
XMIN1 DIODE BL TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=6
* matched to XMIN1
XMIN2 OUT BLB TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=6

* mirror diode, 5 um at about 1 uA per um
* The mirror's |Vgs| stays 49 mV or more below the pair's threshold at every corner, and the node is half the first cut's.
XMP1 DIODE DIODE VDDP VDDP sg13_lv_pmos w=5u l=0.13u ng=2
* mirror output, matched to XMP1
XMP2 OUT DIODE VDDP VDDP sg13_lv_pmos w=5u l=0.13u ng=2
* OUT load, sized so that OUT and DIODE fall together
* DIODE carries both mirror gates. Without this gate OUT falls ahead of DIODE when SAE rises, which the latch reads as an offset of several millivolts. The 5.5 um width makes the two read polarities equally fast.
XMBAL VDDP OUT VDDP VDDP sg13_lv_pmos w=5.5u l=0.13u ng=2

* DIODE precharge while SAE is low, minimum
XPRE1 DIODE SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* OUT precharge, matched to XPRE1
XPRE2 OUT SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u

* tail, 2 um long for about 10 uA
* This is the only static current while SAE is high, and it sets the DC margin.
XMT TAIL SAE VSS VSS sg13_lv_nmos w=0.15u l=2u

* boost switch on SAE, 1.2 um
* The stack conducts from SAE rising until SAEB falls, 50 ps to 80 ps, and pulls TAIL down from VDDP less one threshold. A wider stack drives DIODE and OUT so far down that the pair leaves saturation and the read gets slower.
XMBST1 TAIL SAE BOOST VSS sg13_lv_nmos w=1.2u l=0.13u
* boost switch on SAEB, matched to XMBST1
XMBST2 BOOST SAEB VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* SAEB inverter, minimum NMOS sets the boost length
XMC1N SAEB SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* SAEB pull-up, wide enough to reset the latch soon after SAE falls
XMC1P SAEB SAE VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
* LATCH inverter pull-down, resets the latch
XMC2N LATCH SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* LATCH pull-up, 0.9 um for a sharp enable
XMC2P LATCH SAEB VDDP VDDP sg13_lv_pmos w=0.9u l=0.13u

* latch tail, 0.6 um
* A stronger tail makes the latch faster but shortens the time in which it integrates the input, and its own mismatch then decides more reads.
XLT LATCHTAIL LATCH VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* latch input on OUT, 3 um for offset
* With 1 um inputs the latch's offset alone failed 6 of 30 samples at ss_cold.
XLA FOOTA OUT LATCHTAIL VSS sg13_lv_nmos w=3u l=0.13u
* latch input on DIODE, matched to XLA
XLB FOOTB DIODE LATCHTAIL VSS sg13_lv_nmos w=3u l=0.13u
* cross-coupled NMOS, 0.5 um
XNCA DECA DECB FOOTA VSS sg13_lv_nmos w=0.5u l=0.13u
* cross-coupled NMOS, matched to XNCA
XNCB DECB DECA FOOTB VSS sg13_lv_nmos w=0.5u l=0.13u
* cross-coupled PMOS, 0.3 um
XPCA DECA DECB VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
* cross-coupled PMOS, matched to XPCA
XPCB DECB DECA VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u

* DECA reset while LATCH is low, minimum
XRA DECA LATCH VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* DECB reset, matched to XRA
XRB DECB LATCH VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* FOOTA reset, minimum
* Without it the winning side's FOOT and LATCHTAIL recharge only through XRA, and SO stays high for 0.5 ns after SAE falls.
XRFA FOOTA LATCH VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* FOOTB reset, matched to XRFA
XRFB FOOTB LATCH VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u

* SO driver, 0.75 um pull-up
* The pull-down on DECA is kept weak so that SO switches while DECA is still near mid-rail.
XOAP SO DECA VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u
* SO pull-down, minimum
XOAN1 SO DECA VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* SO held low by SOB, 0.3 um
* While the latch is balanced both DEC nodes sit near mid-rail. XOAN2 and XOBN2 then act as a cross-coupled pair, so SO and SOB cannot both rise.
XOAN2 SO SOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* SOB driver, matched to XOAP
XOBP SOB DECB VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u
* SOB pull-down, matched to XOAN1
XOBN1 SOB DECB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* SOB held low by SO, matched to XOAN2
XOBN2 SOB SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
