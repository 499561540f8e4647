# sram16x16

sram16x16 is a 256-bit synchronous static RAM macro for IHP SG13G2, organised as 16 words of 16 bits of 6T cells on sg13_lv devices. It reads with small-swing bit lines, sleeps behind a PMOS header with its data kept, and wakes within 10 ns. It runs on 1.08 V to 1.32 V from -40 C to 125 C. The macro is transistor level throughout and simulated in ngspice. One column (16 cells, precharge, write driver, sense amplifier and output latch) is drawn in Magic and extracted, and every bench simulates all 16 columns of the macro as that extraction. A timed SystemVerilog model (`rtl/sram16x16_model.sv`) takes its stage delays from block simulations at each corner, and a March C- self-test controller (`rtl/sram_bist.sv`) tests the macro for the production tester. The datasheet is `doc/datasheet.rst`.

```
              CLK CEN WEN A[3:0] D[15:0]                    PD
                |    |   |    |      |                       |
          +-----v----v---v----v------v------+   +------------v-------+
          | sram_ctrl: input latches,       |<--| sram_header: PD    |
          | clock pulse, ACT and WLEN       |PDC| capture after ACT, |
          | latches, PRE_N and WE drivers   |-->| PMOS VDD -> VDDP   |
          +---+---------+-------------+-----+ACT+--------------------+
              |         |             |
     AL[3:0] WLEN     WLON  PREON     DL[15:0] PRE_N WE
              |         |     ^       |
  +-----------v--+  +---v-----+------+ |  +----------------------------------+
  | sram_decoder |  | sram_se_timing  | +-->  16 x sram_column                 |
  | NAND predec, |  | decode copy,    |    |  16 x sram_bitcell (on VDD)       |
  | NOR2 decode, |  | dummy row, FIRED|    |  sram_precharge, sram_write_driver|
  | WL drivers,  |  | SAE, LE, PREON  |--->|  sram_sense_amp (on VDD)          |
  | PDC clamps   |  +-----------------+    |  sram_out_latch (on VDD)          |
  +------+-------+                         +----------------+-----------------+
         +------------ WL[15:0] ------------------->       Q[15:0]
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` started 2026-12-25 22:25 UTC at commit 6dd0dc2 (8 cores, empty HOME), named "the CI run" here and in the datasheet. The corners are tt, ss_cold, ff_hot, sf_cold, fs_hot and ss_hot (ss, 1.08 V, 125 C), as `signoff/sram16x16.limits.toml` sets them. All 16 columns of the macro, and the slice's one column, are the drawn column's extraction (capacitance only), and the `sa_offset` bench simulates the drawn sense amplifier's own extraction. The decoder, control, timing, header and dummy row are schematic netlists; where a column is absent, its lines carry the extracted column's wire and its gates. signoff labels every such row "on the schematic", because the blocks around the column are not drawn. The datasheet (`doc/datasheet.rst`) gives every row at every corner. Rows not met stand in `signoff/pending`.

| Row | Limit | Worst figure and where | Status |
|---|---|---|---|
| function_tt (macro_tt) | 256 bits | 256 bits, tt | met |
| power (macro_tt) | 400 uW | 372.7 uW, tt, D toggling 0.254 rising edges a bit a cycle | met |
| function (macro) | 64 bits | 64 bits at every corner | met |
| read_access (macro) | 3.5 ns | 2.87 ns ss_hot; 2.87 ss_cold, 2.31 fs_hot, 2.24 sf_cold, 1.80 tt, 1.34 ff_hot | met |
| bl_differential (slice, 30 samples) | 150 mV | 107.6 mV, ss_cold | met |
| read_mismatch (slice, 30 samples) | 2 reads | both reads in every sample at every corner | met |
| read_snm (snm, 30 samples) | 100 mV | 206 mV, fs_hot | met |
| write_mismatch (slice, 30 samples) | 1.0 ns | 0.862 ns, ss_hot; 0.670 fs_hot, 0.647 ss_cold | met |
| wake (wake) | 10 ns | 8.87 ns, ss_hot; 8.86 ss_cold | met |
| wake_retention (wake) | 256 bits | 256 bits in every case | met |
| sleep_leakage (stretch, leakage) | 5 nA a bit | 18.0 nA a bit, ff_hot | unmet, stretch |
| model_access (model) | 10 % | 1.48 %, fs_hot (1.14 ss_hot, 1.05 ss_cold, 0.92 ff_hot, 0.77 sf_cold, 0.29 tt) | met |
| bist_bench (bist) | 0 failures | 0 of 37 cases, 2 listed misses | met |
| bist_reset (bist_reset) | 0 outputs | 0 | met |
| bist_route (bist_flow) | 0 violations | 0 | met |
| bist_slack_slow, bist_slack_fast (bist_flow) | 0 ns | 0.297 ns slow, 0.126 ns fast (hold) | met |
| bist_macro (bist_macro) | 1 pass | pass at every corner | met |
| sense_outputs_exclusive (own) | 0 | 0 in every sample at every corner | met |
| bl_differential_min (own, 30 samples) | 40 mV | 58.7 mV, ss_hot | met |
| model_not_optimistic (own) | 0 % | model 0.29 % slower than the transistors at tt, more at every other corner | met |
| slice_read_access (own, nominal process) | 3.2 ns | 2.91 ns, ss_hot | met |
| write_flip_word (own, macro, nominal process) | 1.0 ns | 0.840 ns, ss_hot | met |
| sense_offset (own, stretch, drawn amplifier extracted) | 25 mV | 44.7 mV, sf_cold (32.2 fs_hot, 30.9 ff_hot, 29.7 tt, 29.1 ss_cold, 28.4 ss_hot) | unmet, stretch |
| goal sense_margin_mv | above 0 | 14.0 mV, the smallest differential of any corner (ss_hot) less the worst offset of any corner (sf_cold) | met |
| q_held_asleep, the seven power-down-entry rows, power_down_entry_retention, powerup_sleep, powerup_read, powerup_write_read (own) | see `signoff/sram16x16.toml` | met at every corner | met |
| column_reads (column alone, extracted) | 2 reads | 2 at tt, ss_cold, ff_hot | met |
| sense_reads (sense amplifier alone, extracted) | 2 reads | 2 at tt, ss_cold, ff_hot | met |

At each corner the smallest differential at SAE less the worst offset of the drawn amplifier at that corner is 46.8 mV (tt), 57.2 mV (ss_cold), 30.6 mV (ff_hot), 33.6 mV (sf_cold), 34.3 mV (fs_hot) and 30.3 mV (ss_hot), above the plan's aim of 20 mV; the design notes give the offsets' means and deviations.

All three configurations end with `SIGNOFF PASS` in the CI run. The column alone and the sense amplifier alone pass the kit's DRC and LVS, and the column's planted layout fault is caught by LVS. The three planted faults of the macro's configuration are caught: the swapped bitcell sizes by read_snm, the timing-chain slip by slice_read_access (3.47 ns at ss_cold, and at ss_hot a run that gives no value because its last precharge falls after the deck's end), and the inverted March compare by bist_bench. The design notes give the read path's stage split, the model's stage figures, the sense amplifier's offsets, the crossings of the ranges and the split of the sleep leakage.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (`ivlng.so`), Icarus Verilog 13, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3.11 and `signoff`. The datasheet's plot scripts also need the Python packages matplotlib and numpy, which CI does not use. `signoff` is the project's sign-off tool and is installed on the build machine. It runs every bench at every corner, holds each figure to the specification, and runs DRC, LVS and extraction on the drawn column and the drawn sense amplifier. Only its last line, `SIGNOFF PASS`, is a sign-off. It ends with `SIGNOFF OPEN` instead when every row that fails stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every block and runs the whole macro at the typical corner (`macro_tt`) |
| `make layout` | draws the column in Magic and writes its GDS and its LVS schematic |
| `make test` | runs `signoff run signoff/sram_column.toml` (the column's DRC, LVS, extraction and own row), `signoff run signoff/sram_sense_amp.toml` (the same for the sense amplifier alone) and then `signoff run signoff/sram16x16.toml` (every bench at every corner, with 30 mismatch samples where the rows ask for them) |
| `make logic` | compiles the self-test controller for the macro's co-simulation bench |
| `make test-scripts` | runs the tests of the model bench's measurement code, the datasheet's row table and the column load script |
| `make loads` | sums the extracted column's capacitance on each line that crosses the columns into `spice/column_loads.csv` and types out the macro and the slice with it |
| `make pd-window` | raises PD from 0.3 ns before to 0.2 ns after a write edge and a read edge in 0.05 ns steps on the whole macro at ss_cold and ff_hot, outside CI |
| `make sa-dc` | sense amplifier operating point at the six corners |
| `make crossings` | the cell and slice benches at six corners that the ranges allow beyond the locked ones, outside CI, with the extracted column |
| `make check-typeout` | checks that every typed-out schematic, netlist and deck equals what its script writes, and the column loads the extraction |
| `doc/plots/make_plots.sh [RUN_FOLDER]` | simulates the waveform decks and draws the datasheet's plots, with the mismatch and access plots from a sign-off run folder (default `build/signoff/sram16x16`) |
| `python3 doc/plots/rows_table.py VALUES_CSV RUN` | writes the datasheet's table of every row at every corner from a sign-off run's `spec/values.csv` |

CI (`.ci/run`) netlists from source, runs `make check-typeout`, `make test-scripts` and `make test`, prints the sign-off's wall time, and prints `signoff/pending`.

## Interface

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. An access starts on the rising edge. Rated at 100 MHz. |
| CEN | input | Chip enable, active low, latched at the rising edge. An edge with CEN high starts nothing. |
| WEN | input | Write enable, active low, latched at the rising edge |
| A[3:0] | input | Word address, latched at the rising edge |
| D[15:0] | input | Write data, latched at the rising edge |
| Q[15:0] | output | Read data. Q holds the last word read, through power-down too. |
| PD | input | Power-down, active high, asynchronous. It takes effect once the access in progress has ended. |
| VDD, VSS | supply | 1.08 V to 1.32 V |

The input latches are open while CLK is low, so every input must be stable from its setup time (1 ns) before the rising edge until CLK falls. CLK must stay high for at least 4.5 ns, because a write keeps its word line up for about 3.5 ns at the slowest corner. PD may rise at any time, including next to an enabled edge: an access that has started finishes before the macro sleeps, and with PD 0.3 ns or more ahead of the edge the access does not start. The first access edge after PD falls may come tWAKE = 6 ns later, and CEN may fall its setup time before it.

After power-up, apply the start sequence before the first access: raise PD, give one rising CLK edge with CEN high, then lower PD and wait tWAKE. The macro's control latches settle in an arbitrary state when VDD ramps, and with the access latch set the bit lines would stay unprecharged and PD would be ignored. The idle edge clears the access latch, and PD puts the macro through a sleep and wake that resets the rest.

## Design

The periphery runs on VDDP, which a 40 um PMOS header takes from VDD. The array, the output latches, the sense amplifiers and the header's own logic run on VDD. The sense amplifiers sit on VDD because their tail boost fires in all 16 columns at once. The design is in `xschem/`. The six analog leaves (bitcell, precharge, write driver, sense amplifier, output latch, header) are drawn schematics with each size's reason beside its device. The decoder, the control and the sense-enable timing, built of kit cells with a few gates of the project's own (the timed predecode and the row NOR2), are typed out by `xschem/typeout.py` from their device lists in `xschem/blocks/`. The column (`spice/sram_column.spice`) is written by hand. The macro and the one-column slice are typed out by `spice/typeout.py`. Where a column is absent, every word line and control line carries the extracted column's own wire on that line (`spice/column_loads.csv`, written by `make loads` from the extraction) and the gates of that column's blocks, and the dummy row, which is not drawn yet, carries a real row's extracted wire. Each data input is latched at the foot of its own column by a kit latch that opens only while CLK is low before a write, so D's toggling in a read reaches no DL line.

A read starts when the clock pulse sets the access latch (ACT, which releases precharge) and the word-line latch (WLEN). The selected row and a dummy row of 16 cells rise through copies of the same decode gates. The access devices are 1.2 um long and each bit line carries the gate of a 1.65 um by 1.5 um NMOS (32 fF), so that one self-timed pulse develops 59 mV to 108 mV over the corners and mismatch samples. When the dummy row reaches the far end, WLON falls and ends both rows, so the bit lines develop only for the length of one self-timed pulse. The dummy row's fall then raises SAE. The sense amplifier is a current-mirror-load NMOS pair whose output and diode node feed a StrongARM latch, drawn so that the two nodes and the latch's two sides are mirror images. LE opens with SAE, the set-reset output latch takes whichever of SO and SOB rises, and PREON returns precharge once LE has fallen. A write drives the bit lines through a cross-coupled write driver with 2 um pull-down stacks from the edge and keeps the word line up for a longer tap of the same chain.

PD is captured on VDD and acts once ACT is clear. The clock pulse holds the sleep latch off until ACT has risen, so PD next to an edge waits for that access. PDC then blocks the clock pulse, resets every timing latch and clamps every word line. The header turns off and VDDP decays, while the cells and Q stay on VDD. When PD falls the header recharges VDDP, and PDC is released once a detector sees VDDP near VDD and CLK is low.

## Timed model and self-test

`rtl/sram16x16_model.sv` has the macro's ports and behaviour, and times a read as the sum of five stages (CLK to WLEN, WLEN to the far end of the word line, the word-line pulse to SAE, SAE to SO, SO to Q). One parameter set a corner (`rtl/sram16x16_timing_CORNER.svh`) is written by the `model` bench from block simulations at that corner: a read of the one-column slice for the periphery's stages, and the array with its 16 extracted columns driven by the slice's own edges for the rest. The same bench holds the model's access to a read of the whole macro, and the row model_not_optimistic fails when the model is faster than the transistors. `doc/model.rst` describes it.

`rtl/sram_bist.sv` runs March C- over a first and last address given at its ports, with solid backgrounds, and reports done, pass and the first failing address. It launches the macro's inputs on the falling edge of CLK. A start held high through reset starts nothing, and an unknown Q bit counts as a failure. Its bench runs it around the timed model with faults placed in the model's array, its reset test runs in Icarus, its flow script takes it through the stock OpenROAD flow for sg13g2, and the `bist_macro` bench runs it in Icarus through d_cosim on one word of the transistor macro at every corner. `doc/bist.rst` describes it.

See `doc/design_review.rst` for the review cases and their fixes, and `doc/design_notes.rst` for the failures met while designing.

## Layout

`layout/sram_column.tcl` draws one column in Magic (`make layout`, which writes `build/layout/sram_column.gds`). It sources one script a block from `layout/` and stacks the array of 16 cells (stepped with every second cell upside down, sharing rails and ties), the precharge with its two MOS load capacitors, the write driver, the sense amplifier and the output latch, 2 um apart for the NWell spacing between VDD and VDDP wells. BL and BLB run on Metal2 lanes through every block, word lines and controls on full-width Metal3, and Metal4 straps carry VDDP, VSS and VDD down the column, and DL from the foot up to the write driver. The sense amplifier's input pair is drawn AABBBBAAAABB with TAIL at both ends, so that OUT and DIODE each have three shared rows, and its mirror XMP2 XMP2 XMP1 XMP1, with poly dummies at both ends of each row. The latch's two feed nodes, DECA and DECB, have the same drain junctions.

The column is 3.0 um by 115.2 um (345.6 um2). The same Magic run writes the sense amplifier's own GDS, which `signoff/sram_sense_amp.toml` holds to DRC, LVS and its own row (a 1 and a 0 decided from a 40 mV split), and which the `sa_offset` bench of the macro's configuration simulates as extracted. `signoff/sram_column.toml` holds the column alone to the kit's KLayout DRC deck, to LVS against its schematic (Magic extraction and Netgen) and to its own read row, with a planted layout fault. Its drc runs the kit's KLayout deck three times, as signoff's logs show: the front-end rules (with the latch-up rule LU.b), the back-end rules (with the wide-line spacings M1.e, M2.e to M5.e, TM2.a and TM2.b) and the extra rules (LU.a, LU.c, LU.d). Density rules are not run on a block, and antenna rules are not run. The specification's own script for LU.b and the wide-line spacings is therefore not written; it stands in `signoff/pending` with that reason. The macro configuration lists the column with its layout, so the slice, macro, wake, power-down-entry, power-up and leakage benches simulate its extraction (capacitance only). Those benches probe the extracted column's nets by their flat names (`xcolumn3.xcell5_q`).

![Column layout, array at the left](doc/column_layout.png)

`doc/column_layout.png` is drawn from the GDS by `$PYTHON_EXE doc/plot_column_layout.py`.

## Run times

Wall time of each run in the CI run (one thread a run, eight at once, no other simulation on the machine), taken from the first and last file times of each run folder, and the bench's core-minutes (the sum of its runs' wall times):

| Bench | One run, median and longest | Runs | Core-minutes |
|---|---|---|---|
| snm | under 1 s | 180 | 0.9 |
| sa_offset | 2.9 s, 3.8 s | 180 | 8.6 |
| slice | 23 s, 31 s | 186 | 72.3 |
| macro | 4.0 min, 4.2 min | 6 | 23.5 |
| macro_tt | 12.7 min | 1 | 12.7 |
| wake | 3.3 min, 3.4 min | 6 | 19.7 |
| pd_entry | 3.6 min, 4.0 min | 6 | 22.3 |
| powerup | 1.9 min, 2.1 min | 6 | 11.7 |
| leakage | 23 s | 1 | 0.4 |
| model | 91 s, 99 s | 6 | 9.0 |
| bist_macro | 7.1 min, 7.5 min | 6 | 41.4 |
| bist, bist_reset | under 1 s each | 1 | 0.0 |
| bist_flow | 76 s | 1 | 1.3 |
| column (column alone) | 11 s, 11 s | 3 | 0.5 |
| sa_tran (sense amplifier alone) | 3 s, 3 s | 3 | 0.1 |

Together the benches take 224 core-minutes, and the macro's benches ran in 29.0 minutes of wall time. The faults add 65 s, the slice at six corners under the timing-chain slip, the cell bench's samples under the swapped sizes and one run of the self-test bench. The sign-off of all three configurations took 30 minutes and the whole of `.ci/run` 30.6 minutes of wall time on 8 cores. Three later clean-clone runs with the same figures took 31.9, 31.9 and 35.7 minutes (224 to 259 core-minutes of benches over the four runs), over the aim of 30 minutes, so the item ci_run_time stands in `signoff/pending`. The sixth corner, ss_hot, added a sixth run of every bench. macro_tt is the longest single run, 12.7 minutes against the plan's 8 minutes a run.

## Open items

Everything that is not met stands in `signoff/pending`, one row each, and CI prints it. Every binding row of the specification is met at every corner, ss_hot among them. The whole of `.ci/run` takes 30.6 to 35.7 minutes, over the aim of 30 minutes (ci_run_time). The stretch rows sleep_leakage and sense_offset are printed and unmet (sense_offset by 19.7 mV at sf_cold; sample 16 is the worst at every corner, and the next worst is 21.6 mV, at sf_cold). The specification's own script for the latch-up and wide-line rules is not written, because signoff's DRC runs the kit's deck that holds those rules, and the replica-bitline read that the specification allows later is not built. The sense amplifier's input pair has poly dummies at both ends of its row, not diffusion dummies: drawn diffusion dummies passed DRC and LVS, but Magic's extraction gave the shared TAIL diffusion to a dummy a second time (design notes).
