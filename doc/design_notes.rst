Design notes
============

These notes record each failure met while sram16x16 was designed, with its cause
and the fix that the design now carries. The runs named here were made with
ngspice 45 and the kit's PSP models, at nominal process unless a note says
otherwise. "The whole schematic run" is ``signoff run signoff/sram16x16.toml
--only spec`` on the schematic netlists of 2026-12-24, before the output-latch
enable was moved (see Read path below), with 30 mismatch samples where a row asks
for them.

Bitcell and bit lines
---------------------

Read current too high for small-swing read
   With a 0.20 um access device the cell drew 26 uA at ss_cold and 62 uA at ff_hot
   (DC, bit line at VDD). The first slice run at tt developed 365 mV at SAE against
   the limit of 150 mV, because even the shortest self-timed word-line pulse lasts
   about 0.35 ns. The access device was made 1.5 um long, and each bit line was
   given a kit MIM capacitor (4.55 um square) so that the differential at SAE landed
   between 64 mV and 88 mV at the five corners (slice, nominal). A 2 um access device
   gave a write flip of 0.80 ns at fs_hot, too close to the 1.0 ns limit once
   mismatch is added, so 1.5 um was kept (0.58 ns at fs_hot). The access device is
   now 1.2 um long (see Write too slow at ss_hot).

Bit-line MIM capacitor against the column pitch
   The first cut put a 4.55 um square kit MIM on each bit line with the bit line on
   the top plate. The kit's rules (TM1.a and TM1.b at 1.64 um, MIM.a 1.14 um and
   MIM.c 0.6 um) give such a capacitor a repeat of 3.28 um per bit line, so two per
   column could not be drawn at any usable pitch, and a reshaped one fails LVS
   against the square one. The load is now the gate of an sg13_lv_nmos of 1.65 um by
   1.5 um on each bit line (XMCBL and XMCBLB, source, drain and body on VSS), which
   gives 32 fF at 1.2 V in inversion (12.9 fF/um2) and fits the 3.0 um pitch beside
   the precharge devices. The slice at tt, nominal, gave a differential at SAE of
   83.8 mV and a flip of 0.425 ns with it. In the whole schematic run the
   differential at SAE stays between 61.6 mV (ff_hot) and 106.5 mV (ss_cold) over
   every corner and sample, against 79 mV to 92 mV at tt with the MIM.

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

Read path at ss_cold
   The macro bench at ss_cold was run with the stage edges of its first read of
   word 0 measured at the far column (column 15), all at 50% of VDD. Before the
   output-latch enable was moved the read took 2.95 ns, against the plan's budget
   of 2.1 ns:

   .. list-table::
      :header-rows: 1

      * - Stage
        - Budget (ns)
        - Measured (ns)
      * - CLK to WLEN
        - 0.45
        - 0.32
      * - WLEN to the far end of the word line
        - 0.55
        - 0.63
      * - Word-line pulse at the far end
        - 0.25 to 0.35
        - 0.61
      * - Word line off to SAE
        - in the pulse
        - 0.37
      * - SAE to SO
        - 0.30
        - 0.49
      * - SO to Q (LE at 0.64 ns after SAE, Q last bit)
        - 0.45
        - 0.37

   The pulse is the dummy row's own time, which sets the development (87 mV to
   106 mV at SAE at ss_cold over the 30 samples). It is long because the 1.5 um
   access devices give the word line 70 fF of gate load and slow its edges. LE was
   the stage to take back: it opened one delay cell after SAE, 0.15 ns after SO had
   risen, so the output latch waited for nothing. LE now opens with SAE and closes
   at the same time as before. SO and SOB are both low until the amplifier decides,
   and the latch is set only by the side that rises, so an early LE cannot load a
   wrong word. Access at ss_cold fell from 2.95 ns to 2.84 ns, and at tt from
   1.89 ns to 1.79 ns. The slice at ss_cold still reads both words with SO and SOB
   never high together. The sense amplifier's 0.49 ns (its StrongARM second stage
   waits for the boost to end) stays over its 0.30 ns budget.

Read access of 3.25 ns at ss_cold with a real dummy-row wire
   Once the dummy row carried a real row's extracted wire (1.66 fF a column), the
   macro bench at ss_cold gave a read access of 3.25 ns. You need 3.0 ns or less
   before the periphery is drawn, because its wire adds 0.1 ns to 0.2 ns. Three
   stages took most of the time before SAE: the kit's NAND3 that forms the clock
   pulse (0.16 ns), the kit's NAND3 of the timed predecode, which pulls PB down
   against four row NOR2s (0.29 ns), and the path from the dummy row's fall to SAE
   (0.40 ns). The fixes are listed below.

   - The clock pulse is a NAND2 of double strength. The enable and the pulse delay
     are merged ahead of it into one NOR3 (GATE).
   - The timed predecode is drawn with the row drivers, with 1.5 um series NMOS and
     WLEN next to the output.
   - The row NOR2 is drawn too, with a small PB input and a wide PA input, so that
     PB sees a third less gate.
   - SAE is a NOR2 of the dummy row's far end and ARMEDN, followed by an inv_4 and
     the inv_8 driver, in place of the receiver's NAND2 and a second NAND2.
   - WE is a NAND2 and an inv_8 from WLEN (see the write flip below).

   The dummy row's decode copy follows every change in the decode. Access at
   ss_cold fell from 3.25 ns to 2.90 ns, and at ff_hot from 1.53 ns to 1.37 ns
   (read_access 2.898 ns and 1.361 ns in the clean-clone CI run started 2026-12-25
   12:40 UTC).

Dummy row ahead of the real rows again
   With the row NOR2 drawn smaller on PB, the first copy of the fan-out in the
   timing block used three plain inverters as the other rows' loads. Their outputs
   swung, so their gates added Miller capacitance that the real rows do not have,
   because an unselected row's NOR2 stays low. The dummy row then arrived 0.115 ns
   after the selected row, and the development rose to 81 mV at ss_cold. The copies
   are now whole row NOR2s with PA tied high, like unselected rows.

Development lost at ff_hot
   With the copies exact, the dummy row arrived only 0.02 ns after the selected row.
   The development at ss_cold stayed as before (smallest of 30 samples 65.2 mV
   against 64.8 mV), but at ff_hot the dummy loop had become faster than the cells,
   and the smallest of 30 samples fell to 45.9 mV. The dummy row's output pull-up is
   now 4 um against a real row's 6 um. At ff_hot the smallest differential is
   48.7 mV against 46.7 mV with the first cut's blocks. At ss_cold the pulse is
   0.07 ns longer than it needs to be, which costs about 0.03 ns of access.

SAE edge too sharp for the amplifier
   An inv_16 SAE driver brought SO 0.14 ns earlier at ss_cold, but in ff_hot sample 3
   the amplifier read a zero as a one with 48.6 mV at SAE. The same sample reads
   correctly with the inv_8. The amplifier's tail turns on low on the SAE edge and
   its latch is enabled through two inverters, so a slower edge gives the first
   stage more time before the latch decides. The driver stays at inv_8.

Write flip measured from an earlier word line
   The faster decode raises the word line 0.34 ns earlier at ss_cold, and the write
   flip is measured from the word line, so flip_ns grew although the cell flips
   earlier than before. WE is now a NAND2 of double strength and an inv_8 from WLEN,
   two stages fewer than the NOR2B and the buffer. An inv_16 on WE was slower,
   because the NAND2 could not drive it. The worst flip of 30 samples was then
   0.90 ns at fs_hot (0.82 ns with the first cut's blocks), against the limit of
   1.0 ns.

Write too slow at ss_hot
   The locked corners held no slow NMOS at 125 C, and the crossings had run ss_hot
   (ss, 1.08 V, 125 C, passives wcs) only on the schematic netlists, where the flip
   took 0.68 ns. With the column extracted, the slice at ss_hot flipped the cell
   1.079 ns after the word line at nominal process and 1.159 ns in its worst of 30
   samples, and the whole macro's word took 1.115 ns, against 1.0 ns. WE reached
   50% only 0.14 ns before the word line, the bit line reached 0.1 V 0.42 ns after
   it through the 1 um stacks of the write driver, and the cell then took 0.66 ns
   more through its 1.5 um access device. Copies of the slice deck at ss_hot, with
   the extracted column's devices and the stand-in loads edited, gave at nominal
   process:

   .. list-table::
      :header-rows: 1

      * - Change
        - Flip (ns)
      * - None
        - 1.079
      * - Stacks 2 um
        - 0.970
      * - Stacks 3 um, whose gates slow WE
        - 0.957
      * - Access device 1.2 um
        - 0.909
      * - Stacks 2 um, access device 1.3 um
        - 0.853
      * - Stacks 2 um, access device 1.2 um
        - 0.798
      * - The same, with WE gated by ACT, which delays PRE_N
        - 0.846
      * - Pull-up 0.7 um or 1.5 um long
        - 1.082, 1.133

   The pull-up is not the lever, because QB rises through it once Q has fallen.
   The write driver's stacks are now 2 um wide and the access devices 1.2 um long,
   drawn in the same cell. In the clean-clone CI run started 2026-12-25 22:25 UTC
   the worst flip of 30 samples is 0.862 ns at ss_hot and 0.670 ns at fs_hot, and
   the whole macro's word flips in 0.840 ns at ss_hot. The stronger cell raises the
   largest differential at SAE from 96.1 mV to 107.6 mV (ss_cold), the smallest
   from 51.9 mV (ff_hot) to 58.7 mV (ss_hot), and the sleep leakage from 17.3 nA
   to 18.0 nA a bit, and lowers the smallest noise margin from 219 mV to 206 mV
   (fs_hot). Read access is 2.871 ns at ss_hot and 2.868 ns at ss_cold.

Read path at ss_cold, second cut
   The macro bench at ss_cold, first read of word 0, measured at the far column
   (column 15), all at 50% of VDD. Both cuts were simulated with the same extracted
   column. Q15 rises in this read, and the last Q bit, which falls, sets the access.

   .. list-table::
      :header-rows: 1

      * - Stage
        - Budget (ns)
        - First cut (ns)
        - Second cut (ns)
      * - CLK to WLEN
        - 0.45
        - 0.32
        - 0.19
      * - WLEN to the far end of the word line
        - 0.55
        - 0.65
        - 0.43
      * - Word-line pulse at the far end
        - 0.25 to 0.35
        - 0.64
        - 0.71
      * - Word line off to SAE
        - in the pulse
        - 0.45
        - 0.36
      * - SAE to SO
        - 0.30
        - 0.73
        - 0.72
      * - SO to Q15
        - 0.45
        - 0.27
        - 0.27
      * - CLK to the last Q bit
        - 2.1
        - 3.27
        - 2.90

   The pulse is the dummy row's own loop, from its far end through WLON and the
   decode back to the word line's fall, and it sets the development at SAE. The
   second cut gains outside that loop: in CLK to WLEN, in the rising edge of the
   decode and in the path from the dummy row's fall to SAE. The latch's falling Q
   is 0.22 ns slower than its rising Q and sets the access in both cuts.

Stand-in loads lighter than the extraction
   Every absent column of the slice, and every column of the dummy row's wire in
   both the slice and the macro, carried 0.5 fF of estimated wire on each line,
   where the extracted column carries 1.66 fF a word line, 6.91 fF on SAE, 1.49 fF
   on WE, 0.98 fF on PRE_N and 0.95 fF on LE. The dummy row therefore had 8 fF of
   wire against a real row's 26.6 fF and ended the pulse early. ``make loads`` now
   sums every capacitor of the extracted column that touches each of these lines
   (``spice/column_loads.py``) into ``spice/column_loads.csv``, which
   ``spice/typeout.py`` reads for the stand-ins, and ``make check-typeout`` fails
   when the table no longer matches the extraction. The dummy row takes the word
   line's figure. With the real row's wire the read access at tt rose from 2.00 ns
   to 2.02 ns and wake at tt from 7.99 ns to 8.02 ns.

Power-down next to an enabled edge
   PD rising from 0.3 ns before to 0.2 ns after an enabled edge could set the sleep
   latch before ACT was seen, so PDC cut the word line and WE short and a write
   could be left half done. The sleep latch's set is now also gated by the clock
   pulse (CLKPN), which holds it off until ACT has risen, and the reset of the
   timing latches wins over FIRED in the far-end receiver, so a pulse cut short by
   PDC cannot leave SAE armed. The power-down-entry bench (``pd_entry``) raises PD
   1.0 ns after, 0.3 ns before and 0.2 ns after a write edge and a read edge, and
   after an idle edge with CLK stopped high. In the whole schematic run every case
   passed at every corner: the word written was whole or, with PD 0.3 ns ahead,
   not written at all, and the word read was held on Q. The 208 cells that no case
   writes kept their data.

Power-down window swept
   ``make pd-window`` raises PD at offsets from 0.3 ns before to 0.2 ns after a
   write edge and a read edge, in steps of 0.05 ns, on the whole macro at ss_cold
   and ff_hot (``benches/pd_window.sp``, 22 runs outside signoff). In the run of
   2026-12-25 on the design of this cut, every write was whole (all 16 cells old
   or all new) and every read left Q whole, at both corners. With PD 0.15 ns or
   more ahead of the edge at ss_cold, and 0.10 ns or more at ff_hot, the access did
   not start. From 0.10 ns (ss_cold) and 0.05 ns (ff_hot) ahead of the edge onwards
   it ran whole.

No power-up state
   The benches preset the control latches, which hid that with ACTI set and PDCI
   clear at power-up nothing clears the access latch. The start sequence of the
   interface (PD high, one CLK edge with CEN high, then PD low and the first access
   tWAKE later) now clears it, because the idle edge's clock pulse (IDLEP) also
   resets ACT. The ``powerup`` bench starts from that worst state, set by .ic (ACTI
   set, PDCI and the sleep latch clear, WLEN and FIRED low), and applies the
   sequence. In the whole schematic run, at every corner the macro went to sleep, then read
   word 9 and wrote and read back word 6 correctly.

Sense amplifier
---------------

The first stage is the current-mirror-load NMOS pair of the plan. The PMOS
differential second stage of the plan was replaced in the second cut by a StrongARM
latch that compares the first stage's output (OUT) with its diode node (DIODE), is
enabled by SAE delayed through two inverters, and draws no current once it has
decided. A single PMOS drives each of SO and SOB, and a cross-coupled NMOS pair
between them stops both from rising together.

The DC bench of the amplifier alone (``make sa-dc``) gives the following, with SAE
high and both inputs at the precharge level. vds_margin takes Vdsat as the overdrive
Vgs - Vth at the real bias, and vds_margin_vdss uses the PSP model's own vdss.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_margin (V)
     - vds_margin_vdss (V)
     - Gain
     - Mirror abs(Vgs) (V)
     - Tail (uA)
   * - tt
     - 0.100
     - -0.035
     - 4.6
     - 0.424
     - 10.1
   * - ss_cold
     - 0.049
     - -0.036
     - 4.4
     - 0.528
     - 7.7
   * - ff_hot
     - 0.170
     - -0.031
     - 4.2
     - 0.276
     - 10.5
   * - sf_cold
     - 0.123
     - 0.027
     - 7.0
     - 0.433
     - 8.7
   * - fs_hot
     - 0.097
     - -0.107
     - 1.8
     - 0.356
     - 6.5

The margin is positive at every corner by the overdrive rule but negative at four
corners by PSP's vdss, so the pair sits at the edge of saturation. The latch reads
the first stage about 0.1 ns after SAE rises, long before the first stage settles,
so the low DC gain at fs_hot does not decide the read.

Input pair in triode
   A strong-inversion mirror (50 uA to 100 uA of tail) put the pair in triode, with a
   first-stage gain of 0.2 to 1. The tail is now about 10 uA (0.15 um by 2 um) and
   the mirror is 5 um wide at about zero overdrive.

Slow resolution with the small tail
   With the small tail alone the first cut took over 1 ns. It added a boost branch of
   0.6 mA to 0.9 mA and kept two PMOS stages on while SAE was high, which cost 140 fJ
   to 350 fJ a read. The 16 boosts also pulled VDDP down by 26% through the header,
   so the amplifier now runs on VDD. The second cut keeps a 1.2 um boost for one
   inverter delay and uses the latch as second stage, for 39 fJ to 81 fJ a read.

Latch fired on an unresolved first stage
   A latch enabled at once after SAE fired while OUT and DIODE differed by 1 mV,
   because the pair conducts only once the tail node has fallen. The boost now ends
   before the latch is enabled. A stronger boost (1.5 um to 2 um) drove DIODE and OUT
   so low that the pair left saturation, and reads at ss_cold took up to 0.8 ns.

Latch offset
   With 1 um latch inputs, 4 of 30 mismatch samples read wrongly at ss_cold. The
   latch inputs are 3 um.

Outputs high after SAE fell
   Without resets on the latch's foot nodes, SO stayed high up to 0.9 ns after SAE
   fell. Both foot resets are kept.

Offset and boost
   The ``sa_offset`` bench finds each mismatch sample's input-referred offset by
   bisection on the bit-line split, ten halvings from plus and minus 50 mV, with
   each bit line a floating 55 fF so that kickback acts as in the column. The whole
   schematic run gave the following, beside the slice's smallest differential at
   SAE over the same 30 samples:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Worst offset (mV)
        - Smallest differential (mV)
        - Margin (mV)
        - Boost (ps)
      * - tt
        - 24.9
        - 74.5
        - 49.6
        - 70 to 87
      * - ss_cold
        - 19.5
        - 87.4
        - 67.9
        - 100 to 130
      * - ff_hot
        - 32.2
        - 61.6
        - 29.4
        - 59 to 70
      * - sf_cold
        - 25.7
        - 79.9
        - 54.2
        - 78 to 102
      * - fs_hot
        - 31.3
        - 64.9
        - 33.6
        - 66 to 85

   The smallest differentials in this table are from the schematic column. The
   margin is at least 29 mV at every corner there, above the plan's 20 mV aim.
   With the column extracted and the latch enable slowed, the clean-clone CI run
   started 2026-12-24 23:17 UTC gave a smallest differential of 43.7 mV and a
   worst offset of 33.5 mV, both at ff_hot, which left 10.1 mV (the goal
   sense_margin_mv, bounded at the plan's limit of 0, prints it). With the latch
   balanced and XMC1N 0.2 um long (see the layout notes), the clean-clone CI run
   started 2026-12-25 03:56 UTC gave 47.8 mV and 25.3 mV, both at ff_hot, which
   leaves 22.5 mV, above the plan's 20 mV aim. The offset bench runs the
   amplifier's schematic. That bench has since been replaced by one on the drawn
   amplifier's extraction (below), whose offsets are larger. The offset misses the plan's 25 mV target by 0.3 mV at
   ff_hot, so the row sense_offset stays a stretch row. The boost is longest
   at ss_cold, 130 ps in the slowest sample, which the device note now gives. It
   was left at that length, since a shorter boost slows the fast corners'
   decision.

Nominal SAE to SO or SOB is 0.25 ns at tt and 0.43 ns at ss_cold, and 0.49 ns in the
slowest of 30 mismatch samples at ss_cold (block bench, 40 mV split).

The sense amplifier is a drawn leaf of its own. The column script writes its GDS
(``build/layout/sram_sense_amp.gds``) in the same Magic run as the column, with every
port labelled on metal, and ``signoff/sram_sense_amp.toml`` holds it alone to the
kit's DRC deck, to LVS against ``build/sram_sense_amp.spice`` and to the row
sense_reads (a 1 and a 0 read from a 40 mV split on its extraction, at tt, ss_cold
and ff_hot). The macro configuration lists the amplifier with its layout, so
``sa_offset`` simulates its extraction. The slice and the macro still simulate the
column's own extraction, in which the amplifier is flattened.

Offset bench
   ``sa_offset`` bisects on a signed bit-line split under the conditions of a read:

   .. list-table::
      :header-rows: 1

      * - Item
        - In the bench
      * - Common mode
        - One line at VDD, the other lowered by the split
      * - Sign
        - Above 0 BLB is lowered (a read of a 1), below 0 BL is lowered (a read of
          a 0). A positive offset works against reading a 1.
      * - Bit lines
        - Each floats through 1 Mohm with 26 fF (the column's 21.6 fF of bit-line
          wire outside the amplifier, and the junctions and gates of the cells,
          precharge and write driver), the column's 1.65 um by 1.5 um gate load and
          0.8 fF between the lines, so kickback acts as in a read
      * - SAE
        - From sg13g2_nand2_2 and sg13g2_inv_8 as in the timing block, with 205 fF
          for the other 15 amplifiers and the line (about 220 fF in all)
      * - Outputs
        - The output latch, with LE low
      * - Search
        - From plus and minus 80 mV, eight halvings to 0.6 mV. A sample that
          decides the same way at both ends prints 80 mV with its sign.

   It prints ``offset_signed_mv`` and ``offset_mv``, its magnitude, which the row
   sense_offset takes. One sample takes 3.2 s of CPU at ss_cold.

Static bisection against the slice
   The review measured 15.9 mV at ff_hot on the drawn amplifier and 38.9 mV with the
   lines as in a read, yet the slice read every sample with 44.4 mV. Neither figure
   could be reproduced from the amplifier's netlist. The previous bench, run on the
   amplifier's own extraction of the previous layout and on the amplifier cut out of
   the column's extraction, gave the following (mV, no mismatch):

   .. list-table::
      :header-rows: 1

      * - Bench and netlist
        - tt
        - ss_cold
        - ff_hot
      * - Previous bench, schematic
        - 0.73
        - 0.44
        - 2.39
      * - Previous bench, amplifier's extraction
        - 3.17
        - 1.71
        - 5.13
      * - Same, one line held at VDD
        -
        -
        - 5.08
      * - Same, also with the column's line load and the macro's SAE load
        -
        -
        - 5.55
      * - Previous bench, amplifier cut out of the column's extraction
        -
        -
        - 4.77
      * - Same, one line at VDD, the column's line load and the macro's SAE load
        -
        -
        - 5.86

   tt and ss_cold agree with the review. At ff_hot the amplifier, alone or as part of
   the column, needs about 5 mV, and neither the common mode nor the loads move it by
   more than 1 mV. With mismatch, the new bench on the previous layout gave a worst
   sample of 30.3 mV at ff_hot against the slice's smallest differential of 47.8 mV,
   so the bisection on the amplifier's own extraction no longer contradicts the
   slice. The mismatch draws of the two benches fall on different devices, so a
   sample of one cannot be compared with the same sample of the other.

The redraw
   OUT and DIODE are mirror images in diffusion. The input pair is drawn
   AABBBBAAAABB with TAIL on every second row and at both ends, so each of DIODE and
   OUT has three shared rows, and the row order turned end for end exchanges them
   with BL and BLB. The mirror is drawn XMP2 XMP2 XMP1 XMP1 with VDD at both ends,
   so each node has one shared column, and the DIODE track runs on as far as the OUT
   track. The wiring on OUT and DIODE is now 9.77 fF and 9.96 fF, against 10.25 fF
   and 11.58 fF, and their drain diffusion is 2.19 um2 each, against 2.19 um2 and
   3.24 um2. DECA and DECB have the same drain junctions (XPCB's drain is padded to
   the 0.31 um2 of XPCA's longer one). Their wiring still differs, 3.50 fF against
   3.16 fF, because DECA reaches XPCB down the left edge on Metal1 and DECB crosses
   to XNCA on poly.

Offset exposed by the balanced first stage
   With only the first stage redrawn, the systematic offset went to -7.0 mV at
   ff_hot, -12.3 mV at tt, -19.5 mV at ss_cold and beyond -80 mV at sf_cold, and the
   column's own bench read a 0 as 1 at ss_cold. The diffusion strip on DECB and the
   wider XPCB drain had been added to even out the latch, but they had also offset
   the heavier DIODE of the first stage. With the first stage balanced they tipped
   the latch toward SO. Without the strip the systematic offset was -0.5 mV to
   -18.0 mV, without both 2.7 mV to 8.6 mV. The strip is gone and XPCB's pad gives
   it the same drain as XPCA.

Diffusion dummies on TAIL
   Diffusion dummies at both ends of the pair (TAIL on both sides, gates on VSS,
   with a 2 um dummy in the schematic for LVS) passed DRC and LVS, but the 30
   samples at sf_cold spread over more than plus and minus 80 mV. Magic gave one
   dummy the whole TAIL diffusion a second time (3.10 um2 and 28.5 um of edge), on
   top of each finger's own share, so TAIL fell late and the latch fired before the
   first stage had moved. On a copy of one sample's netlist with the dummy's
   junctions removed, OUT led DIODE by 13.3 mV instead of 6.9 mV when LATCH
   rose. The dummies are poly only, as before, now tied to VSS along both edges.

Worst sample set by the latch
   With the first stage redrawn and the latch's junctions matched, the mean offset
   was within 2 mV at every corner, but the worst of 30 samples was 35.5 mV at
   ff_hot and 78.3 mV at sf_cold, both in sample 16. A shift of one sigma on one
   device's gate gave the following change of offset (mV):

   .. list-table::
      :header-rows: 1

      * - Device
        - ff_hot
        - sf_cold
      * - XMIN1 (all six fingers)
        - 5.0
        - 4.4
      * - XLA
        - 3.8
        - 5.6
      * - XNCA (1 um)
        - 4.4
        - 6.3
      * - XPCA
        - -0.6
        - 0
      * - XMP2
        - 0.6
        - 0

   The latch's four input devices gave more of the variance than the pair. XNCA and
   XNCB are now 2 um by 0.16 um, which fits in the latch's existing diffusion
   height, and the deviation fell from 10.8 mV to 9.3 mV at ff_hot and from 19.6 mV
   to 12.2 mV at sf_cold. The wider devices slowed the slowest ss_cold sample by
   8 ps, to 0.807 ns. XMC1N at 0.16 um made it 0.840 ns, and at 0.24 um it is
   0.798 ns, so XMC1N is 0.24 um and its SAEB contact moved 0.04 um to the right.

The pair's area
   The pair's area was not raised. The column script places its Via3 and the SAE
   label at fixed heights in the amplifier's own frame (VSS at 0.60, 5.865 and
   17.20 um, VDD at 3.145 and 37.27 um, SAE at 28.11 um), and the pair lies between
   the VSS rail at 17.20 um and SAE, so a longer pair needs those heights to follow
   the amplifier's script.

Offsets before and after the redraw
   Each figure is from ``signoff sim signoff/sram16x16.toml sa_offset --corner C``,
   with ``--samples 0`` for the systematic offset and ``--samples 30`` for the
   mean, the deviation and the worst sample. The previous layout ran through a
   copy of the configuration that named its GDS, so the draws fell on the same
   devices. All figures in mV:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Systematic, before
        - Systematic, after
        - Mean and deviation, before
        - Mean and deviation, after
        - Worst, before
        - Worst, after
      * - tt
        - 3.4
        - 0.3
        - 3.4, 10.6
        - -0.2, 9.1
        - 31.6
        - 29.7
      * - ss_cold
        - 1.6
        - -0.9
        - 2.3, 10.3
        - -1.2, 9.0
        - 31.6
        - 29.1
      * - ff_hot
        - 5.3
        - 1.6
        - 4.9, 9.9
        - 0.7, 9.3
        - 30.3
        - 30.9
      * - sf_cold
        - 0.3
        - -0.3
        - 1.1, 17.8
        - -0.6, 12.2
        - 61.6
        - 44.7
      * - fs_hot
        - 2.8
        - 0.9
        - 2.9, 12.0
        - 0.4, 9.5
        - 35.9
        - 32.2

   Sample 16 is the worst at every corner, before and after. It draws about
   2 sigma on XLA, XNCB, one XMP2 finger and two fingers of the pair, all against
   a read of a 1. Without it the worst sample is 15 mV at ff_hot and 22 mV at
   sf_cold.

SAE to SO on the drawn amplifier
   SAE to SO in ``sa_tran`` (40 mV split, SAE from the SAE driver loaded as the line)
   is 0.431 ns at tt, 0.738 ns at ss_cold and 0.312 ns at ff_hot, against 0.422 ns,
   0.720 ns and 0.302 ns before. In the slowest of 30 mismatch samples at ss_cold it
   is 0.798 ns, against 0.800 ns before. These figures include the edge of the loaded
   SAE line, so they are longer than the 0.49 ns measured with an ideal 50 ps edge.

Margin on the drawn amplifier
   The clean-clone CI run started 2026-12-25 22:25 UTC (commit 6dd0dc2) gave the
   following, each over 30 mismatch samples: the smallest differential at SAE is
   the slice's bl_diff_min_mv, the offsets are ``sa_offset``'s signed figures, and
   the margin is the smallest differential less the worst offset at the same
   corner. The last column is the smallest differential less the mean offset's
   magnitude, in the offset's deviations. All figures in mV:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Smallest differential
        - Offset mean, deviation
        - Worst offset
        - Margin
        - Margin in deviations
      * - tt
        - 76.5
        - -0.2, 9.1
        - 29.7
        - 46.8
        - 8.4
      * - ss_cold
        - 86.3
        - -1.2, 9.0
        - 29.1
        - 57.2
        - 9.5
      * - ff_hot
        - 61.5
        - 0.6, 9.3
        - 30.9
        - 30.6
        - 6.5
      * - sf_cold
        - 78.3
        - -0.6, 12.2
        - 44.7
        - 33.6
        - 6.4
      * - fs_hot
        - 66.5
        - 0.4, 9.5
        - 32.2
        - 34.3
        - 7.0
      * - ss_hot
        - 58.7
        - -0.6, 8.9
        - 28.4
        - 30.3
        - 6.5

   The margin is above the plan's 20 mV aim at every corner, thinnest at ss_hot
   (30.3 mV). The goal sense_margin_mv takes the worst figure of each row over all
   corners, the smallest differential of any corner (58.7 mV, ss_hot) less the
   worst offset of any corner (44.7 mV, sf_cold), and prints 14.0 mV, above its
   bound of 0 but not the margin of any one corner. The worst offset is above the
   25 mV target of the stretch row sense_offset at every corner, through sample 16,
   so that row stays a printed stretch figure.

Power
-----

The first macro run at tt drew 524 uW against the limit of 400 uW. Three changes
have been made so far:

1. Every cell, including the dummy row, is now preset in the benches. Balanced cells
   left by the operating point drew crowbar current (63 uA idle in the slice).
2. The periphery was trimmed: the data latches close only at write edges, the write
   tap is gated to writes, the PRE_N driver and clock buffer were halved, and the
   dummy cells hold their state with BL at VSS and BLB at VDDP, so the dummy row
   draws no read current. The slice fell from 248 uW to 190 uW.
3. The second cut of the sense amplifier described above.

Power at random data
   The power row's pattern changed D only at writes, 0.12 rising edges a bit a
   cycle, half of random data. ``macro_tt`` now puts a word on D in each read that
   toggles half of the bits on its way to the next write, 0.254 rising edges a bit
   a cycle. The data latches were open through every read, so each toggle also
   drove DL and its 48 fF strap in every column. They now open only while CLK is
   low before a write, and the DL strap ends at the write driver.
   In the clean-clone CI run started 2026-12-25 22:25 UTC the power row gave 372.7 uW at tt with
   this pattern, against the limit of 400 uW.

Sleep leakage
-------------

The stretch row sleep_leakage gives 18.0 nA a bit at ff_hot (1.32 V, 125 C)
against 5 nA in the clean-clone CI run started 2026-12-25 22:25 UTC, and gave
17.3 nA before the access devices were shortened to 1.2 um. Before that change a
copy of the leakage bench with a 0 V source in each column's cell supply and one
in the header's source split it as follows:

.. list-table::
   :header-rows: 1

   * - Part
     - nA a bit
   * - 256 cells
     - 9.06
   * - Header (40 um PMOS, off)
     - 2.08
   * - The rest on VDD (sense amplifiers, output latches, header logic, PDC)
     - 6.28
   * - Total
     - 17.42

The cells alone are above the 5 nA target, through their minimum-length
pull-downs. Meeting the row would take longer pull-downs or a source bias on the
array, both with a cost in read current and noise margin, so the row stays a
printed stretch figure. The 6.3 nA of the periphery on VDD was not split further.
It holds the 16 sense amplifiers, the output latches, the header's logic and the
PDC driver, and splitting it is the next step.

Layout
------

Bit cell taller than planned
   The first cell of 2.62 um failed DRC alone (pSD.j) and had no tie. Each cell now
   carries a substrate tie butted to each pull-down source and an NWell tie butted to
   each pull-up source, and the word line runs on Metal3, which frees Metal2 for one
   VDD and two VSS tracks through the whole array. The cell is 2.76 um tall and the
   bit line 44 um long.

Precharge pSD at the column edge
   The precharge passed its own DRC, but its pSD came to 0.01 um from each side, so
   two columns 3.0 um apart stood 0.02 um apart against pSD.b (0.31 um). The PMOS
   row now sits 0.47 um inside each edge.

nBuLay under the latch and amplifier wells
   Magic's ntap and ptap types wrote Substrate and nBuLay layers into the GDS, with
   an nBuLay under the whole well, which broke NBL.e and added a parasitic pnp in
   LVS. The ties are drawn as plain nsd and psd.

Read decided by the enable's kick
   In the first extracted column every read gave the stored value's complement.
   SAE's Metal3 line ran over the first stage's OUT track and coupled 1.67 fF to
   it, against 0.34 fF to DIODE, and SAEB coupled 0.66 fF to DIODE. When SAE rose,
   OUT was kicked up and DIODE down, 63 mV apart 0.1 ns later at tt, and the latch
   decided on that instead of the bit lines. SAE and SAEB now run on Metal1 at the
   block's edges, with a matching SAE stub on the other lane, so each of OUT and
   DIODE sees 1.17 fF to 1.18 fF of SAE and under 0.07 fF of SAEB. That alone still
   read a 0 as 1 at tt and ss_cold. DECA ran on the middle Metal2 track between the
   two latch foot tracks (0.38 fF and 0.34 fF to them, against 0.01 fF and 0.14 fF
   for DECB), so the falling feet pulled DECA down and the latch favoured OUT. DECA
   now leaves along the left edge on Metal1 and joins the middle track below the
   feet. Both reads are then correct at tt, ss_cold and ff_hot.

Reads lost under mismatch with the column extracted
   The first whole run with every column extracted (2026-12-24) met every row but
   read_mismatch, which lost reads in 45 of 150 samples (tt 2, ss_cold 16,
   ff_hot 5, sf_cold 16, fs_hot 6). The extracted bit line carries 25 fF of wiring
   against the 8.4 fF estimate, so the smallest differential at SAE fell to 43.7 mV
   (ff_hot), and the first stage's OUT and DIODE carry 10.4 fF and 11.8 fF of
   wiring, so the amplifier decides later (SAE to SO 0.79 ns in the slowest
   ss_cold sample). Two faults showed:

   1. In most lost reads the amplifier decided right, but Q had not crossed when LE
      fell, because LE closed one delay cell after it opened. Widening LE by
      turning its last delay cell (XT22) into a dlygate4sd3 and its first (XT11)
      likewise brought ss_cold from 14 to 26 of 30 samples.
   2. In the other four samples the amplifier decided the same way for both reads:
      the latch fired while OUT and DIODE were still close, and its own mismatch
      decided. A copy of those samples' netlists with XMC2P, the LATCH pull-up,
      cut from 0.9 um to 0.3 um decided both reads right in three of them, but Q
      again missed the window. With XMC2P at 0.3 um and one more delay cell in the
      LE chain (XT23), all five of the worst ss_cold samples read both words.

   The design carries the last of these: XMC2P is 0.3 um, drawn so, and LE runs
   from SAE through four dlygate4sd3 cells. SAE to Q on the column alone rose from
   1.10 ns to 1.21 ns at ss_cold, and read access at ss_cold was 3.21 ns. In the
   clean-clone CI run of that design, both words read in 26 (tt), 28
   (ss_cold), 25 (ff_hot), 25 (sf_cold) and 24 (fs_hot) of 30 samples, and one
   sf_cold sample raised SO and SOB together. Every lost sample gave the same
   output for a 0 and a 1.

   A fourth attempt traced the fs_hot losses to the latch rather than the first
   stage. Rerun with extra probes, the lost samples had OUT ahead of DIODE by
   17 mV to 45 mV, with the right sign, when LATCH rose, and still lost the read
   of a 1 with SOB. The latch's own layout leaned that way: DECA carried 2.93 fF
   of wiring against 2.57 fF on DECB and 0.61 um2 of drain against 0.46 um2,
   because XPCA's drain is 0.5 um longer, so the lighter DECB fell first. On
   copies of the lost samples' netlists, 0.5 fF or 1.0 fF more on DECB fixed five
   of six, and the sixth needed XNCA and XNCB at 1 um by 0.16 um instead of
   0.5 um by 0.13 um. A layout that widened XPCB's drain and ran an n-diffusion
   strip up DECB's edge (DECA 3.16 fF and 0.78 um2, DECB 2.86 fF and 1.18 um2
   after extraction), with XNCA and XNCB at 1 um by 0.16 um, passed the column's
   sign-off. A clean-clone CI run with it (2026-12-25) read both words in 29 (tt),
   28 (ss_cold), 30 (ff_hot), 28 (sf_cold) and 30 (fs_hot) of 30 samples, with SO
   and SOB never high together, and read access at ss_cold was 3.166 ns. In the
   same run the macro_tt bench stopped at 183.6 ns with "timestep too small" on
   node vdd, so function_tt and power had no figure and the run failed. The
   change was therefore taken out again, and the design carries the third
   attempt. In the samples still lost with the change (9 and 27 at sf_cold and
   ss_cold in the 30-sample slice runs of that layout) the first stage had barely moved when the latch
   fired. On netlist copies, XMC1N at 0.2 um long instead of 0.13 um lengthened
   the boost and delayed LATCH by 28 ps to 37 ps, and those samples read both
   words.

   The fifth attempt puts the latch balance back and draws XMC1N 0.2 um long,
   with its SAEB drain and contact moved 0.07 um to the right to keep the
   contact-to-gate spacing. The macro_tt stop came back first, at the same
   183.569 ns, in ``signoff sim signoff/sram16x16.toml macro_tt --corner tt``
   with the balance alone. Two copies of that run's deck then ran through to the
   end with every bit right, one with ``.option method=gear`` (365.3 uW) and one
   with XMC1N at 0.2 um in the extracted netlist (366.2 uW). The stop is therefore
   put down to the trapezoidal step on that one netlist rather than to the
   circuit, and the solver settings stay as they are. With the drawn 0.2 um
   XMC1N the column passed DRC and LVS in its own sign-off, and
   ``signoff sim signoff/sram16x16.toml slice --corner C`` read both words in all
   30 samples at each of the five corners, with SO and SOB never high together.
   The smallest differentials at SAE were 58.1 mV (tt), 66.3 mV (ss_cold),
   47.8 mV (ff_hot), 61.3 mV (sf_cold) and 49.7 mV (fs_hot). ``sa_offset`` gave
   a worst offset of 15.3 mV at ss_cold and 25.3 mV at ff_hot, with the boost
   lasting 106 ps to 130 ps at ss_cold and 65 ps to 74 ps at ff_hot. The
   clean-clone CI run started 2026-12-25 03:56 UTC gave the same slice figures,
   both words in every sample at every corner, with read access 3.19 ns at
   ss_cold, 256 bits at tt in macro_tt, and no run that stopped. read_mismatch and
   sense_outputs_exclusive are met and have left ``signoff/pending``.

DL strap
   DL enters the column at the foot and its Metal4 strap now ends at the write
   driver's DL rail, with the DL label on it. The extracted DL capacitance fell from
   47.95 fF to 23.13 fF, most of it to the VSS and VDD straps beside it over the
   amplifier and the output latch.

Column bench
   ``benches/column.sp`` drives precharge, SAE and LE through sg13g2_buf_8 from its
   sources, and VDD and VDDP through 1 ohm. On the extracted column it reads both
   words at tt, ss_cold and ff_hot, with SAE to Q of 0.644 ns, 1.089 ns and
   0.479 ns.

Column alone
   The column's own bench (``benches/column.sp``) reads a 0 and a 1 with a fixed
   0.3 ns word-line pulse through 1 kohm and SAE and LE from ideal edges. On the
   extracted column (``signoff run signoff/sram_column.toml``) it gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Reads
        - Differential at SAE (mV)
        - SAE to Q (ns)
      * - tt
        - 2
        - 50.1
        - 0.64
      * - ss_cold
        - 2
        - 36.2
        - 1.21
      * - ff_hot
        - 2
        - 53.6
        - 0.46

   The same bench on the column's schematic gave 68.4 mV and 0.49 ns at tt and
   50.2 mV and 0.82 ns at ss_cold. A row holding the fixed-pulse differential to
   40 mV was tried and dropped before it landed, because the macro's self-timed
   pulse at ss_cold is 0.61 ns, twice the bench's, so the figure says nothing of the
   macro's margin. The macro's own rows judge the differential with the extracted
   column. The column's own row counts the two reads.

Crossings of the ranges
-----------------------

``make crossings`` runs the cell bench (snm) and the one-column slice at corners
that the specification's ranges allow but the locked corners do not cover, at
nominal process, outside CI, with the column extracted. The run of 2026-12-25
22:22 UTC at commit 6dd0dc2 gave the figures below. Every read was correct and SO
and SOB were never high together at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - SNM (mV)
     - Flip (ns)
     - Smallest differential at SAE (mV)
     - Bit line at the next word line, less VDDP (mV)
   * - ss_cold_high
     - ss, 1.32 V, -40 C, wcs
     - 390
     - 0.44
     - 92
     - -48
   * - sf_hot
     - sf, 1.08 V, 125 C, typ
     - 281
     - 0.76
     - 55
     - -37
   * - ff_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 230
     - 0.61
     - 62
     - -38
   * - ff_cold
     - ff, 1.32 V, -40 C, bcs
     - 330
     - 0.32
     - 97
     - -50
   * - ff_passives_wcs
     - ff, 1.32 V, 125 C, wcs
     - 270
     - 0.52
     - 66
     - -51
   * - ss_passives_bcs
     - ss, 1.08 V, -40 C, bcs
     - 298
     - 0.61
     - 93
     - -35

sf_hot gives the slowest write of the crossings, 0.76 ns without mismatch. No
mismatch run was made at the crossings. ss_hot (ss, 1.08 V, 125 C, wcs), where the
write is slowest of all, is a locked corner, so every row runs there in CI.

Simulator settings
------------------

The operating point of a sleeping macro at -40 C did not converge (gmin and source
stepping failed), because the periphery nets float between devices that are off.
Every run now uses ``rshunt=1e12``, a 1 Tohm resistor from each node to ground. It
adds about 1 pA a node, far below the leakage that the benches measure.

Planted fault judged as no catch
   With the bitcell fault planted, every mismatch sample gave an SNM of exactly
   0 mV, and the sign-off took the unchanging figure as a sign that mismatch did not
   act, so the fault counted as no catch. The SNM bench now also prints the largest
   gap between the rotated curves (``gap_peak_mv``), which moves with mismatch in a
   cell with one stable state too.

Runs that did not finish
   In the whole run of the first cut, with ngspice's default sparse solver, the
   macro bench at tt and sf_cold, the wake bench at ff_hot and three slice samples
   passed their time limits, and at sf_cold the operating point stayed in gmin
   stepping. Every transient bench now runs with KLU (``klu`` in the
   configuration's spice options) and one thread, and every run of the whole
   schematic run finished. The two solvers were compared on the present netlists:

   .. list-table::
      :header-rows: 1

      * - Run
        - Sparse
        - KLU
      * - slice, tt, nominal (every printed figure)
        - same to the five digits printed, 67 s
        - same, 56 s
      * - macro, ss_cold (bits, access, VDDP droop, power)
        - 64, 2.8424 ns, 3.6224%, 243.09 uW, 534 s
        - 64, 2.8424 ns, 3.6224%, 243.09 uW, time not taken

   Times are wall times of ``signoff sim`` on a loaded machine. The KLU macro run
   is the stage-split run of the next section, on the same netlists, whose time was
   not taken. At the same load the whole macro bench with KLU took about 5 minutes
   at every corner in the whole schematic run. The sense
   amplifier's noise, if a .noise deck is added, keeps the sparse solver in its own
   deck, because KLU breaks .noise.

Slice run time
   A slice run took 47 s at ss_cold on a loaded machine (one sample, the
   ``rusage`` figures of ngspice). Most of it was spent evaluating devices that
   never switch in a read: 450 access-gate loads of the absent columns, the data
   latches of the 15 absent columns in the control block, and the capture
   flip-flop's internal devices. The absent columns' gates are now one kit device
   with m=15 a line at the middle of the line's run, the data latches sit at the
   column feet outside the control block, and the Q load is the flip-flop's input
   pair. The same sample then took 25.7 s, with the same figures to every printed
   digit for the first two changes. Because the load devices draw their own
   mismatch, every sample's draw changed with them.

Operating point held by every preset node
   The whole macro's operating point took 72 s at tt, five times the cost of a
   transient iteration for each of its iterations. ngspice forces every .ic node
   again in each iteration of the operating point, at a cost that grows with the
   matrix, and the benches set both nodes of every cell and latch (581 nodes).
   Only one node of each cell and latch is now set, and the direct Newton attempt,
   which never converges from the all-zero start, is skipped (``noopiter``). The
   operating point then took 32 s, with every node within 0.15 uV of the old
   solution, and the wake bench at tt, which finds three operating points, fell
   from 7.2 minutes to 3.9 minutes.

Time step of the long benches
   The transient benches give ngspice a print step of 50 ps, which is also its
   largest internal step. A step of 250 ps cut the macro bench at tt from 299 s to
   249 s but moved access from 1.794 ns to 1.851 ns and power from 317.8 uW to
   320.7 uW, so 50 ps is kept.

Whole run time
   The specification aims at 30 minutes for the whole of CI. In the clean-clone
   run of 2026-12-24 the sign-off's runs took 473 core-minutes: the slice's 150
   mismatch runs 203, the self-test's co-simulation on the whole macro 75, the
   wake, power-down-entry, macro, model and power-up benches 42, 39, 32, 22 and
   22, and macro_tt 23. On 8 cores that is 59 minutes even if every core were
   busy throughout, before the faults' 16 minutes. Three changes have been tried:

   1. KLU in place of the sparse solver (above), which let every run finish and
      is kept.
   2. A longer largest step, 250 ps on the macro bench (above) and 200 ps on the
      slice (sample 9 at sf_cold, 47 s to 35 s). Both moved the figures,
      the slice's SAE by 100 ps and its differential by 3 mV, so 50 ps is kept.
   3. Load devices only on the word line that the slice accesses, leaving the
      other 15 rows without their 15 columns of access gates (47 s to 35 s). The
      loads draw their own mismatch, so every sample's draw changed with them,
      and the slice would no longer carry what R3.3 asks for. It was not taken.

   In the clean-clone CI run started 2026-12-25 03:56 UTC, with nothing else on
   the machine, the same runs took 285 core-minutes (the slice 109, the
   co-simulation 47), the benches 37 minutes of wall time, the faults 12.5 and the
   whole of ``.ci/run`` 50. The row ci_run_time therefore stayed in
   ``signoff/pending`` with that time.

   Four further changes brought it within the aim: the slice's absent columns as
   kit devices with m=15 and the data latches at the column feet (slice run time,
   above), one preset node a cell with ``noopiter`` (above), the self-test's
   co-simulation with its reset edges 2 ns apart (self-test, below), and the
   timing-chain fault caught by an own row of the slice at nominal process instead
   of the macro's read access, so that the faults rerun five slice runs. In
   the clean-clone CI run started 2026-12-25 12:40 UTC (commit 780a1b0, 8 cores, nothing else on the
   machine) the benches took 166 core-minutes (the slice 52, the co-simulation 31,
   the power-down-entry and wake benches 17 each, the macro 16, macro_tt 11) in
   21.9 minutes of wall time, the faults 54 s, and the whole of ``.ci/run``
   23.0 minutes. macro_tt is the longest single run at 11.0 minutes, over the
   plan's 8 minutes a run. The row ci_run_time was then taken out of
   ``signoff/pending``.

   With ss_hot locked as a sixth corner, every bench runs once more. In the
   clean-clone CI run started 2026-12-25 22:25 UTC (commit 6dd0dc2) the benches
   took 224 core-minutes (the slice 72, the co-simulation 41, the macro 24, the
   power-down-entry bench 22, the wake bench 20) in 29.0 minutes of wall time, the
   faults 65 s, and the whole of ``.ci/run`` 30.6 minutes. Starting the 180 short
   offset runs after the power-down-entry and power-up benches, so that they fill
   the cores at the end, gave 31.9 minutes with the same figures (run of 23:01 UTC
   at b31bf35), and the earlier order, restored, gave 31.9 minutes again (run of
   23:38 UTC at 8c110cc), and 35.7 minutes in the run of 2026-12-26 00:11 UTC at
   ee2a2aa. The benches took 224, 241, 235 and 259 core-minutes in the four runs,
   so the run time follows the machine's speed more than the order.
   The earlier order is kept, and ci_run_time stands in ``signoff/pending`` again.

Timed model
-----------

The model (``rtl/sram16x16_model.sv``, see the model page) times a read as five
stages whose delays the ``model`` bench takes from block simulations at each
corner. The bench's runs of 2026-12-24 (``signoff sim signoff/sram16x16.toml
model --corner CORNER``, one corner at a time) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to WLEN (ns)
     - WLEN to far word line
     - Word-line pulse to SAE
     - SAE to SO
     - SO to Q
     - Model (ns)
     - Whole macro (ns)
     - Error (%)
   * - tt
     - 0.207
     - 0.386
     - 0.645
     - 0.422
     - 0.277
     - 1.938
     - 1.981
     - 2.2
   * - ss_cold
     - 0.323
     - 0.615
     - 1.003
     - 0.738
     - 0.455
     - 3.134
     - 3.228
     - 2.9
   * - ff_hot
     - 0.161
     - 0.297
     - 0.486
     - 0.298
     - 0.208
     - 1.450
     - 1.499
     - 3.3
   * - sf_cold
     - 0.273
     - 0.517
     - 0.791
     - 0.645
     - 0.328
     - 2.554
     - 2.629
     - 2.8
   * - fs_hot
     - 0.260
     - 0.492
     - 0.814
     - 0.544
     - 0.360
     - 2.470
     - 2.548
     - 3.1

The table above is from the first model bench. Its model was fast at every
corner, which the next entries trace and mend.

Model faster than the transistors
   In the clean-clone CI run the model's access was 2.4% to 3.2% shorter than the
   whole macro's read at every corner, so the macro's only timing view was
   optimistic. A copy of the whole-macro read at ss_cold that saved every stage
   edge, set against the block decks of the same run (netlists of 09:35 UTC,
   model 3.184 ns, transistors 3.283 ns), put 60 ps of the shortfall in WLEN to
   SAEN (1.528 ns in the timing deck, 1.588 ns in the macro), 26 ps in SAEN to SAE
   (0.157 ns against 0.183 ns) and 16 ps in SAE to the last Q bit (1.176 ns
   against 1.192 ns). Copies of the timing deck traced the WLEN to SAEN part:

   .. list-table::
      :header-rows: 1

      * - Timing deck, ss_cold
        - WLEN to dummy row at the far end (ps)
        - WLEN to SAEN (ps)
      * - As in the bench
        - 710
        - 1528
      * - VDDP forced to the macro's waveform
        - 723
        - 1540
      * - WLEN forced to the macro's waveform
        - 725
        - 1531
      * - Both
        - 740
        - 1554
      * - Both, with WEL and the address at VDDP
        - 727
        - 1548
      * - The same, with a copy of the control block's WLON input gate (XRW)
        - 728
        - 1566
      * - Whole macro
        - 744
        - 1588

   Each block deck ran alone on its own header, so VDDP drooped less than in the
   macro, where the control, decoder, timing block and drivers draw on one header
   at once. The straight ramps had the 20% to 80% time of the real WLEN and SAEN
   edges but not their slow last fifth. WLON missed the control block's input, and
   the pins that the control block drives (WEL, the latched address) sat at VDD
   instead of VDDP. The bench now takes the periphery's stages from one read of the
   one-column slice, which holds the whole periphery with the macro's wires and the
   columns' loads, and drives the array deck with the slice's own waveforms of
   WLEN, WLON, PRE_N, SAEN and LEI.

Replayed edges stepped finely
   The first version repeated the slice's waveforms as PWL sources, and at ff_hot
   the model came out only 0.1% slower than the transistors. Driven by the whole
   macro's own waveforms of the same five nets and of VDDP, the array deck still
   read 18 ps faster than the macro from SAE to the last Q bit (515 ps against
   533 ps). Every corner of a PWL source is a breakpoint, so the deck took 281 time
   points in 2.6 ns, about 108 a ns, where the macro, held at the 50 ps print step,
   takes about 23, and its word line and SAE edges came out sharper. As behavioural
   sources (``v=pwl(time, ...)``), which set no breakpoints, the same waveforms gave
   62 time points and 531 ps, and the array deck now uses them. Set against the
   stage-edge copies of the whole-macro read, the slice's CLK to SAE came out
   76 ps longer than the macro's at ss_cold and 22 ps longer at ff_hot, and the
   array deck, driven by the slice's edges, 10 ps and 9 ps shorter from SAE to the
   last Q bit, because the later SAE leaves the bit lines more time. On the
   netlists of 10:12 UTC the model is 1.6% (ff_hot) to 3.5% (ss_cold) slower than
   the transistors (table in the model page).

Bench time
   With the slice in place of the control and timing decks the bench takes 94 s to
   135 s of CPU a corner, about half of it in the whole-macro read.

Parameter set rounded down by the model's precision
   At ff_hot the model's access came out only 1.4 ps above the transistors'. The
   parameter set gave each stage to 0.1 ps and the model's 1 ps time precision
   rounds the access to the nearest picosecond, which could make the model up to
   0.75 ps faster than the block simulations gave. Each stage is now rounded up to
   a whole picosecond when the set is written.

Model read against the unrounded stages
   The first clean-clone CI run after the stages were rounded up (started
   2026-12-25 12:07 UTC) stopped the model bench at ff_hot, sf_cold and fs_hot:
   the model read 1.369 ns at ff_hot, and the bench compared it with the sum of
   the unrounded stages, 1.3665 ns, which is 2.5 ps away against the bench's
   2 ps tolerance. The bench now rounds the stages first and prints, writes and
   sums the rounded figures, which are the ones the model holds
   (``tests/model/test_measure.py`` has the case).

Timing-chain slip
   The planted circuit fault (``tests/faults/se_timing_slip.patch``) puts one
   dlygate4sd3 more between the SAE gate and the SAE driver. On a patched copy
   the model bench gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Model, clean to fault (ns)
        - Whole macro, clean to fault (ns)
        - Error with the fault (%)
      * - tt
        - 1.938 to 2.339
        - 1.981 to 2.382
        - 1.8
      * - ss_cold
        - 3.134 to 3.634
        - 3.228 to 3.727
        - 2.5

   The model takes its SAE delay from the same faulty block, so it follows the
   transistors and model_access still holds. The read access row catches the
   fault: the macro bench on the patched copy gave 3.696 ns at ss_cold against
   3.5 ns, and 3.678 ns in the faults of the clean-clone CI run started
   2026-12-25 03:56 UTC, after the sense amplifier's last change. The fault entry
   then named read_access.

   With the faster chain of the second cut, the delay cell between the SAE gate's
   NOR2 and its inv_4 added only 0.44 ns, and the slice read at ss_cold in 3.40 ns.
   The planted slip now sits between the inv_4 and the inv_8, where its weak output
   drives the inv_8. It is caught by slice_read_access, a row of the slice at
   nominal process that keeps 0.3 ns of the specification's 3.5 ns for the wire
   that drawing the periphery adds (3.471 ns at ss_cold in the faults of the
   clean-clone CI run started 2026-12-25 22:25 UTC, against 2.904 ns without the
   fault). The fault therefore reruns six slice runs of under a minute instead of
   six macro runs. At ss_hot the slipped slice reads in 3.577 ns, and its last
   precharge falls after the deck's 38 ns end, so that run gives no value.

Self-test
---------

Start lost in the reset synchroniser
   The first co-simulation of the controller on the whole macro (``bist_macro`` at
   tt) ran to its 200 ns end without done. The controller's reset takes two rising
   edges to release, and start had risen and fallen within them. The bench now
   releases reset before the first edge and raises start after the second, and these first three edges come 2 ns apart (see Co-simulation run time), and at
   tt the controller ran March C- on word 6 and reported pass at 143.1 ns, after
   13.6 minutes of CPU.

Icarus 13 traps
   ``$isunknown`` on a concatenation returned 1 for known values, and a ``case``
   on a string failed at run time. The testbenches test each signal alone and
   compare strings with if statements.

Fastest read against the controller's constraint
   The controller's constraints first took Q as valid from 1.5 ns after the rising
   edge, but the model's access at ff_hot is 1.45 ns. The earliest Q change is now
   constrained at 1.4 ns.

Synthesis period
   The flow mapped the controller for a period of zero, because it reads the period
   from the SDC only where it is written as a number. The flow's configuration now
   gives ABC_CLOCK_PERIOD_IN_PS.

Start held through reset
   The controller's start edge detector was reset with the rest of the
   controller, to 0, so a start held high while reset was released was taken as an
   edge two clock edges later and began a run. The detector is now reset by
   reset_n itself to 1 and samples start at every edge from the release on, so a
   held start begins no run until it has fallen and risen. The register's value is
   used only once the synchronised release has reached the sequencer two edges
   later, so a release near a clock edge cannot split the state. Two cases of kind
   held in the bist bench hold start through a reset and check that busy and done
   stay low for eight cycles. The controller before the change failed both.

Unknown read data
   The compare was ``macro_q != expected`` and the report set failed by an OR, so
   an X on Q made failed and pass unknown, and the address capture, gated by
   ``!failed``, never fired again. The compare is now an if with an else, which
   sends an unknown match to the failure branch, so pass is a known 0 and the
   address of the first unknown read is reported. Synthesis sees the same logic.
   The bist bench has a fault kind unknown that holds a cell at X. The controller
   before the change gave pass unknown and address 0 for both cases with an
   unknown cell in the range.

Co-simulation run time
   The bist_macro run took 9.4 to 9.7 minutes a corner in the clean-clone CI run.
   A copy of the run at tt stopped at 0.1 ns took 77 s of CPU on the netlists of
   09:50 UTC and 53 s on those of 10:12 UTC, which skip the direct Newton attempt
   (``.option noopiter`` in ``benches/macro_dut.inc``). A 30 ns copy took 146 s.
   The transient holds about 25 time points a ns, close to the 20 of the 50 ps
   step, so its cost follows the simulated time, and an access cycle costs several
   times an idle one. The attempts, at tt on a machine shared with other runs:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - done (ns)
        - CPU (min)
        - Result
      * - The deck as it was, netlists of 10:12 UTC
        - 143.1
        - 9.89
        - pass
      * - Only done, pass and the supply saved, 30 ns copy
        -
        - 2.50, against 2.44 for the copy that saves every node
        - no gain, not kept
      * - The two reset edges and the start edge 2 ns apart with CEN high, then
          100 MHz, netlists of 10:12 UTC
        - 126.6
        - 9.08
        - pass at every corner, kept

   With the change the five corners took 9.00 (ss_cold), 9.88 (ff_hot), 9.56
   (sf_cold), 7.78 (fs_hot) and 9.08 (tt) minutes of CPU and 10.5, 11.8, 11.4, 9.6
   and 10.8 minutes of wall time, 45 core-minutes in all, and each stopped at done
   with pass. Cutting 16.5 ns of idle reset time saved 48 s of CPU, about 3 s a ns.
   The ten accesses and two drain cycles of March C- on one word, which must be
   simulated at 100 MHz with the 50 ps step, then cost about 40 s each, so a run
   cannot come near 4 minutes with what the bench must show. In the clean-clone
   CI run started 2026-12-25 12:40 UTC, with the other changes to the macro deck
   in, a run took 6.3 to 6.6 minutes of wall time a corner, 31 core-minutes in all.
