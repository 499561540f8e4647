* sram_sense_amp
.subckt sram_sense_amp BL BLB SAE SO SOB VDDP VSS

* input pair, 0.78 um2 for offset
* Minimum length and 1 um fingers give the highest threshold in the kit, which keeps the pair saturated with its gates at VDDP.
XMIN1 DIODE BL TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=6
* matched to XMIN1
XMIN2 OUT BLB TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=6

* mirror diode, wide for a low Vgs
* At 1 uA per um the mirror's |Vgs| stays 50 mV or more below the pair's threshold at every corner.
XMP1 DIODE DIODE VDDP VDDP sg13_lv_pmos w=10u l=0.13u ng=2
* mirror output, matched to XMP1
XMP2 OUT DIODE VDDP VDDP sg13_lv_pmos w=10u l=0.13u ng=2
* output load, copy of XMP1
* This gate loads OUT as the two mirror gates load DIODE, so both nodes fall together when SAE rises. Without it OUT moves ahead of DIODE, which slows SO and can glitch SO while BLB is the higher line.
XMBAL VDDP OUT VDDP VDDP sg13_lv_pmos w=10u l=0.13u ng=2

* DIODE precharge while SAE is low, minimum
* Both first-stage nodes are pulled to VDDP between reads, so the second stage turns off as soon as SAE falls and every read starts from the same level.
XPRE1 DIODE SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
* OUT precharge, matched to XPRE1
XPRE2 OUT SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u

* tail, long for about 13 uA
XMT TAIL SAE VSS VSS sg13_lv_nmos w=0.15u l=1u

* boost switch on SAE
* The tail alone takes about 1 ns to pull the first stage down from VDDP. The boost stack adds 0.6 mA to 0.9 mA for the first 0.16 ns to 0.26 ns after SAE rises and is off at balance, so the margin is set by the tail alone.
XMBST1 TAIL SAE BOOST VSS sg13_lv_nmos w=4u l=0.13u
* boost switch on the delayed SAE
XMBST2 BOOST CHAIN3 VSS VSS sg13_lv_nmos w=4u l=0.13u

* boost delay, long NMOS sets the pulse width
XMC1N CHAIN1 SAE VSS VSS sg13_lv_nmos w=0.15u l=0.25u
* boost delay, short PMOS
XMC1P CHAIN1 SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
* boost delay, long NMOS
XMC2N CHAIN2 CHAIN1 VSS VSS sg13_lv_nmos w=0.15u l=0.25u
* boost delay, short PMOS
XMC2P CHAIN2 CHAIN1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
* boost delay, long NMOS
XMC3N CHAIN3 CHAIN2 VSS VSS sg13_lv_nmos w=0.15u l=0.25u
* boost delay, short PMOS
XMC3P CHAIN3 CHAIN2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u

* SO compare, diode side
XMA1 REFA DIODE VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
* SO compare, output side
XMA2 DECA OUT VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
* SO load diode, narrow for a small node
XNA1 REFA REFA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* SO load mirror, matched to XNA1
XNA2 DECA REFA VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SOB compare, diode side
XMB1 DECB DIODE VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
* SOB compare, output side
XMB2 REFB OUT VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
* SOB load diode, narrow for a small node
XNB1 REFB REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* SOB load mirror, matched to XNB1
XNB2 DECB REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SO reset while SAE is low, minimum
XRA DECA SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u
* SOB reset while SAE is low, minimum
XRB DECB SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u

* SO inverter, drives one latch stack
XIAN SO DECA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* SO inverter pull-up
XIAP SO DECA VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
* SOB inverter, drives one latch stack
XIBN SOB DECB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* SOB inverter pull-up
XIBP SOB DECB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
.ends
