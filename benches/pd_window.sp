* power-down window around an enabled edge
* PD rises offset ns after a write edge at 2 ns (AAAA over 5555 in word 4) and
* again after a read edge at 17 ns (word 8, the complement of the word on Q), and
* falls 7 ns after each edge. scripts/pd_window.sh sweeps offset.

.include spice/sram_column.spice
.include spice/sram16x16.spice
.include benches/macro_dut.inc
.include benches/array_preset.inc
.include benches/q_asleep.inc
.include benches/cell_bits.inc

.param offset=0

* clock, enables and PD through 100 ohm
vclk clk_s 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 17n 0 17.08n {vdd} 22n {vdd} 22.08n 0)
vcen cen_s 0 0
vwen wen_s 0 pwl(0 0 9.5n 0 9.58n {vdd})
vpd pd_s 0 pwl(0 0 {2e-9 + offset} 0 {2.08e-9 + offset} {vdd} 9n {vdd} 9.08n 0
+ {17e-9 + offset} 0 {17.08e-9 + offset} {vdd} 24n {vdd} 24.08n 0)
rclk clk_s clk 100
rcen cen_s cen 100
rwen wen_s wen 100
rpd pd_s pd 100

* address through 100 ohm: 4, then 8
vhigh high_s 0 {vdd}
vlow low_s 0 0
va2 a2_s 0 pwl(0 {vdd} 9.5n {vdd} 9.58n 0)
va3 a3_s 0 pwl(0 0 9.5n 0 9.58n {vdd})
ra0 low_s a0 100
ra1 low_s a1 100
ra2 a2_s a2 100
ra3 a3_s a3 100

* write data AAAA through 100 ohm
rd0 low_s d0 100
rd1 high_s d1 100
rd2 low_s d2 100
rd3 high_s d3 100
rd4 low_s d4 100
rd5 high_s d5 100
rd6 low_s d6 100
rd7 high_s d7 100
rd8 low_s d8 100
rd9 high_s d9 100
rd10 low_s d10 100
rd11 high_s d11 100
rd12 low_s d12 100
rd13 high_s d13 100
rd14 low_s d14 100
rd15 high_s d15 100

* preset: awake and idle
.ic v(xmacro.xheader.slp)=0 v(xmacro.xheader.pdci)=0 v(xmacro.xctrl.acti)=0 v(xmacro.wlen)=0
+ v(xmacro.xtiming.fired)=0

.control
set bit_part = _b
tran 50p 32n
let vhalf = 0.5 * v(vsup)[0]
let written = 43690
let old_q = 15525
let new_q = preset_w8

* word 4: old or new, and whole
let old_cells = 0
let new_cells = 0
let stored = preset_w4
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let weight = 2^$bit
  meas tran cell find v(bit_w4$bit_part$bit) at=31.5n
  let one = cell gt 0.5
  let old_cells = old_cells + (one eq (floor(stored / weight) - 2 * floor(stored / (2 * weight))))
  let new_cells = new_cells + (one eq (floor(written / weight) - 2 * floor(written / (2 * weight))))
end
let write_done = new_cells eq 16
let write_whole = (old_cells eq 16) + (new_cells eq 16) gt 0

* Q after the read: old or new, and whole
let old_bits = 0
let new_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set q = q$bit
  let weight = 2^$bit
  meas tran q_end find v($q) at=31.5n
  let one = q_end gt vhalf
  let old_bits = old_bits + (one eq (floor(old_q / weight) - 2 * floor(old_q / (2 * weight))))
  let new_bits = new_bits + (one eq (floor(new_q / weight) - 2 * floor(new_q / (2 * weight))))
end
let read_done = new_bits eq 16
let read_whole = (old_bits eq 16) + (new_bits eq 16) gt 0

print write_whole write_done new_cells read_whole read_done new_bits
.endc
.end
