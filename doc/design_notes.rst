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
   about 0.35 ns. The access device is now 1.5 um long, and each bit line carries a
   kit MIM capacitor (4.55 um square) so that the differential at SAE lands between
   64 mV and 88 mV at the five corners (slice, nominal). A 2 um access device gave
   a write flip of 0.80 ns at fs_hot, too close to the 1.0 ns limit once mismatch is
   added, so 1.5 um was kept (0.58 ns at fs_hot).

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
   amplifier's schematic. The offset misses the plan's 25 mV target by 0.3 mV at
   ff_hot, so the row sense_offset stays a stretch row. The boost is longest
   at ss_cold, 130 ps in the slowest sample, which the device note now gives. It
   was left at that length, since a shorter boost slows the fast corners'
   decision.

Nominal SAE to SO or SOB is 0.25 ns at tt and 0.43 ns at ss_cold, and 0.49 ns in the
slowest of 30 mismatch samples at ss_cold (block bench, 40 mV split).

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

Sleep leakage
-------------

The stretch row sleep_leakage gives 17.4 nA a bit at ff_hot (1.32 V, 125 C)
against 5 nA. A copy of the leakage bench with a 0 V source in each column's cell
supply and one in the header's source split it as follows:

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
nominal process, outside CI. The run of 2026-12-24 used the schematic netlists with
the output-latch enable at SAE and the column's schematic, which leaves out the
bit-line wiring that the extracted column carries. Every read was correct and SO and SOB were never high together at every
crossing, so no block needed mending:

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
     - 405
     - 0.36
     - 116
     - -39
   * - ss_hot
     - ss, 1.08 V, 125 C, wcs
     - 301
     - 0.68
     - 76
     - -35
   * - ff_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 243
     - 0.57
     - 74
     - -36
   * - ff_cold
     - ff, 1.32 V, -40 C, bcs
     - 347
     - 0.28
     - 115
     - -42
   * - ff_passives_wcs
     - ff, 1.32 V, 125 C, wcs
     - 285
     - 0.53
     - 78
     - -46
   * - ss_passives_bcs
     - ss, 1.08 V, -40 C, bcs
     - 310
     - 0.42
     - 115
     - -29

ss_hot gives the slowest write, 0.68 ns without mismatch, so it is the case to
watch when the write path changes. No mismatch run was made at the crossings.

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
   whole of ``.ci/run`` 50. The row ci_run_time therefore stays in
   ``signoff/pending`` with that time.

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

The model is fast at every corner. A run of the whole macro at tt with every stage
edge saved put 43 ps of the shortfall between WLEN and SAE, and the other stages
within 3 ps of the blocks' figures. Its cause was not traced further.

Block edges too sharp
   The first tt run drove each block of the read path with 80 ps edges, and the
   model came out 3.7% fast. Each block is now driven through 100 ohm by a ramp
   whose 20% to 80% time is that of the edge the block before it gave.

Bench time
   The bench takes 184 s (ff_hot) to 247 s (sf_cold) of CPU a corner, against
   about 3 minutes in the plan. About 60% of it is the whole macro's read, mostly
   its operating point. Presetting the latches by .nodeset instead of .ic halved
   the time but broke the read, and ``noopiter`` saved only 9%, so the .ic
   presets stay.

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
   therefore names read_access.

Self-test
---------

Start lost in the reset synchroniser
   The first co-simulation of the controller on the whole macro (``bist_macro`` at
   tt) ran to its 200 ns end without done. The controller's reset takes two rising
   edges to release, and start had risen and fallen within them. The bench now
   releases reset before the first edge and raises start after the second, and at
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
