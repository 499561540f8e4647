* model bench: read of word 9 through the slice, CLK to SAE

* The slice holds the whole periphery, the dummy row and the macro's wires, with
* the far column extracted and the other 15 as their gate loads and wire.
.include spice/sram_slice.spice

* supply through 1 ohm, Q loaded as in the macro benches
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0
vload vdd_load 0 {vdd}
xslice clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q15 pd vdd vss sram_slice
xcapture15_n qd15 q15 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture15_p qd15 q15 vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u
cwire_q15 q15 vss 10f

* clock edge at 1 ns, inputs through 100 ohm
vclk clk_s 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
rclk clk_s clk 100
vlow low_s 0 0
vhigh high_s 0 {vdd}
rcen low_s cen 100
rwen high_s wen 100
rpd low_s pd 100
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

* awake and idle, the far column and the dummy row preset as in the macro benches
.ic v(xslice.xheader.slp)=0 v(xslice.xheader.pdci)=0 v(xslice.xctrl.acti)=0 v(xslice.wlen)=0
+ v(xslice.xtiming.fired)=0
.include slice_ic.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(xslice.wlen) v(xslice.wlon) v(xslice.pre_n) v(xslice.xtiming.saen) v(xslice.xtiming.lei) v(xslice.wl9_c15) v(xslice.sae_c15)
tran 50p 6n
wrdata periphery.txt v(clk) v(xslice.wlen) v(xslice.wlon) v(xslice.pre_n) v(xslice.xtiming.saen) v(xslice.xtiming.lei) v(xslice.wl9_c15) v(xslice.sae_c15)
.endc
.end
