* start sequence from the worst power-up state
* The access latch starts set and the power-down latch clear, the state in which PD
* is ignored and the bit lines are never precharged. The datasheet's start sequence
* follows: PD high, one CLK edge with CEN high at 3 ns, PD low at 10 ns. The first
* access edge comes tWAKE later, at 16 ns: read 9, write AAAA to word 6, read 6.

.include spice/sram_column.spice
.include spice/sram16x16.spice
.include benches/macro_dut.inc
.include benches/array_preset.inc
.include benches/q_asleep.inc

* clock, enables and PD through 100 ohm
vclk clk_s 0 pwl(0 0 3n 0 3.08n {vdd} 8n {vdd} 8.08n 0 16n 0 16.08n {vdd} 21n {vdd} 21.08n 0
+ 26n 0 26.08n {vdd} 31n {vdd} 31.08n 0 36n 0 36.08n {vdd} 41n {vdd} 41.08n 0)
vcen cen_s 0 pwl(0 {vdd} 15n {vdd} 15.08n 0)
vwen wen_s 0 pwl(0 {vdd} 21n {vdd} 21.08n 0 31n 0 31.08n {vdd})
vpd pd_s 0 pwl(0 {vdd} 10n {vdd} 10.08n 0)
rclk clk_s clk 100
rcen cen_s cen 100
rwen wen_s wen 100
rpd pd_s pd 100

* address 9, then 6, through 100 ohm
vaddress_odd odd_s 0 pwl(0 {vdd} 21n {vdd} 21.08n 0)
vaddress_even even_s 0 pwl(0 0 21n 0 21.08n {vdd})
ra0 odd_s a0 100
ra1 even_s a1 100
ra2 even_s a2 100
ra3 odd_s a3 100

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

* worst power-up state: access latch set, power-down and timing latches clear
.ic v(xmacro.xctrl.acti)={vdd} v(xmacro.xheader.pdci)=0 v(xmacro.xheader.slp)=0 v(xmacro.wlen)=0
+ v(xmacro.xtiming.fired)=0

.control
tran 50p 44n
let vhalf = 0.5 * v(vsup)[0]

* asleep after the idle edge, before PD falls
meas tran pdc_start find v(xmacro.pdc) at=9.5n
let powerup_sleep = pdc_start gt vhalf

* both reads, against word 9 and AAAA
let first = preset_w9
let written = 43690
let read_bits = 0
let write_read_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set q = q$bit
  let weight = 2^$bit
  meas tran q_first find v($q) at=25.5n
  meas tran q_second find v($q) at=43.5n
  let read_bits = read_bits + ((q_first gt vhalf) eq (floor(first / weight) - 2 * floor(first / (2 * weight))))
  let write_read_bits = write_read_bits + ((q_second gt vhalf) eq (floor(written / weight) - 2 * floor(written / (2 * weight))))
end
print powerup_sleep read_bits write_read_bits
.endc
.end
