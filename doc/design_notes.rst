Design notes
============

These notes record each failure met while the first cut of sram16x16 was designed,
with its cause and the fix that the design now carries. The runs named here were
made with ngspice 45 and the kit's PSP models, at nominal process unless a note
says otherwise.

Bitcell and bit lines
---------------------

Read current too high for small-swing read
   With a 0.20 um access device the cell drew 26 uA at ss_cold and 62 uA at ff_hot
   (DC, bit line at VDD). The first slice run at tt developed 365 mV at SAE against
   the limit of 150 mV, because even the shortest self-timed word-line pulse lasts
   about 0.35 ns. The access device is now 1.5 um long, and each bit line carries a
   kit MIM capacitor (4.55 um square) so that the differential at SAE lands between
   64 mV and 88 mV at the five corners (slice, nominal). A 2 um access device gave
   a write flip of 0.80 ns at fs_hot, too close to the 1.0 ns limit once mismatch is
   added, so 1.5 um was kept (0.58 ns at fs_hot).

Planted bitcell fault did not bite
   Swapping only the widths of the pull-down and access devices left a read static
   noise margin of 202 mV at fs_hot, because the cell ratio comes from the 1.5 um
   access length. The planted fault swaps the whole sizes of the two devices, which
   leaves a cell with one stable state and no noise margin.

Noise margin of a cell with one stable state
   The first SNM measure took the largest gap between the two rotated curves and
   reported 686 mV for a cell with one stable state, whose curves cross once. The
   measure now counts the crossings and takes the two lobes between the three
   crossings of a bistable cell, and reports 0 mV when there are fewer.

Periphery timing
----------------

Clock pulse too short
   Four inverters and a NOR4 gave a clock pulse that reached only 0.28 V at tt. The
   pulse is now set by a kit delay cell and formed by a NAND3, which reaches the
   rails at every corner.

Slice loads lighter than the array
   The first slice loaded each word line with a 0.06 um2 gate for each of the 15
   absent columns, while two 1.5 um access devices present 0.45 um2, and it put no
   load on SAE and LE. The slice then ran faster than the macro. The loads now copy
   the gate areas of the blocks that they stand for.

Dummy row ahead of the real rows
   The dummy row's predecode copy drove one NOR gate while a real predecode output
   drives four, so the dummy row rose 0.19 ns before the selected row at ss_cold and
   cut the real pulse short. The copy now carries three more NOR gates as loads.

Access of 3.9 ns at ss_cold
   The first cut spent 0.65 ns from WLEN to the word line (a NOR3 with three series
   PMOS), 0.37 ns in the far-end receiver and 0.53 ns from the dummy row's fall to
   SAE. The row decode is now a NOR2 of double strength with PDC kept on the clamps
   only, the far end drives the WLON gate directly, SAE is formed from FIRED and the
   dummy row's fall without a latch of its own, and the pulse generator takes the
   clock pin ahead of the latch-gate buffers. The word-line driver was doubled for
   the 70 fF that the long access gates present.

Q crossing after LE at ss_cold
   The output latch resets more slowly than it sets (0.36 ns at ss_cold), and Q
   crossed after LE had fallen, so the read did not count. LE is now a kit delay
   cell longer.

Sense amplifier
---------------

The DC bench of the sense amplifier alone (``make sa-dc``) gives the following at
each corner, with SAE high and both inputs at the precharge level. vds_margin takes
Vdsat as the overdrive Vgs - Vth at the real bias. vds_margin_vdss uses the PSP
model's own vdss instead and is printed for reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_margin (V)
     - vds_margin_vdss (V)
     - Gain
     - Mirror abs(Vgs) (V)
   * - tt
     - 0.102
     - -0.013
     - 5.0
     - 0.420
   * - ss_cold
     - 0.053
     - -0.019
     - 5.3
     - 0.522
   * - ff_hot
     - 0.168
     - -0.006
     - 4.4
     - 0.275
   * - sf_cold
     - 0.127
     - 0.046
     - 6.8
     - 0.427
   * - fs_hot
     - 0.098
     - -0.085
     - 2.7
     - 0.354

The margin is positive at every corner by the overdrive rule, but negative at four
corners by PSP's vdss, so the pair sits at the edge of saturation. The gain stays
above 2.7.

Input pair in triode
   A strong-inversion mirror (50 uA to 100 uA of tail) put the pair in triode, with a
   first-stage gain of 0.2 to 1. The tail is now 13 uA (L = 1 um) and the mirror is
   10 um wide at about zero overdrive.

Slow resolution with the small tail
   With the small tail alone a read took over 1 ns. A second tail branch, switched
   by SAE and by a three-inverter delay of SAE, adds 0.6 mA to 0.9 mA for the first
   0.16 ns to 0.26 ns and is off at balance, so the DC margin is set by the small
   tail alone. This is a change from the plan, and it is where most of the
   amplifier's energy goes (140 fJ to 350 fJ a read, against a budget of 25 fJ).

Unbalanced first-stage nodes
   OUT, with less capacitance than DIODE, fell first and came back late, and after an
   over-boost at ff_hot the losing output rose to 1.1 V. A copy of the mirror gate
   now loads OUT, and the losing output stays below 20 mV.

Outputs high after SAE fell
   At ss_cold SO or SOB stayed high for more than 0.3 ns after SAE fell. DIODE and OUT
   are now precharged to VDDP while SAE is low.

SAE to SO or SOB takes 0.43 ns at fs_hot (nominal) and up to 0.61 ns in the slowest
of 30 mismatch samples, against the budget of 0.30 ns. The worst DC offset of 30
samples is 20.8 mV at fs_hot and ss_cold.
