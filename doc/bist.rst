March C- self-test
==================

``sram_bist`` (``rtl/sram_bist.sv``) tests sram16x16 with March C- and reports
whether the array passed and which address failed first. It sits between the
system and the macro. While it runs, it drives the macro's CEN, WEN, A and D itself,
and at all other times it passes the system's own inputs straight through. It runs
on the macro's CLK at 100 MHz.

Ports
-----

========================  =========  ===================================================
Port                      Direction  Function
========================  =========  ===================================================
clock                     input      The macro's CLK
reset_n                   input      Reset, active low. Asserting it clears every register
                                     at once. Its release takes effect after two rising
                                     edges.
start                     input      A rising edge of start, sampled at a rising edge of
                                     clock, begins a run. It is ignored during a run,
                                     and a start held high through reset begins none.
first_address[3:0]        input      First word of the range, sampled with start
last_address[3:0]         input      Last word of the range, sampled with start
busy                      output     High from the edge that samples start until done rises
done                      output     High once a run has finished, until the next start
pass                      output     High with done when every read matched
failing_address[3:0]      output     Address of the first read that did not match, 0 when
                                     pass is high
system_cen, system_wen    input      The system's CEN and WEN
system_address[3:0]       input      The system's A
system_data[15:0]         input      The system's D
macro_cen, macro_wen      output     CEN and WEN to the macro
macro_address[3:0]        output     A to the macro
macro_data[15:0]          output     D to the macro
macro_q[15:0]             input      Q from the macro
========================  =========  ===================================================

After reset every output is known. busy, done, pass and failing_address are low,
and the macro's inputs follow the system's.

Test sequence
-------------

A run applies the six March C- elements to the range with solid backgrounds
(0x0000 and 0xFFFF):

=======  =========  =============================  ========================
Element  Order      Operations on each word        Cycles for n words
=======  =========  =============================  ========================
1        up         write 0x0000                   n
2        up         read 0x0000, write 0xFFFF      2n
3        up         read 0xFFFF, write 0x0000      2n
4        down       read 0x0000, write 0xFFFF      2n
5        down       read 0xFFFF, write 0x0000      2n
6        up         read 0x0000                    n
=======  =========  =============================  ========================

Up runs from first_address to last_address and down runs the other way. The range
is taken modulo 16, so a first address above the last wraps through 15 to 0 (14 to
1 tests words 14, 15, 0 and 1). A run of n words issues one access per cycle and
raises done 10n + 2 rising edges after the edge that sampled start, which is
162 cycles (1.62 us) for the whole array.

The reported address belongs to the first read of the run that did not match, in
test order. Faults that show in the same element are therefore reported at the
lowest address in an up element and the highest in a down element. In simulation
a Q bit that is X or Z counts as a mismatch, so an unknown read gives a known fail
with its address instead of an unknown pass.

Timing
------

The controller launches the macro's inputs from flip-flops on the falling edge of
clock, so each access is set up half a cycle before the rising edge that the macro
latches and held until the following falling edge. The multiplexer also switches on
a falling edge. Read data is sampled at the rising edge after the read, one cycle
after the macro latched it. Two cycles at the end of a run let the last read reach
the compare before done rises.

The constraints (``flow/sram_bist.sdc``) follow the macro's interface:

=================================  ============================================
Ports                              Constraint
=================================  ============================================
clock                              10 ns period
tester and system inputs           0 ns to 2.0 ns after the falling edge
macro_q                            1.4 ns to 3.5 ns after the rising edge
macro_cen, macro_wen, A, D         1.0 ns setup before the rising edge, held
                                   until the falling edge (hold of -5.0 ns)
busy, done, pass, failing_address  1.0 ns setup before the rising edge
=================================  ============================================

Using it
--------

The macro must have been through its start sequence (PD raised, one idle edge, PD
lowered and tWAKE waited) and PD must stay low during the run. To test the array:

#. Release reset_n and wait two clock cycles.
#. Set first_address and last_address (0 and 15 for the whole array).
#. Raise start on a falling edge of clock and keep it high for at least one cycle.
   start must have been low at the previous rising edge. While reset_n is low,
   start counts as high, so a start held high through reset must fall and rise
   again before a run begins.
#. Wait for done, then read pass and failing_address. They hold until the next run.
#. Lower start before the next run.

The system's accesses still reach the macro up to the edge that samples start, and
again from the falling edge after done rises. An access that the system presents
at a rising edge while busy is high is dropped.

Verification
------------

Three benches in ``signoff/sram16x16.toml`` check the controller on its own, and
none depends on a process corner. The bist_macro bench runs it on the transistor
macro.

====================  ===============================  ==============================
Bench                 Command                          Figures
====================  ===============================  ==============================
bist                  ``bash tb/run_bist.sh``          failures, listed_misses, cases
bist_reset            ``bash tb/run_bist_reset.sh``    unknown_outputs
bist_flow             ``bash flow/run_flow.sh``        route_violations,
                                                       slack_slow_ns, slack_fast_ns
====================  ===============================  ==============================

Each script writes into ``$SIGNOFF_DIR`` when signoff runs it, or else into
``build/bist``, ``build/bist_reset`` and ``build/flow``. You can run one with
``signoff sim signoff/sram16x16.toml bist``.

Testbench around the timed model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tb/bist_tb.sv`` connects the controller to ``sram16x16_model`` (with its tt
parameter set) and runs every case in ``tests/cases/bist_faults.txt``. The file
gives each case's range, whether the system is idle or makes a random access in
every cycle, the fault and the expected verdict. Faults are placed in the model's
array by hierarchical access after every falling edge of CLK, which comes after any
write of that cycle, so the model itself carries no fault switch. A case fails when
its verdict or address differs from the file, when done does not rise within 400
cycles, when pass or failing_address is unknown, when the model has marked a word of
the range unknown (its response to a setup, hold or pulse-width violation, the
cells of an unknown fault left out), or when the system's inputs do not reach the
macro after done. A case of kind held first asserts reset_n for two cycles with
start high and keeps start high for eight cycles after the release. It fails when
busy or done rises in that time, and then runs from a start edge like any other.
The script stops with an
error when a file is missing, a case line cannot be parsed or the simulation runs
past 40,000 cycles.

The cases and their results in the run of ``signoff sim signoff/sram16x16.toml
bist``, Icarus Verilog 13.0:

=====================================  =======  ========  =====================
Cases                                  Range    System    Result
=====================================  =======  ========  =====================
Good memory                            0-15     idle      pass, as expected
Good memory                            4-11     idle      pass, as expected
Good memory                            0-15     busy      pass, as expected
Good memory                            5-9      busy      pass, as expected
Stuck-at-0 at words 0, 7, 15           0-15     idle      fail at 0, 7, 15
Stuck-at-1 at words 0, 8, 15           0-15     idle      fail at 0, 8, 15
Stuck-at-1 at words 11 and 5           0-15     idle      fail at 5
Stuck-at-0 at words 13 and 2           0-15     idle      fail at 2
Rising transition blocked, word 6      0-15     idle      fail at 6
Falling transition blocked, word 10    0-15     idle      fail at 10
Six coupling faults, word a to a+1     0-15     idle      fail at a+1 each
Rising write in 8 forces 0 into 7      0-15     idle      fail at 7
Stuck-at-0 at word 3                   3-12     idle      fail at 3
Stuck-at-1 at word 12                  3-12     idle      fail at 12
Stuck-at-1 at words 2 and 14           3-12     idle      pass (outside range)
Rising write in 6 forces 1 into 7      5-9      busy      fail at 7
Stuck-at-0 at word 6                   6-6      idle      fail at 6
Stuck-at-1 at words 0 and 5            14-1     idle      fail at 0
Stuck-at-0 at word 9                   0-15     busy      fail at 9
Two coupling faults inside one word    0-15     idle      fail at 6, fail at 11
Unknown cell at word 9                 0-15     idle      fail at 9
Unknown cells at words 11 and 5        0-15     idle      fail at 5
Unknown cells at words 2 and 14        3-12     idle      pass (outside range)
Start held through reset, good memory  0-15     idle      no run in reset, pass
Start held through reset, stuck-at-1   0-15     idle      no run in reset, fail
at word 8                                                 at 8
Two coupling faults inside one word    0-15     idle      pass, listed misses
=====================================  =======  ========  =====================

All 37 cases ran. 35 gave the expected result and two are listed misses, so the
bench printed ``failures = 0`` and ``listed_misses = 2``. The controller before
the changes for unknown reads and held starts failed four of them: both cases with
an unknown cell in the range ended with pass unknown and address 0, and in both
held cases the held start began a run as soon as reset was released. The listed misses are
coupling faults between two bits of one word in which the aggressor's transition
forces the value that the same write puts into the victim (rising forces 1,
falling forces 0). Solid backgrounds always write both bits alike, so March C-
with these backgrounds cannot see them. The two opposite faults inside one word are
caught.

Reset test
~~~~~~~~~~

``tb/bist_reset_tb.sv`` drives the system inputs, holds start low and leaves
macro_q unknown (as the macro's Q is before its first read). It checks every output
for X or Z with reset asserted before the first clock edge, after four cycles in
reset, at every half cycle for eight cycles after the release, and after the system
inputs change. The run of ``signoff sim signoff/sram16x16.toml bist_reset`` printed
``unknown_outputs = 0``.

OpenROAD flow
~~~~~~~~~~~~~

``flow/run_flow.sh`` runs the stock OpenROAD flow for ihp-sg13g2 on
``flow/config.mk`` with two cores and repair at the slow and fast library corners.
It then times the final netlist with the flow's extracted parasitics in OpenSTA, one
corner at a time, with a derate of 0.95 early and 1.05 late. The same parasitics
serve both corners, because the platform provides one extraction rules file. Each
slack is the worse of setup and hold. The run of ``signoff sim
signoff/sram16x16.toml bist_flow`` gave:

==============================  ============================================
Figure                          Result
==============================  ============================================
Routing violations              0
Slack, slow (1.08 V, 125 C)     0.297 ns, hold, reset synchroniser's second
                                stage. Worst setup 1.499 ns, start to
                                address[0]
Slack, fast (1.32 V, -40 C)     0.126 ns, hold, the same path. Worst setup
                                1.801 ns, system_data[2] to macro_data[2]
Hold at the macro pins          0.341 ns slow, 0.145 ns fast, system_data[0]
                                to macro_data[0]
Cells                           245 after synthesis, 351 after repair and
                                clock tree (43 flip-flops), without fill
Area                            4912 um2 of cells in a 11532 um2 core
Run time                        102 s of flow on two cores
==============================  ============================================

Planted fault
~~~~~~~~~~~~~

``tests/faults/bist_compare_inverted.patch`` inverts the compare of the fifth
element (down, read 0xFFFF, write 0x0000), which then expects 0x0000. Applied
with ``patch -p1`` to a copy of the tree, it made the bist bench print
``failures = 11``. The four good-memory cases, the held case on a good memory and
the two cases with faults outside the range failed at the last address of their
range. The two coupling faults that March C- first sees in the fifth or sixth
element, and the two listed misses, were reported at address 15.
