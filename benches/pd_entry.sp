* power-down entry around accesses
* The macro starts awake with the array preset and Q holding the complement of
* word 9. Seven cases follow, 15 ns apart, each with PD rising at its own offset
* from the access edge and falling 7 ns after the edge:
*   write 3 (AAAA over 5555), PD 1.0 ns after the edge
*   write 4 (AAAA over 5555), PD 0.3 ns before the edge
*   write 6 (AAAA over 5555), PD 0.2 ns after the edge
*   read 9, PD 0.5 ns after the edge, Q checked while asleep
*   read 7, PD 0.3 ns before the edge
*   read 8, PD 0.2 ns after the edge
*   idle edge at 92 ns with CLK stopped high, PD 1.0 ns later and held

.include spice/sram_column.spice
.include spice/sram16x16.spice
.include benches/macro_dut.inc
.include benches/array_preset.inc
.include benches/q_asleep.inc
.include benches/cell_bits.inc

* clock, enables and PD through 100 ohm
vclk clk_s 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 17n 0 17.08n {vdd} 22n {vdd} 22.08n 0
+ 32n 0 32.08n {vdd} 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 52n {vdd} 52.08n 0
+ 62n 0 62.08n {vdd} 67n {vdd} 67.08n 0 77n 0 77.08n {vdd} 82n {vdd} 82.08n 0 92n 0 92.08n {vdd})
vcen cen_s 0 pwl(0 0 87n 0 87.08n {vdd})
vwen wen_s 0 pwl(0 0 42n 0 42.08n {vdd})
vpd pd_s 0 pwl(0 0 3n 0 3.08n {vdd} 9n {vdd} 9.08n 0 16.7n 0 16.78n {vdd} 24n {vdd} 24.08n 0
+ 32.2n 0 32.28n {vdd} 39n {vdd} 39.08n 0 47.5n 0 47.58n {vdd} 54n {vdd} 54.08n 0
+ 61.7n 0 61.78n {vdd} 69n {vdd} 69.08n 0 77.2n 0 77.28n {vdd} 84n {vdd} 84.08n 0 93n 0 93.08n {vdd})
rclk clk_s clk 100
rcen cen_s cen 100
rwen wen_s wen 100
rpd pd_s pd 100

* address through 100 ohm: 3, 4, 6, 9, 7, 8, changed 5 ns ahead of each edge
va0 a0_s 0 pwl(0 {vdd} 12n {vdd} 12.08n 0 42n 0 42.08n {vdd} 72n {vdd} 72.08n 0)
va1 a1_s 0 pwl(0 {vdd} 12n {vdd} 12.08n 0 27n 0 27.08n {vdd} 42n {vdd} 42.08n 0 57n 0 57.08n {vdd} 72n {vdd} 72.08n 0)
va2 a2_s 0 pwl(0 0 12n 0 12.08n {vdd} 42n {vdd} 42.08n 0 57n 0 57.08n {vdd} 72n {vdd} 72.08n 0)
va3 a3_s 0 pwl(0 0 42n 0 42.08n {vdd} 57n {vdd} 57.08n 0 72n 0 72.08n {vdd})
ra0 a0_s a0 100
ra1 a1_s a1 100
ra2 a2_s a2 100
ra3 a3_s a3 100

* write data AAAA through 100 ohm
vhigh high_s 0 {vdd}
vlow low_s 0 0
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
tran 50p 107.5n
let vhalf = 0.5 * v(vsup)[0]
let written = 43690

* Q against the words read, sampled once each case has settled
let held = preset_w9
let before_old = held
let before_new = preset_w7
let after = preset_w8
let read_held_bits = 0
let before_old_bits = 0
let before_new_bits = 0
let after_read_bits = 0
let idle_held_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set q = q$bit
  let weight = 2^$bit
  meas tran q_held find v($q) at=53.5n
  meas tran q_before find v($q) at=68.5n
  meas tran q_after find v($q) at=83.5n
  meas tran q_idle find v($q) at=107n
  let read_held_bits = read_held_bits + ((q_held gt vhalf) eq (floor(held / weight) - 2 * floor(held / (2 * weight))))
  let before_old_bits = before_old_bits + ((q_before gt vhalf) eq (floor(before_old / weight) - 2 * floor(before_old / (2 * weight))))
  let before_new_bits = before_new_bits + ((q_before gt vhalf) eq (floor(before_new / weight) - 2 * floor(before_new / (2 * weight))))
  let after_read_bits = after_read_bits + ((q_after gt vhalf) eq (floor(after / weight) - 2 * floor(after / (2 * weight))))
  let idle_held_bits = idle_held_bits + ((q_idle gt vhalf) eq (floor(after / weight) - 2 * floor(after / (2 * weight))))
end
let before_read_whole = (before_old_bits eq 16) + (before_new_bits eq 16) gt 0

* cells at the end: written words, the word written as PD rose, and every other word
let write_held_bits = 0
let after_write_bits = 0
let before_old_cells = 0
let before_new_cells = 0
let kept_bits = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let stored = preset_w$word
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let weight = 2^$bit
    let preset_bit = floor(stored / weight) - 2 * floor(stored / (2 * weight))
    let written_bit = floor(written / weight) - 2 * floor(written / (2 * weight))
    meas tran cell find v(bit_w$word$bit_part$bit) at=107n
    let one = cell gt 0.5
    if $word eq 3
      let write_held_bits = write_held_bits + (one eq written_bit)
    else
      if $word eq 6
        let after_write_bits = after_write_bits + (one eq written_bit)
      else
        if $word eq 4
          let before_old_cells = before_old_cells + (one eq preset_bit)
          let before_new_cells = before_new_cells + (one eq written_bit)
        else
          let kept_bits = kept_bits + (one eq preset_bit)
        end
      end
    end
  end
end
let before_write_whole = (before_old_cells eq 16) + (before_new_cells eq 16) gt 0

* asleep after the idle edge
meas tran pdc_idle find v(xmacro.pdc) at=107n
let idle_sleep = pdc_idle gt vhalf

print write_held_bits before_write_whole after_write_bits kept_bits before_new_cells
print read_held_bits before_read_whole after_read_bits idle_sleep idle_held_bits before_new_bits
.endc
.end
