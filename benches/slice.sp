* one-column slice: write 0, read, write 1, read
* The cell on row 13 of the far column and its Q start at 1, so both writes
* flip the cell and both reads move Q.

.include spice/sram_column.spice
.include spice/sram_slice.spice

* The direct Newton attempt at the operating point never converges from its
* all-zero start, so it goes straight to gmin stepping.
.option noopiter

.param half=5n edge=80p t0=3n

* supply through 1 ohm
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0

* clock and controls through 100 ohm, edges of 80 ps
vclk clk_s 0 pulse(0 {vdd} {t0} {edge} {edge} {half - edge} {2*half})
vcen cen_s 0 0
vwen wen_s 0 pwl(0 0 {t0 + half} 0 {t0 + half + edge} {vdd} {t0 + 3*half} {vdd} {t0 + 3*half + edge} 0
+ {t0 + 5*half} 0 {t0 + 5*half + edge} {vdd})
vdata dat_s 0 pwl(0 0 {t0 + 3*half} 0 {t0 + 3*half + edge} {vdd})
vpd pd_s 0 0
vone one_s 0 {vdd}
vzero zero_s 0 0
rclk clk_s clk 100
rcen cen_s cen 100
rwen wen_s wen 100
rdata dat_s d15 100
rpd pd_s pd 100
ra0 one_s a0 100
ra1 zero_s a1 100
ra2 one_s a2 100
ra3 one_s a3 100
rd0 zero_s dz 100

* macro slice, address 13
xslice clk cen wen a0 a1 a2 a3 dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz d15 q15 pd vdd vss sram_slice

* Q load: the input pair of a kit flip-flop's data pin (sg13g2_dfrbpq_1) and 10 fF of wire
xcapture_n qd15 q15 vss vss sg13_lv_nmos w=0.42u l=0.13u
xcapture_p qd15 q15 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
cwire_q q15 vss 10f

* preset: awake, idle, cell 13 and Q at 1, every other cell and the dummy row loaded
* One node of each cell and latch is set, because ngspice holds every .ic node
* through each iteration of the operating point, and the other follows.
.ic v(xslice.xheader.slp)=0 v(xslice.xheader.pdci)=0 v(xslice.xctrl.acti)=0 v(xslice.wlen)=0 v(xslice.xtiming.fired)=0 v(xslice.xcolumn15.xlatch_store)={vdd}
+ v(xslice.xcolumn15.xcell0_q)=0 v(xslice.xcolumn15.xcell1_q)={vdd} v(xslice.xcolumn15.xcell2_q)=0 v(xslice.xcolumn15.xcell3_q)={vdd} v(xslice.xcolumn15.xcell4_q)=0 v(xslice.xcolumn15.xcell5_q)={vdd}
+ v(xslice.xcolumn15.xcell6_q)=0 v(xslice.xcolumn15.xcell7_q)={vdd} v(xslice.xcolumn15.xcell8_q)=0 v(xslice.xcolumn15.xcell9_q)={vdd} v(xslice.xcolumn15.xcell10_q)=0 v(xslice.xcolumn15.xcell11_q)={vdd}
+ v(xslice.xcolumn15.xcell12_q)=0 v(xslice.xcolumn15.xcell13_q)={vdd} v(xslice.xcolumn15.xcell14_q)=0 v(xslice.xcolumn15.xcell15_q)={vdd} v(xslice.xdummy_c0.q)=0 v(xslice.xdummy_c1.q)=0
+ v(xslice.xdummy_c2.q)=0 v(xslice.xdummy_c3.q)=0 v(xslice.xdummy_c4.q)=0 v(xslice.xdummy_c5.q)=0 v(xslice.xdummy_c6.q)=0 v(xslice.xdummy_c7.q)=0
+ v(xslice.xdummy_c8.q)=0 v(xslice.xdummy_c9.q)=0 v(xslice.xdummy_c10.q)=0 v(xslice.xdummy_c11.q)=0 v(xslice.xdummy_c12.q)=0 v(xslice.xdummy_c13.q)=0
+ v(xslice.xdummy_c14.q)=0 v(xslice.xdummy_c15.q)=0

.control
tran 50p 38n
let vhalf = 0.5 * v(vsup)[0]

* write flips, from the word line at the cell to the storage-node crossing
meas tran wl_w0 when v(xslice.wl13_c15)=$&vhalf rise=1
meas tran wl_w1 when v(xslice.wl13_c15)=$&vhalf rise=3
meas tran q_fall when v(xslice.xcolumn15.xcell13_q)=v(xslice.xcolumn15.xcell13_qb) cross=1
meas tran q_rise when v(xslice.xcolumn15.xcell13_q)=v(xslice.xcolumn15.xcell13_qb) cross=2
let flip_w0 = q_fall - wl_w0
let flip_w1 = q_rise - wl_w1
let flip_ns = 1e9 * (flip_w0 * (flip_w0 ge flip_w1) + flip_w1 * (flip_w0 lt flip_w1))

* bit-line differential at SAE and at LE fall, both reads
let bl_diff = v(xslice.xcolumn15.bl) - v(xslice.xcolumn15.blb)
meas tran sae_r0 when v(xslice.sae_c15)=$&vhalf rise=1
meas tran sae_r1 when v(xslice.sae_c15)=$&vhalf rise=2
meas tran le_on0 when v(xslice.le_c15)=$&vhalf rise=1
meas tran le_on1 when v(xslice.le_c15)=$&vhalf rise=2
meas tran le_off0 when v(xslice.le_c15)=$&vhalf fall=1
meas tran le_off1 when v(xslice.le_c15)=$&vhalf fall=2
meas tran diff_r0 find bl_diff at=$&sae_r0
meas tran diff_r1 find bl_diff at=$&sae_r1
meas tran diff_le0 find bl_diff at=$&le_off0
meas tran diff_le1 find bl_diff at=$&le_off1
let diff_sae = abs(vector(2))
let diff_sae[0] = abs(diff_r0)
let diff_sae[1] = abs(diff_r1)
let diff_le = abs(vector(2))
let diff_le[0] = abs(diff_le0)
let diff_le[1] = abs(diff_le1)
let bl_diff_mv = 1000 * vecmax(diff_sae)
let bl_diff_min_mv = 1000 * vecmin(diff_sae)
let bl_diff_le_min_mv = 1000 * vecmin(diff_le)

* swing just before precharge returns, both reads
meas tran pre_r0 when v(xslice.pre_n_c15)=$&vhalf fall=2
meas tran pre_r1 when v(xslice.pre_n_c15)=$&vhalf fall=4
let low_line = v(xslice.xcolumn15.bl) * (bl_diff lt 0) + v(xslice.xcolumn15.blb) * (bl_diff ge 0)
let droop = v(xslice.vddp) - low_line
meas tran swing0 find droop at=$&pre_r0
meas tran swing1 find droop at=$&pre_r1
let bl_swing_mv = 1000 * (swing0 * (swing0 ge swing1) + swing1 * (swing0 lt swing1))

* precharge restore after each write, left on the lower line when the next word line rises
meas tran wl_r0 when v(xslice.wl13_c15)=$&vhalf rise=2
meas tran wl_r1 when v(xslice.wl13_c15)=$&vhalf rise=4
meas tran restore0 find droop at=$&wl_r0
meas tran restore1 find droop at=$&wl_r1
let bl_restore_mv = 1000 * (restore0 * (restore0 ge restore1) + restore1 * (restore0 lt restore1))

* reads: Q moves to the stored value while LE is high, with exactly one of SO and SOB high
meas tran q_le_on0 find v(q15) at=$&le_on0
meas tran q_le_off0 find v(q15) at=$&le_off0
meas tran q_le_on1 find v(q15) at=$&le_on1
meas tran q_le_off1 find v(q15) at=$&le_off1
meas tran so0 find v(xslice.xcolumn15.so) at=$&le_off0
meas tran sob0 find v(xslice.xcolumn15.sob) at=$&le_off0
meas tran so1 find v(xslice.xcolumn15.so) at=$&le_off1
meas tran sob1 find v(xslice.xcolumn15.sob) at=$&le_off1
let read0 = (q_le_on0 gt vhalf) * (q_le_off0 lt vhalf) * (sob0 gt vhalf) * (so0 lt vhalf)
let read1 = (q_le_on1 lt vhalf) * (q_le_off1 gt vhalf) * (so1 gt vhalf) * (sob1 lt vhalf)
let reads_correct = read0 + read1

* read access, CLK at the pin to Q at 50%, worse of the two reads
meas tran clk_r0 when v(clk)=$&vhalf rise=2
meas tran clk_r1 when v(clk)=$&vhalf rise=4
meas tran q_r0 when v(q15)=$&vhalf fall=1 td=$&clk_r0
meas tran q_r1 when v(q15)=$&vhalf rise=1 td=$&clk_r1
let access0 = q_r0 - clk_r0
let access1 = q_r1 - clk_r1
let access_ns = 1e9 * (access0 * (access0 ge access1) + access1 * (access0 lt access1))

* SO and SOB both high at any time
let both = (v(xslice.xcolumn15.so) gt vhalf) * (v(xslice.xcolumn15.sob) gt vhalf)
let so_sob_both_high = vecmax(both)

print flip_ns bl_diff_mv reads_correct bl_diff_min_mv bl_diff_le_min_mv bl_swing_mv so_sob_both_high bl_restore_mv
print access_ns
.endc
.end
