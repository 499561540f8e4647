* sleep leakage of the whole macro
* The macro starts asleep after a long sleep, with VDDP at 0 V and the array
* preset, and the supply current is averaged once the header leakage has
* settled the periphery.
* Typed out by benches/typeout.py, do not edit.

.include spice/sram_column.spice
.include spice/sram16x16.spice

.include benches/macro_dut.inc

* inputs through 100 ohm, held
vclk clk_s 0 pwl(0 0)
rclk clk_s clk 100
vcen cen_s 0 pwl(0 {vdd})
rcen cen_s cen 100
vwen wen_s 0 pwl(0 {vdd})
rwen wen_s wen 100
vpd pd_s 0 pwl(0 {vdd})
rpd pd_s pd 100
va0 a0_s 0 pwl(0 0)
ra0 a0_s a0 100
va1 a1_s 0 pwl(0 0)
ra1 a1_s a1 100
va2 a2_s 0 pwl(0 0)
ra2 a2_s a2 100
va3 a3_s 0 pwl(0 0)
ra3 a3_s a3 100
vd0 d0_s 0 pwl(0 0)
rd0 d0_s d0 100
vd1 d1_s 0 pwl(0 0)
rd1 d1_s d1 100
vd2 d2_s 0 pwl(0 0)
rd2 d2_s d2 100
vd3 d3_s 0 pwl(0 0)
rd3 d3_s d3 100
vd4 d4_s 0 pwl(0 0)
rd4 d4_s d4 100
vd5 d5_s 0 pwl(0 0)
rd5 d5_s d5 100
vd6 d6_s 0 pwl(0 0)
rd6 d6_s d6 100
vd7 d7_s 0 pwl(0 0)
rd7 d7_s d7 100
vd8 d8_s 0 pwl(0 0)
rd8 d8_s d8 100
vd9 d9_s 0 pwl(0 0)
rd9 d9_s d9 100
vd10 d10_s 0 pwl(0 0)
rd10 d10_s d10 100
vd11 d11_s 0 pwl(0 0)
rd11 d11_s d11 100
vd12 d12_s 0 pwl(0 0)
rd12 d12_s d12 100
vd13 d13_s 0 pwl(0 0)
rd13 d13_s d13 100
vd14 d14_s 0 pwl(0 0)
rd14 d14_s d14 100
vd15 d15_s 0 pwl(0 0)
rd15 d15_s d15 100

* preset: asleep, array loaded
.include benches/array_preset.inc
.ic v(xmacro.vddp)=0 v(xmacro.xheader.slp)={vdd} v(xmacro.xheader.pdci)={vdd}

.control
tran 100p 20n
meas tran sleep_current avg i(vsupply) from=15n to=20n
let sleep_na_per_bit = -1e9 * sleep_current / 256
print sleep_na_per_bit
.endc
.end
