Timed model
===========

``rtl/sram16x16_model.sv`` is a SystemVerilog model of sram16x16 for logic
simulation. It has the macro's ports and behaviour, and it times a read as the
read path of the transistors does, stage by stage. Its stage delays come from
block simulations of the same design at each corner, made by the ``model``
bench, which also holds the model's access to that of the whole macro.

Using the model
---------------

The model reads its delays from a parameter set, one file a corner, that it
includes through the macro ``SRAM16X16_TIMING``. Without it the model takes the
typical set, ``rtl/sram16x16_timing_tt.svh``. To simulate at the slow corner with
Icarus, you would compile with::

   iverilog -g2012 -I rtl -DSRAM16X16_TIMING='"sram16x16_timing_ss_cold.svh"' \
       rtl/sram16x16_model.sv your_testbench.sv

The array is ``logic [15:0] mem [0:15]`` inside the module, so a testbench can
read it and place faults in it as ``dut.mem[word][bit]``. It starts unknown, like
Q, which holds X until the first read. The model starts with its periphery
awake and does not check the power-up start sequence of the datasheet.

Behaviour
---------

A cycle starts on the rising CLK edge, where CEN, WEN, A and D are taken. A write
stores D into ``mem[A]`` when the word line reaches the far end of the row
(``clk_to_wlen + wlen_to_wordline`` after the edge), which is always before CLK
may fall. A read loads ``mem[A]`` onto Q at the read access below. Q holds its
word between reads, through idle edges and through power-down.

PD is asynchronous. With PD high 0.3 ns or more before an enabled edge, the edge
starts nothing. An access that has started finishes, whenever PD rises. In sleep
the array and Q keep their values. The first enabled edge may come tWAKE = 6 ns
after PD falls.

The model puts X where the datasheet gives no result:

.. list-table::
   :header-rows: 1

   * - Condition at an enabled edge
     - Effect
   * - CEN, WEN or A changes less than 1 ns before the edge, or is X
     - Q is X after a read, the word written is X after a write. An address that
       moves in a write makes the whole array X, because the word written is
       unknown.
   * - D changes less than 1 ns before a write edge
     - The word written is X
   * - CEN, WEN, A (or D in a write) changes while CLK is high
     - As a setup violation, applied when CLK falls
   * - CLK high for less than 4.5 ns
     - Q or the word written is X, applied when CLK falls
   * - PD rises less than 0.3 ns before the edge, or is X
     - The access is done whole or not at all, so every bit that the access
       would change is X and the others keep their value
   * - Edge less than 6 ns after PD fell
     - Q or the word written is X

Edges with CEN high start nothing, and only the setup of CEN is checked at them.

Read access
-----------

The model's read access is the sum of five stages, each a parameter in ns, and
each starts on the edge where the one before it ends. Every edge is taken at 50%
of VDD:

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - To
   * - ``clk_to_wlen``
     - CLK rising at the pin
     - WLEN rising
   * - ``wlen_to_wordline``
     - WLEN rising
     - The selected word line rising at its far end (column 15)
   * - ``wordline_pulse``
     - The word line rising at its far end
     - SAE rising at column 15
   * - ``sae_to_so``
     - SAE rising at column 15
     - The last of the 16 columns to raise SO or SOB
   * - ``le_to_q``
     - That SO or SOB rising
     - The last Q bit crossing 50% towards its new value

``wordline_pulse`` is the dummy row's time, since the word line falls when the
dummy row reaches the far end and SAE rises after the dummy row's fall. It holds
the whole of the bit-line development. LE opens with SAE and the output latch
follows SO or SOB as soon as the amplifier decides, so ``le_to_q`` starts at the
amplifier's decision and not at LE.

How the parameters are made
---------------------------

The ``model`` bench (``benches/model/model_bench.py``, run by signoff with the
corner's models and the block netlists, the column extracted) simulates the read
path in two block decks, writes the parameter set, reads word 9 with the model in
Icarus, and reads the same word from the whole macro. It prints each stage,
``model_access_ns``, ``transistor_access_ns``, ``access_error_pct`` (100 times the
difference over the transistors' access, either way) and
``model_over_transistors_pct`` (the same with its sign, negative when the model is
faster). The locked row model_access holds the error to 10% at every corner, and
the row model_not_optimistic holds the signed figure at 0 or more.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks and loads
     - Measures
   * - ``periphery.sp``
     - The one-column slice (``spice/sram_slice.spice``): header, control,
       decoder, timing block and dummy row with the macro's wires, the far column
       extracted and the other 15 as their gate loads and extracted wire. Pins
       through 100 ohm with 80 ps edges, Q loaded as in the macro benches.
     - ``clk_to_wlen``, ``wlen_to_wordline`` and ``wordline_pulse`` at column 15,
       and the waveforms of WLEN, WLON, PRE_N, SAEN and LEI
   * - ``array.sp``
     - Decoder driving word line 9 through the macro's wire into the 16 extracted
       columns, the kit's SAE and LE drivers on the macro's wires, and Q into a
       kit flip-flop and 10 fF. WLEN, WLON, PRE_N, SAEN and LEI repeat the
       periphery deck's waveforms through 100 ohm.
     - ``sae_to_so`` and ``le_to_q`` over the 16 columns
   * - ``read.sp``
     - The whole macro with its Q loads
     - The transistors' access, CLK to the last Q bit
   * - ``read_tb.sv``
     - The model with the new parameter set
     - The model's access

The periphery stages come from one run of the slice, so the control, decoder and
timing block switch together on one header, with WLEN, WLON and SAEN driven by
their own gates and every line carrying the columns' load, as in the macro. The
array deck repeats the slice's own edges point by point, from 0.2 ns before the
clock edge, rather than straight ramps. It does so through behavioural sources,
which set no breakpoints, so that the deck takes time steps like the whole
macro's. With PWL sources it stepped about five times as finely and read 18 ps
faster than the macro from the macro's own edges at ff_hot. For each absent column the slice carries
that column's extracted wire and the gate of every device on the line, so its
periphery carries the macro's loads. Set against copies of the whole-macro read
that saved every stage edge, the slice's CLK to SAE came out 76 ps longer than the
macro's at ss_cold and 22 ps longer at ff_hot, and the array deck, driven by the
slice's edges, 10 ps and 9 ps shorter from SAE to the last Q bit, because the later
SAE leaves more time for the bit lines to develop.

Both reads preset the array from the macro benches' preset and Q to 3CA5, the
complement of word 9 (C35A), so every Q bit moves. The slice takes the presets of
its own column and of the dummy row. The bench fails when a simulation reports an
error, when any edge it looks for is missing, when WLON falls before word line 9
reaches its far end, when a column raises both or neither of SO and SOB, or when Q
does not end at C35A.

To write a parameter set into ``rtl/``, run the bench by hand with ``--install``
and the signoff variables set, or copy the set from a signoff run folder. Every
set names its writer and corner in its first line.

Results
-------

The figures below are the ``model`` bench's in the clean-clone CI run started
2026-12-25 22:25 UTC (commit 6dd0dc2), and the parameter sets in ``rtl/`` equal
those of its run folders. Each stage is given as the set holds it, rounded up to
1 ps. Times are in ns, and the last column is ``model_over_transistors_pct``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``clk_to_wlen``
     - ``wlen_to_wordline``
     - ``wordline_pulse``
     - ``sae_to_so``
     - ``le_to_q``
     - Model
     - Transistors
     - Model over transistors (%)
   * - tt
     - 0.131
     - 0.279
     - 0.690
     - 0.422
     - 0.297
     - 1.819
     - 1.8138
     - 0.29
   * - ss_cold
     - 0.193
     - 0.439
     - 1.070
     - 0.716
     - 0.490
     - 2.908
     - 2.8777
     - 1.05
   * - ff_hot
     - 0.104
     - 0.207
     - 0.513
     - 0.307
     - 0.228
     - 1.359
     - 1.3466
     - 0.92
   * - sf_cold
     - 0.163
     - 0.348
     - 0.827
     - 0.548
     - 0.377
     - 2.263
     - 2.2458
     - 0.77
   * - fs_hot
     - 0.166
     - 0.355
     - 0.898
     - 0.528
     - 0.395
     - 2.342
     - 2.3078
     - 1.48
   * - ss_hot
     - 0.194
     - 0.430
     - 1.063
     - 0.712
     - 0.506
     - 2.905
     - 2.8722
     - 1.14

The model is 0.29% (tt) to 1.48% (fs_hot) slower than the transistors at every
corner. The earlier bench, whose control and timing decks each ran alone on
their own header and drove the next block with straight ramps, gave a model 2.4%
to 3.2% faster than the transistors in the clean-clone CI run of 2026-12-25 03:56
UTC. The bench took 76 s to 98 s of CPU in the simulators a corner, about half of
it in the whole-macro read.

A delay cell added between the SAE gate's inv_4 and the SAE driver (the planted
fault ``tests/faults/se_timing_slip.patch``) moves the model and the transistors
together, so model_access still passes. The fault is caught by the slice's own
row slice_read_access (nominal process, at most 3.2 ns, which keeps 0.3 ns of the
specification's 3.5 ns for the wire that drawing the periphery adds). In the
faults of the CI run the slice read in 3.471 ns at ss_cold with the fault, against
2.904 ns without it, and at ss_hot it read in 3.577 ns but ended before its last
precharge, so that run gave no value.

The tests of the bench's measurement code run with
``python3 -m unittest discover -s tests/model``.
