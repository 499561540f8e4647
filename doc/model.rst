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
path in three block decks, writes the parameter set, reads word 9 with the model
in Icarus, and reads the same word from the whole macro. It prints each stage,
``model_access_ns``, ``transistor_access_ns`` and ``access_error_pct``, which is
100 times the difference over the transistors' access. The locked row
model_access holds it to 10% at every corner.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks and loads
     - Measures
   * - ``ctrl.sp``
     - Control and header, with the decoder and the timing block on WLEN and the
       latched address. Pins through 100 ohm with 80 ps edges.
     - ``clk_to_wlen``, and the edges of WLEN and PRE_N
   * - ``se_timing.sp``
     - Timing block with the macro's dummy row and wire, the decoder on WLEN and
       WLON, and the slice's gate estimate on SAE and LE
     - WLEN to SAEN, and the edges of WLON, SAEN and LEI
   * - ``array.sp``
     - Decoder driving word line 9 through the macro's wire into the 16 extracted
       columns, the kit's SAE and LE drivers on the macro's wires, and Q into a
       kit flip-flop and 10 fF
     - ``wlen_to_wordline``, SAEN to SAE, ``sae_to_so`` and ``le_to_q``
   * - ``read.sp``
     - The whole macro with its Q loads
     - The transistors' access, CLK to the last Q bit
   * - ``read_tb.sv``
     - The model with the new parameter set
     - The model's access

``wordline_pulse`` is the timing deck's WLEN to SAEN, plus SAEN to SAE, less
``wlen_to_wordline``. Each block inside the read path is driven through 100 ohm
by a ramp that has the 20% to 80% time of the edge that the block before it gave,
placed at that edge's 50% time. WLEN, WLON, SAEN, LEI and PRE_N are driven so.
With 80 ps edges on WLEN and SAEN instead, the model came out 3.7% faster than
the transistors at tt, because the real WLEN and SAEN edges are slower.

Both reads preset the array from the macro benches' preset and Q to 3CA5, the
complement of word 9 (C35A), so every Q bit moves. The bench fails when a
simulation reports an error, when any edge it looks for is missing, when a column
raises both or neither of SO and SOB, or when Q does not end at C35A.

To write a parameter set into ``rtl/``, run the bench by hand with ``--install``
and the signoff variables set, or copy the set from a signoff run folder. Every
set names its writer and corner in its first line.

Results
-------

The figures below are those of the clean-clone CI run started 2026-12-25 03:56 UTC.
Times are in ns.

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
     - Error (%)
   * - tt
     - 0.2066
     - 0.3864
     - 0.6457
     - 0.4117
     - 0.2903
     - 1.941
     - 2.002
     - 3.0
   * - ss_cold
     - 0.3228
     - 0.6145
     - 1.0037
     - 0.7000
     - 0.4874
     - 3.128
     - 3.230
     - 3.2
   * - ff_hot
     - 0.1612
     - 0.2973
     - 0.4866
     - 0.2956
     - 0.2196
     - 1.460
     - 1.508
     - 3.2
   * - sf_cold
     - 0.2730
     - 0.5170
     - 0.7916
     - 0.5508
     - 0.3745
     - 2.507
     - 2.580
     - 2.8
   * - fs_hot
     - 0.2604
     - 0.4915
     - 0.8146
     - 0.5263
     - 0.3944
     - 2.487
     - 2.549
     - 2.4

The model is 2.4% to 3.2% faster than the transistors at every corner. Before
the sense amplifier's last change, a copy of the whole-macro read at tt that saved
the stage edges put the model's 43 ps shortfall between WLEN and SAE, that is in
the decoder and the dummy row's path, and the other stages within 3 ps. In the CI
run the bench took 151 s to 188 s of CPU a corner, 57% to 67% of it in the
whole-macro read, most of that in its operating point.

A delay cell added between the SAEN gate and the SAE driver (the planted fault
``tests/faults/se_timing_slip.patch``) moves the model and the transistors
together, so model_access still passes and the fault is caught by the macro's
read_access at ss_cold. The model and transistor columns below come from the
model bench on a patched copy of the design before the sense amplifier's last
change, and the macro bench's access from the faults of the clean-clone CI run
started 2026-12-25 03:56 UTC:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, with the fault
     - Transistors, with the fault
     - Error (%)
     - Macro bench access
   * - tt
     - 2.339
     - 2.382
     - 1.8
     -
   * - ss_cold
     - 3.634
     - 3.727
     - 2.5
     - 3.678, over the 3.5 ns limit

The tests of the bench's measurement code run with
``python3 -m unittest discover -s tests/model``.
