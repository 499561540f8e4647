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

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest benches (snm and slice, nominal models) at
corners that the specification's ranges allow but the locked corners do not cover.
Every read was correct and both outputs never rose together. The run gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - SNM (mV)
     - Flip (ns)
     - Differential at SAE (mV)
   * - ss_cold_high
     - ss, 1.32 V, -40 C, wcs
     - 405
     - 0.41
     - 84
   * - ss_hot
     - ss, 1.08 V, 125 C, wcs
     - 301
     - 0.78
     - 59
   * - ff_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 243
     - 0.60
     - 69
   * - ff_cold
     - ff, 1.32 V, -40 C, bcs
     - 347
     - 0.30
     - 112
   * - ff_passives_wcs
     - ff, 1.32 V, 125 C, wcs
     - 285
     - 0.56
     - 65
   * - ss_passives_bcs
     - ss, 1.08 V, -40 C, bcs
     - 310
     - 0.49
     - 101

ss_hot gives the slowest write of all, 0.78 ns without mismatch, so it is the case
to watch when the write path changes. No mismatch run has been made at the
crossings.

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
   In the whole run, the macro bench at tt and sf_cold, the wake bench at ff_hot and
   three slice samples (ff_hot, sf_cold and ss_cold) passed their time limits. At
   sf_cold the operating point stayed in gmin stepping. At tt it converged, but the
   transient advanced only about 12 ns in 30 minutes, against 7 minutes for the
   whole deck in an earlier run of the same bench. The cause is not found yet, and
   these rows stand in ``signoff/pending``.
