* whole macro: eight cycles on words 0 and 15
* Write C35A to word 0 and 3CA5 to word 15, read both, write them swapped and read
* them back in the other order. Q starts at 3CA5, so every read moves every Q bit and
* access is the last bit of each read. The second pair of writes flips every cell of
* both words.

.include spice/sram_column.spice
.include spice/sram16x16.spice
.include benches/macro_dut.inc
.include benches/array_preset.inc
.include benches/q_asleep.inc

* clock and enables through 100 ohm, edges at 2 ns and every 10 ns after
vclk clk_s 0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
vcen cen_s 0 0
vpd pd_s 0 0
vwen wen_s 0 pwl(0 0 17n 0 17.08n {vdd} 37n {vdd} 37.08n 0 57n 0 57.08n {vdd})
rclk clk_s clk 100
rcen cen_s cen 100
rpd pd_s pd 100
rwen wen_s wen 100

* address 0, 15, 0, 15, 0, 15, 15, 0 through 100 ohm
vaddress address_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd}
+ 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 67n {vdd} 67.08n 0)
ra0 address_s a0 100
ra1 address_s a1 100
ra2 address_s a2 100
ra3 address_s a3 100

* data C35A, then 3CA5 from 7 ns, then C35A from 47 ns, through 100 ohm
vdata_one one_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
vdata_zero zero_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd0 zero_s d0 100
rd1 one_s d1 100
rd2 zero_s d2 100
rd3 one_s d3 100
rd4 one_s d4 100
rd5 zero_s d5 100
rd6 one_s d6 100
rd7 zero_s d7 100
rd8 one_s d8 100
rd9 one_s d9 100
rd10 zero_s d10 100
rd11 zero_s d11 100
rd12 zero_s d12 100
rd13 zero_s d13 100
rd14 one_s d14 100
rd15 one_s d15 100

* preset: awake and idle
.ic v(xmacro.xheader.slp)=0 v(xmacro.xheader.pdci)=0 v(xmacro.xctrl.acti)=0 v(xmacro.wlen)=0
+ v(xmacro.xtiming.fired)=0

.control
tran 50p 82n
let vhalf = 0.5 * v(vsup)[0]
let data = 50010
let inverse = 15525

* reads at 22, 32, 62 and 72 ns: bits sampled 1 ns before the next edge, and access
let bits_correct = 0
let access = 0
let vddp_min = v(vsup)[0]
foreach edge 22 32 62 72
  let cycle = ($edge - 2) / 10
  let rise = cycle + 1
  let expected = data * (floor(cycle / 2) * 2 eq cycle) + inverse * (floor(cycle / 2) * 2 ne cycle)
  let start = $edge * 1e-9
  let sample = start + 9e-9
  let settled = start + 5e-9
  meas tran clock_cross when v(clk)=$&vhalf rise=$&rise
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set q = q$bit
    let weight = 2^$bit
    let value = floor(expected / weight) - 2 * floor(expected / (2 * weight))
    meas tran q_sample find v($q) at=$&sample
    let bits_correct = bits_correct + ((q_sample gt vhalf) eq value)
    meas tran q_cross when v($q)=$&vhalf td=$&start
    let edge_to_q = q_cross - clock_cross
    let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
  end

  * VDDP droop while the read runs
  meas tran vddp_low min v(xmacro.vddp) from=$&start to=$&settled
  let vddp_min = vddp_min * (vddp_min le vddp_low) + vddp_low * (vddp_min gt vddp_low)
end
let access_ns = 1e9 * access
let vddp_droop_pct = 100 * (1 - vddp_min / v(vsup)[0])

* write flips at 42 ns (word 0) and 52 ns (word 15), where every bit changes, from
* the word line at each column to that cell's storage-node crossing
let flip = 0
foreach row 0 15
  let start = (42 + 10 * $row / 15) * 1e-9
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set word_line = xmacro.wl{$row}_c{$column}
    set cell = xmacro.xcolumn{$column}.xcell{$row}
    meas tran wl_rise when v($word_line)=$&vhalf rise=1 td=$&start
    meas tran cell_cross when v({$cell}_q)=v({$cell}_qb) cross=1 td=$&start
    let cell_flip = cell_cross - wl_rise
    let flip = flip * (flip ge cell_flip) + cell_flip * (flip lt cell_flip)
  end
end
let flip_ns = 1e9 * flip

* supply power over every cycle
meas tran supply_current avg i(vsupply) from=2n to=82n
let power_uw = -1e6 * supply_current * v(vsup)[0]
print bits_correct access_ns vddp_droop_pct power_uw flip_ns
.endc
.end
