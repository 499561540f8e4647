* wake from power-down: retention, Q held asleep and the first read
* Each case starts after a long sleep, with PD high, VDDP and its nets at vddp_start,
* the array preset and Q holding the complement of word 9. PD falls at 4 ns, CEN
* falls its 1 ns setup ahead of the first access edge at 10 ns (tWAKE 6 ns), and that
* edge reads word 9, so every Q bit moves.

.include spice/sram_column.spice
.include spice/sram16x16.spice
.include benches/macro_dut.inc
.include benches/array_preset.inc
.include benches/q_asleep.inc
.include benches/cell_bits.inc

* case 0: CLK stopped low, VDDP from 0 V; 1: stopped high, from 0.5 V; 2: running, from 0 V
.param wake_case=0
.param vddp_start={wake_case == 1 ? 0.5 : 0} clock_high={wake_case == 1 ? 1 : 0} clock_running={wake_case == 2 ? 1 : 0}

* controls through 100 ohm: read word 9, D low
vpd pd_s 0 pwl(0 {vdd} 4n {vdd} 4.08n 0)
vcen cen_s 0 pwl(0 {vdd} 9n {vdd} 9.08n 0 15n 0 15.08n {vdd})
vhigh high_s 0 {vdd}
vlow low_s 0 0
rpd pd_s pd 100
rcen cen_s cen 100
rwen high_s wen 100
ra0 high_s a0 100
ra1 low_s a1 100
ra2 low_s a2 100
ra3 high_s a3 100
rd0 low_s d0 100
rd1 low_s d1 100
rd2 low_s d2 100
rd3 low_s d3 100
rd4 low_s d4 100
rd5 low_s d5 100
rd6 low_s d6 100
rd7 low_s d7 100
rd8 low_s d8 100
rd9 low_s d9 100
rd10 low_s d10 100
rd11 low_s d11 100
rd12 low_s d12 100
rd13 low_s d13 100
rd14 low_s d14 100
rd15 low_s d15 100

* clock: stopped low, stopped high until 7 ns, or running; first access edge at 10 ns
vclk_stopped clk_m 0 pwl(0 {clock_high*vdd} 7n {clock_high*vdd} 7.08n 0 10n 0
+ 10.08n {(1-clock_running)*vdd} 15n {(1-clock_running)*vdd} 15.08n 0)
vclk_running clk_s clk_m pulse(0 {clock_running*vdd} 0 80p 80p 4.92n 10n)
rclk clk_s clk 100

* preset: asleep after a long sleep
.ic v(xmacro.vddp)={vddp_start} v(xmacro.xheader.slp)={vdd} v(xmacro.xheader.pdci)={vdd}
+ v(xmacro.xctrl.acti)=0 v(xmacro.wlen)=0 v(xmacro.xtiming.fired)=0

.control
set bit_part = _b

foreach case 0 1 2
  echo "wake: case $case"
  alterparam wake_case = $case
  reset
  tran 50p 14.5n
  let vhalf = 0.5 * v(vsup)[0]
  let read_word = preset_w9

  * Q held through the sleep, 0.1 ns before the first edge
  let q_held_bits = 0
  let slowest = 0
  meas tran pd_fall when v(pd)=$&vhalf fall=1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set q = q$bit
    let weight = 2^$bit
    let value = floor(read_word / weight) - 2 * floor(read_word / (2 * weight))
    meas tran q_before find v($q) at=9.9n
    let q_held_bits = q_held_bits + ((q_before gt vhalf) eq (value eq 0))

    * wake time, PD falling to the last Q bit crossing
    meas tran q_cross when v($q)=$&vhalf td=10n
    let slowest = slowest * (slowest ge q_cross) + q_cross * (slowest lt q_cross)
  end
  let wake_time_ns = 1e9 * (slowest - pd_fall)

  * VDDP when PDC releases the periphery
  meas tran release when v(xmacro.pdc)=$&vhalf fall=1
  meas tran vddp_release find v(xmacro.vddp) at=$&release

  * retention: every cell against its preset
  let retained = 0
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let stored = preset_w$word
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let weight = 2^$bit
      let value = floor(stored / weight) - 2 * floor(stored / (2 * weight))
      meas tran cell find v(bit_w$word$bit_part$bit) at=14n
      let retained = retained + ((cell gt 0.5) eq value)
    end
  end

  echo "wake_ns = $&wake_time_ns"
  echo "bits_retained = $&retained"
  echo "q_held_bits = $&q_held_bits"
  echo "vddp_release = $&vddp_release"
end
.endc
.end
