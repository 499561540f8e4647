* whole macro under the March C- controller
* The controller runs in Icarus through d_cosim on one word (6) of the macro and
* is stopped at done. Its pins reach the macro through bridges and kit buffers.

.include spice/sram_column.spice
.include spice/sram16x16.spice
.include benches/macro_dut.inc
.include benches/array_preset.inc
.include benches/q_asleep.inc

* clock, reset, start and PD through 100 ohm
* The controller's reset synchroniser takes two edges and start is sampled at the
* third. These three edges start no access, so they come 2 ns apart to save
* simulated time, and from the third on the clock runs at 100 MHz with 80 ps edges.
vclk clk_s 0 pwl(0 0 1.5n 0 1.58n {vdd} 2.5n {vdd} 2.58n 0 3.5n 0 3.58n {vdd} 4.5n {vdd} 4.58n 0
+ 5.5n 0 5.58n {vdd} 10.5n {vdd} 10.58n 0 15.5n 0 15.58n {vdd}) r=5.58n
vreset reset_s 0 pwl(0 0 1n 0 1.08n {vdd})
vstart start_s 0 pwl(0 0 4.5n 0 4.58n {vdd} 14.5n {vdd} 14.58n 0)
vpd pd_s 0 0
rclk clk_s clk 100
rreset reset_s reset_n 100
rstart start_s start 100
rpd pd_s pd 100

* controller, with its bridges
* Bridge delays are 10 ps in and a 50 ps edge out, so the kit buffers set the edges
* that the macro's pins see.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model march d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist_macro/bist_macro.vvp"]
ain [clk reset_n start q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [clk_l reset_l start_l ql15 ql14 ql13 ql12 ql11 ql10 ql9 ql8 ql7 ql6 ql5 ql4 ql3 ql2 ql1 ql0] to_logic
acontroller [clk_l reset_l start_l ql15 ql14 ql13 ql12 ql11 ql10 ql9 ql8 ql7 ql6 ql5 ql4 ql3 ql2 ql1 ql0]
+ [cen_l wen_l a3_l a2_l a1_l a0_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l
+ d3_l d2_l d1_l d0_l busy_l done_l pass_l fail3_l fail2_l fail1_l fail0_l] march
aout [cen_l wen_l a3_l a2_l a1_l a0_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l
+ d3_l d2_l d1_l d0_l done_l pass_l]
+ [cen_b wen_b a3_b a2_b a1_b a0_b d15_b d14_b d13_b d12_b d11_b d10_b d9_b d8_b d7_b d6_b d5_b d4_b
+ d3_b d2_b d1_b d0_b done_out pass_out] to_level

* kit buffers onto the macro's pins
xbuf_cen cen cen_b vdd_load vss sg13g2_buf_1
xbuf_wen wen wen_b vdd_load vss sg13g2_buf_1
xbuf_a0 a0 a0_b vdd_load vss sg13g2_buf_1
xbuf_a1 a1 a1_b vdd_load vss sg13g2_buf_1
xbuf_a2 a2 a2_b vdd_load vss sg13g2_buf_1
xbuf_a3 a3 a3_b vdd_load vss sg13g2_buf_1
xbuf_d0 d0 d0_b vdd_load vss sg13g2_buf_1
xbuf_d1 d1 d1_b vdd_load vss sg13g2_buf_1
xbuf_d2 d2 d2_b vdd_load vss sg13g2_buf_1
xbuf_d3 d3 d3_b vdd_load vss sg13g2_buf_1
xbuf_d4 d4 d4_b vdd_load vss sg13g2_buf_1
xbuf_d5 d5 d5_b vdd_load vss sg13g2_buf_1
xbuf_d6 d6 d6_b vdd_load vss sg13g2_buf_1
xbuf_d7 d7 d7_b vdd_load vss sg13g2_buf_1
xbuf_d8 d8 d8_b vdd_load vss sg13g2_buf_1
xbuf_d9 d9 d9_b vdd_load vss sg13g2_buf_1
xbuf_d10 d10 d10_b vdd_load vss sg13g2_buf_1
xbuf_d11 d11 d11_b vdd_load vss sg13g2_buf_1
xbuf_d12 d12 d12_b vdd_load vss sg13g2_buf_1
xbuf_d13 d13 d13_b vdd_load vss sg13g2_buf_1
xbuf_d14 d14 d14_b vdd_load vss sg13g2_buf_1
xbuf_d15 d15 d15_b vdd_load vss sg13g2_buf_1

* preset: awake and idle
.ic v(xmacro.xheader.slp)=0 v(xmacro.xheader.pdci)=0 v(xmacro.xctrl.acti)=0 v(xmacro.wlen)=0
+ v(xmacro.xtiming.fired)=0

.control
* stop at done
stop when v(done_out) > 0.5
tran 50p 150n
let vhalf = 0.5 * v(vsup)[0]
let last = length(time) - 1
let done_end = v(done_out)[last]
let pass_end = v(pass_out)[last]
let pass = (done_end gt vhalf) * (pass_end gt vhalf)
let done_ns = 1e9 * time[last]
print pass done_ns
.endc
.end
