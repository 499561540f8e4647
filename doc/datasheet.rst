sram16x16 datasheet
===================

sram16x16 is a synchronous single-port static RAM of 16 words by 16 bits for IHP
SG13G2, built of 6T cells on sg13_lv devices. It reads with small-swing bit lines,
keeps its data in power-down behind a PMOS header, and wakes within 10 ns. A March
C- self-test controller (``rtl/sram_bist.sv``) sits beside it for the production
tester.

Features
--------

- 256 bits, 16 words of 16 bits, no column multiplexer
- One access per rising CLK edge, rated at 100 MHz
- Read access of 3.5 ns at most over the whole range (1.08 V to 1.32 V, -40 C to 125 C)
- Self-timed word-line pulse from a dummy row, so the bit lines leave precharge only
  as far as the sense amplifier needs
- Power-down (PD) that keeps the array and Q on VDD and switches off the periphery
- Wake to the first access edge in tWAKE = 6 ns
- Timed SystemVerilog model (``rtl/sram16x16_model.sv``) with one parameter set a corner
- March C- self-test over any address range, with pass and the first failing address

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. An access starts on the rising edge.
   * - CEN
     - input
     - Chip enable, active low, latched at the rising edge. An edge with CEN high starts nothing.
   * - WEN
     - input
     - Write enable, active low, latched at the rising edge
   * - A[3:0]
     - input
     - Word address, latched at the rising edge
   * - D[15:0]
     - input
     - Write data, latched at the rising edge
   * - Q[15:0]
     - output
     - Read data. Q holds the last word read, between reads and through power-down.
   * - PD
     - input
     - Power-down, active high, asynchronous
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

Operation
---------

The input latches are open while CLK is low and close on the rising edge, so the
address decodes before the edge. In a read the word appears on Q one access time
after the edge and stays there until the next read. In a write the word line stays
up for a longer tap of the same timing chain, about 3.5 ns at the slowest corner,
so CLK must stay high at least 4.5 ns. An edge with CEN high starts nothing.

PD is captured on VDD and takes effect once the access in progress has ended. The
word lines are then clamped, the periphery's supply VDDP decays behind the header,
and the cells and the output latches stay on VDD. When PD falls the header
recharges VDDP, and the first access edge may come tWAKE later.

After power-up, apply the start sequence before the first access: raise PD, give
one rising CLK edge with CEN high, then lower PD and wait tWAKE. The control
latches settle in an arbitrary state when VDD ramps, and the idle edge and the
sleep clear them.

Timing
------

::

                 tSU     tCH (min)
               |<--->|<----------->|
    CLK   _____|     +-------------+_____________+-------
                     |
    CEN,WEN,A,D ==X=======VALID=====X===============
                     |<-- tACC -->|
    Q     ===========OLD===========X====NEW WORD========

    PD    ______/~~~~~~~~~~~~~~~~~~~~~~~~~\____________
                                          |<- tWAKE ->| next access edge

.. list-table::
   :header-rows: 1

   * - Symbol
     - Parameter
     - Min
     - Max
     - Unit
   * - tCYC
     - CLK period
     - 10
     -
     - ns
   * - tSU
     - CEN, WEN, A, D stable before the rising CLK edge
     - 1.0
     -
     - ns
   * - tH
     - CEN, WEN, A, D stable after the rising CLK edge (until CLK falls)
     - tCH
     -
     - ns
   * - tCH
     - CLK high
     - 4.5
     -
     - ns
   * - tACC
     - Rising CLK to the last Q bit valid
     -
     - 3.5
     - ns
   * - tPD
     - PD rising ahead of an enabled edge for that access not to start
     - 0.3
     -
     - ns
   * - tWAKE
     - PD falling to the first access edge
     - 6.0
     -
     - ns

PD may rise at any time. With PD less than tPD ahead of an enabled edge, that access
is done whole or not at all, and the timed model marks its result unknown. The
timed model drives X on Q for a setup or hold violation, a CLK high shorter than
tCH, PD inside tPD before an enabled edge, and an access before tWAKE.

Characterisation
----------------

Every figure below comes from the clean-clone CI run started 2026-12-25 22:25 UTC at commit 6dd0dc2, at the corners tt, ss_cold, ff_hot, sf_cold, fs_hot and ss_hot. The macro's 16 columns and the slice's
column are the drawn column's extraction (capacitance only), and the sense
amplifier's offset is that of its own drawn extraction. The decoder, control,
sense-enable timing, header and dummy row are schematic netlists; each line that
crosses an absent column carries that column's extracted wire and gates, and the
dummy row a real row's extracted wire. signoff labels these rows "on the
schematic". Each entry is the
worst figure at that corner, and the worst of 30 mismatch samples where the row
has samples. The model rows compare the timed model with a read of the whole macro
at the same corner, and the self-test rows run no process corner.

.. include:: datasheet_rows.rst

Read access at each corner, the whole macro's (``macro`` bench) beside the timed
model's and the ``model`` bench's own read of the whole macro:

.. image:: read_access.png

A read at ss_cold in the one-column slice, with the extracted column at the far
end of the word line (``benches/plots/plot_read.sp``, nominal process):

.. image:: read_waveforms.png

The bit-line differential at SAE over the 30 mismatch samples of every corner,
from the slice runs of the clean-clone CI run started 2026-12-25 22:25 UTC:

.. image:: bl_differential.png

The cell's butterfly curves in the read condition at fs_hot, the corner of the
smallest noise margin, for the nominal cell (``benches/plots/plot_butterfly.sp``):

.. image:: read_butterfly.png

Power and leakage
-----------------

With alternating reads and writes at 100 MHz at tt (1.2 V, 27 C) the macro draws
372.7 uW from VDD (``macro_tt`` bench), against the limit of 400 uW. In that
pattern D changes in every cycle: each read cycle puts on D a word that toggles
half of its bits on the way to the next write, so each D bit rises 0.254 times a
cycle, about the 0.25 of random data. Asleep at
ff_hot (1.32 V, 125 C) it leaks 18.0 nA a bit, 4.6 uA for the 256 bits
(``leakage`` bench), against the stretch aim of 5 nA a bit, which is not met. The
design notes split the leakage into cells, header and the rest of the periphery.

Wake
----

The wake sequence at ss_cold, from a sleep that has taken VDDP to 0 V, with CLK
stopped low (``benches/plots/plot_wake.sp``). PDC is released once VDDP has
recovered, and the first read's Q follows:

.. image:: wake_waveforms.png

Layout
------

One column is drawn: 16 cells, precharge, write driver, sense amplifier and output
latch in 3.0 um by 115.2 um (345.6 um2), so the 16 columns take 5,529 um2. The
decoder, control, timing and header are not drawn, and the macro's area is not
given here. The column passes the kit's DRC deck and LVS against its schematic.

.. image:: column_layout.png

The sense amplifier's schematic (``xschem/sram_sense_amp.sch``), a current-mirror
first stage feeding a StrongARM latch:

.. image:: sense_amp.png

The plots are drawn by ``doc/plots/make_plots.sh`` and ``doc/plot_column_layout.py``,
and the table by ``doc/plots/rows_table.py``.
