Design review
=============

The plan of sram16x16 was reviewed against its specification before design work
began, and again by a second reading of the plan (cases R2). The changes that the
first cut made to the plan were then reviewed in the same way, by reading and hand
arithmetic only (cases R3), and the first cut itself was reviewed with its
netlists, slice waveforms and whole run (cases R4), and the macro with its column
drawn by the same means (cases R5). Each case below failed for the
plan or the design as it stood. The table gives the fix that the design carries and the bench or
run that shows it. The signoff rows named here are in ``signoff/sram16x16.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Read at ss_cold with a fixed chain from the clock to SAE: the bit lines
       develop 170 mV to 225 mV, and more at faster corners.
     - blocker
     - The word-line pulse ends development. Its end is the arrival of a dummy
       row, driven through copies of the decode gates, at the far end of the
       array. The access device is 1.2 um long and each bit line carries a
       32 fF gate load (R4.2), so the differential lands between 40 mV and 130 mV.
     - Row bl_differential, and the slice's printed smallest differential
       (``bl_diff_min_mv``), 30 samples at every corner.
   * - DR2
     - Precharge returns at SAE, shorting the bit lines while the static sense
       amplifier resolves.
     - blocker
     - PREON has its own tap. It follows LE falling in a read and the far-end fall
       of the dummy row in a write.
     - The slice prints the differential at LE fall (``bl_diff_le_min_mv``), and
       row read_mismatch counts a read only with exactly one of SO and SOB high.
   * - DR3
     - The word line outlives SAE by one decode delay, so the bit lines swing far
       more than the amplifier needs.
     - major
     - Both word-line edges pass the same decode gates as the dummy row, and SAE
       follows the dummy row's far-end fall.
     - The slice prints the swing just before precharge returns
       (``bl_swing_mv``).
   * - DR4
     - Sense amplifier at fs_hot: the input pair leaves saturation, and a
       single-ended second stage trips at a point set by the PMOS against the NMOS
       threshold.
     - major
     - Wide mirror in weak inversion and an input pair of 0.78 um2 at the length
       with the highest threshold. The second stage compares the first stage's
       output with its diode node, as planned, but as a StrongARM latch rather
       than a PMOS pair, because the PMOS stages drew static current for the whole
       of SAE (see the design notes).
     - ``make sa-dc`` (pair Vds less Vdsat and first-stage gain at every corner,
       recorded in the design notes) and row sense_outputs_exclusive.
   * - DR5
     - The wake bench never collapses VDDP, and a long sleep costs too much
       simulation time.
     - major
     - The wake bench starts asleep by initial conditions, with VDDP and its nets
       at 0 V, and again at 0.5 V.
     - Rows wake and wake_retention, and the printed VDDP at PDC release.
   * - DR6
     - PD rising 1 ns after a write edge clamps the word line before the slowest
       cell has flipped.
     - major
     - PD is captured on VDD and takes effect only once the access latch (ACT) is
       clear, which is after PREON.
     - The wake bench's awake case raises PD 1 ns into a write and counts that
       word in wake_retention.
   * - DR7
     - Wake with CLK running or stopped high: the input latches and the pulse
       generator come up in arbitrary states.
     - major
     - PDC blocks the clock pulse, resets every timing latch and is released only
       when VDDP has recovered and CLK is low.
     - Wake cases with CLK stopped low, stopped high and running.
   * - DR8
     - The CEN rule left no setup time for the first read after wake.
     - minor
     - tWAKE runs from PD falling to the first access edge, and CEN may fall its
       setup time before it.
     - The wake bench applies tWAKE and the CEN setup of the datasheet.
   * - DR9
     - The slice starts with the cell and Q at 0, so a dead read path passes.
     - major
     - The cell and Q start at 1, a read counts only when Q moves while LE is high,
       and flip_ns has no value unless both writes cross.
     - Rows read_mismatch and write_mismatch, and the planted bitcell fault.
   * - DR10
     - The whole run overruns the CI time.
     - major
     - Initial conditions instead of long sleeps, one slice of the array for the
       mismatch rows, minutes set on long benches and measured CPU times.
     - The run-time table in the README.
   * - DR11
     - A header sized for 5% droop leaks several nA a bit at ff_hot.
     - minor
     - The header is sized for the read current and the stretch row stays printed.
     - Row sleep_leakage (stretch) and the printed VDDP droop of the macro bench.
   * - R2.1
     - PD rising 0.5 ns into a read at ss_cold: power-down started at the end of
       the word-line pulse, so PDC blocked the read and cleared Q.
     - major
     - Power-down waits for the access latch, which clears at PREON, after LE. The
       output latch sits on VDD and needs no clear, so Q keeps the word read.
     - Row read_held_through_power_down (awake case of the wake bench).
   * - R2.2
     - No test makes the self-test controller report a failure, so a controller
       that always passes would be signed off.
     - major
     - The controller's bench places faults in the timed model's array: stuck-at-0
       and stuck-at-1 at the first, a middle and the last address, two faulty
       addresses together, transition faults and coupling faults between
       neighbouring words, each of which must fail with the right first failing
       address, beside good memories that must pass.
     - Row bist_bench (32 cases from ``tests/cases/bist_faults.txt``, two of them
       listed misses), and the planted fault bist_compare_inverted, which the
       bench catches.
   * - R2.3
     - After an idle edge with CLK stopped high, power-down either never starts or
       Q is lost.
     - major
     - CLKP is gated by the latched CEN, so an idle edge starts no access, and the
       header waits only for the access latch.
     - Rows idle_edge_power_down and idle_edge_q_held (awake case of the wake
       bench).
   * - R3.1
     - PD rising within about 0.3 ns before or after an enabled edge: the sleep
       latch sets before ACT is seen, and PDC cuts the word line and WE short, so a
       write can be dropped or only partly written.
     - major
     - The clock pulse (CLKPN) holds off the sleep latch's set until ACT has risen,
       and the timing-latch reset wins over FIRED in the far-end receiver. No PD
       window remains around an enabled edge.
     - Rows write_held_through_power_down, pd_before_write_whole, pd_after_write,
       read_held_through_power_down, pd_before_read_whole, pd_after_read and
       power_down_entry_retention (``pd_entry``, PD at edge + 1.0 ns, - 0.3 ns and
       + 0.2 ns), met at every corner.
   * - R3.2
     - Q holding through a real VDDP collapse is not tested: the awake case sleeps
       only 6.5 ns, and the asleep cases start with Q low and read all ones.
     - major
     - The asleep cases of the wake bench preset Q to 3CA5, check it just before the
       first read after wake, and read C35A, which changes every Q bit.
     - Row q_held_asleep (16 bits in every case) and rows wake and wake_retention.
   * - R3.3
     - The slice's word-line loads have source and drain at VDDP, so they present
       about 30 fF less than 15 real columns and the slice's real row gets a longer
       pulse than the macro's.
     - minor
     - Each absent column puts two access devices on the word line, one with its
       source at VSS and one at VDD, as a cell storing 0 on one side and 1 on the
       other.
     - The slice rows (bl_differential, bl_differential_min, read_mismatch,
       write_mismatch), 30 samples at every corner.
   * - R3.4
     - The 4.55 um square MIM capacitor does not fit the 2.5 um column pitch, and
       some comments still assume a 30 fF bit line (about 55 fF now).
     - minor
     - The capacitor is replaced (R4.2). The precharge and write-driver notes give
       measured figures: a written bit line is back within 33 mV of VDDP when the
       next word line rises at 100 MHz at ss_cold, and the slowest flip at ss_cold
       is 0.50 ns.
     - The slice's printed ``bl_restore_mv`` (-33 mV at ss_cold, -52 mV at ff_hot,
       worst samples) and row write_mismatch.
   * - R3.5
     - With CLK high shorter than about 3.5 ns at ss_hot, the write row is still up
       when the input latches reopen.
     - minor
     - The datasheet states a minimum CLK high time of 4.5 ns.
     - README interface section.
   * - R4.1
     - No power-up state: with ACTI set and PDCI clear at power-up nothing clears
       the access latch, so the bit lines are never precharged and PD is ignored.
     - major
     - A start sequence, stated in the README: PD high, one CLK edge with CEN high,
       then PD low, and the first access tWAKE later. The idle edge's clock pulse
       also resets ACT.
     - Rows powerup_sleep, powerup_read and powerup_write_read (``powerup``, from
       ACTI set and PDCI clear), met at every corner.
   * - R4.2
     - A MIM per bit line cannot be drawn at the column pitch, and a reshaped one
       fails LVS against the square one.
     - major
     - Each bit line carries the gate of a 1.65 um by 1.5 um sg13_lv_nmos (32 fF at
       1.2 V) in the precharge block, drawn at the 3.0 um pitch.
     - The column's drc and lvs in ``signoff/sram_column.toml``, and the slice and
       macro rows on the new scheme.
   * - R4.3
     - Sense amplifier offset never measured, and the boost longer than its note.
     - minor
     - A bisection bench finds each sample's offset. The boost's note gives 65 ps
       (ff_hot) to 130 ps (ss_cold).
     - Stretch row sense_offset (``sa_offset``, 30 samples, every corner), row
       bl_differential_min and the goal sense_margin_mv (smallest differential less
       the worst offset, above 0). With the column extracted the margin is 22.5 mV
       at ff_hot in the clean-clone CI run started 2026-12-25 03:56 UTC, above the
       plan's 20 mV aim.
   * - R4.4
     - Verification stalled on the solver.
     - major
     - KLU and one thread for every transient bench.
     - Every run of the whole run finishes, and the README's run-time table.
   * - R4.5
     - Schematics and benches a designer cannot read.
     - minor
     - The six analog leaves are drawn xschem schematics, and the wake, power-down
       entry, power-up and macro decks are written by hand, with per-bit probes
       from .control loops and short includes.
     - ``make netlists`` and ``make check-typeout``, and the benches themselves.
   * - R5.1
     - The sense margin was taken from the schematic amplifier. The drawn
       amplifier's static bisection gave 15.9 mV at ff_hot against 2.4 mV, and
       DIODE carried 1.4 fF more wire than OUT.
     - major
     - The amplifier is a drawn leaf of its own and ``sa_offset`` bisects its
       extraction in a read's conditions: one line at VDD and the other lowered,
       each floating with the column's bit-line load, SAE from the SAE driver into
       220 fF. OUT and DIODE are drawn as mirror images (9.77 fF and 9.96 fF, equal
       drain diffusion), DECA and DECB have equal junctions, and the latch's input
       devices are 2 um wide. The systematic offset fell to 1.6 mV or less at
       every corner. The pair's diffusion dummies were drawn and taken out again,
       and the pair's area was not raised (design notes).
     - Stretch row sense_offset and the goal sense_margin_mv on the extracted
       amplifier, 30 samples at every corner, and ``signoff/sram_sense_amp.toml``.
       In the clean-clone CI run started 2026-12-25 22:25 UTC the worst
       offset is 44.7 mV (sf_cold, sample 16), and the smallest differential less
       the worst offset at the same corner is at least 30.3 mV (ss_hot). The
       goal, which combines the worst figures of different corners, prints
       14.0 mV.
   * - R5.2
     - Stand-in loads of 0.5 fF a line for every absent column and the dummy row,
       against 1.66 fF to 6.91 fF in the extraction.
     - major
     - ``make loads`` sums the extracted column's capacitance on each line into
       ``spice/column_loads.csv``, which the typeout reads. The dummy row carries
       a real row's wire, the absent columns' gates follow the present blocks
       (the amplifier's own SAE gates), and ``sa_offset`` loads SAE with 220 fF.
     - ``make check-typeout`` (the table against the extraction) and the slice's
       rows at every corner and sample in the CI run.
   * - R5.3
     - The model's access is 2.4% to 3.2% shorter than the transistors' at every
       corner (3.134 ns against 3.228 ns at ss_cold).
     - minor
     - The periphery's stages come from one read of the slice, which runs the
       control, decoder and timing block on one header with the macro's wires and
       the columns' loads, and the array deck repeats the slice's waveforms as
       behavioural sources. Each stage is rounded up to the model's 1 ps.
     - Rows model_access and model_not_optimistic (``model`` bench, every
       corner). In the clean-clone CI run started 2026-12-25 22:25 UTC the model is 0.29%
       (tt) to 1.48% (fs_hot) slower than the transistors.
   * - R5.4
     - macro_tt toggled D 0.12 times a bit a cycle, half of random data, and DL
       ran on a 48 fF strap down the whole column.
     - minor
     - D toggles 0.254 times a bit a cycle, the data latches open only before a
       write, and the DL strap ends at the write driver (23.1 fF). The datasheet
       states the activity with the power row.
     - Row power. 372.7 uW at tt in the clean-clone CI run started 2026-12-25 22:25 UTC.
   * - R5.5
     - The column's own bench drove SAE, LE and VDDP from ideal sources.
     - minor
     - Precharge, SAE and LE come through sg13g2_buf_8, VDD and VDDP through
       1 ohm.
     - Row column_reads in ``signoff/sram_column.toml``.
   * - R5.6
     - pd_entry raised PD only 0.3 ns before and 0.2 ns after an enabled edge.
     - minor
     - ``make pd-window`` sweeps PD from 0.3 ns before to 0.2 ns after a write
       edge and a read edge in 0.05 ns steps at ss_cold and ff_hot.
     - The sweep of 2026-12-25 (design notes): every write whole or not done and
       every read whole on Q at all 22 points.
   * - R5.7
     - start high while reset is released is taken as a start edge.
     - minor
     - The edge detector is reset by reset_n to 1 and samples start from the
       release on, so a held start begins no run.
     - Row bist_bench: the two held cases of ``tests/cases/bist_faults.txt``.
   * - R5.8
     - An X on Q makes pass X and stops the capture of the first failing address.
     - minor
     - The compare sends an unknown match to the failure branch, so an unknown
       bit counts as a failure.
     - Row bist_bench: the three unknown cases of ``tests/cases/bist_faults.txt``.
   * - R5.9
     - Write at ss_hot (ss, 1.08 V, 125 C), extracted column: the cell flips
       1.08 ns after the word line.
     - major
     - Access device 1.2 um long, write-driver stacks 2 um wide.
     - Rows write_mismatch and write_flip_word at ss_hot.
