* whole macro: 8-cycle pattern on words 0 and 15
* Every read moves every Q bit, so access is the last bit of each read.
* Typed out by benches/typeout.py, do not edit.

.include spice/sram_column.spice
.include spice/sram16x16.spice

* supply through 1 ohm; the capture flip-flops have their own supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0
vload vdd_load 0 {vdd}

* macro
xmacro clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd vdd vss sram16x16

* Q loads: a kit flip-flop data input and 10 fF of wire
xcapture0 qff0 0 q0 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q0 q0 vss 10f
xcapture1 qff1 0 q1 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q1 q1 vss 10f
xcapture2 qff2 0 q2 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q2 q2 vss 10f
xcapture3 qff3 0 q3 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q3 q3 vss 10f
xcapture4 qff4 0 q4 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q4 q4 vss 10f
xcapture5 qff5 0 q5 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q5 q5 vss 10f
xcapture6 qff6 0 q6 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q6 q6 vss 10f
xcapture7 qff7 0 q7 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q7 q7 vss 10f
xcapture8 qff8 0 q8 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q8 q8 vss 10f
xcapture9 qff9 0 q9 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q9 q9 vss 10f
xcapture10 qff10 0 q10 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q10 q10 vss 10f
xcapture11 qff11 0 q11 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q11 q11 vss 10f
xcapture12 qff12 0 q12 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q12 q12 vss 10f
xcapture13 qff13 0 q13 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q13 q13 vss 10f
xcapture14 qff14 0 q14 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q14 q14 vss 10f
xcapture15 qff15 0 q15 vdd_load vdd_load vss sg13g2_dfrbpq_1
cwire_q15 q15 vss 10f

* inputs through 100 ohm, changed at the falling clock edge
vclk clk_s 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} 17n {vdd} 17.08n 0 22n 0 22.08n {vdd} 27n {vdd} 27.08n 0 32n 0 32.08n {vdd} 37n {vdd} 37.08n 0 42n 0 42.08n {vdd} 47n {vdd} 47.08n 0 52n 0 52.08n {vdd} 57n {vdd} 57.08n 0 62n 0 62.08n {vdd} 67n {vdd} 67.08n 0 72n 0 72.08n {vdd} 77n {vdd} 77.08n 0)
rclk clk_s clk 100
vcen cen_s 0 pwl(0 0)
rcen cen_s cen 100
vwen wen_s 0 pwl(0 0 17n 0 17.08n {vdd} 37n {vdd} 37.08n 0 57n 0 57.08n {vdd})
rwen wen_s wen 100
vpd pd_s 0 pwl(0 0)
rpd pd_s pd 100
va0 a0_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 67n {vdd} 67.08n 0)
ra0 a0_s a0 100
va1 a1_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 67n {vdd} 67.08n 0)
ra1 a1_s a1 100
va2 a2_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 67n {vdd} 67.08n 0)
ra2 a2_s a2 100
va3 a3_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 67n {vdd} 67.08n 0)
ra3 a3_s a3 100
vd0 d0_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd0 d0_s d0 100
vd1 d1_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd1 d1_s d1 100
vd2 d2_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd2 d2_s d2 100
vd3 d3_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd3 d3_s d3 100
vd4 d4_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd4 d4_s d4 100
vd5 d5_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd5 d5_s d5 100
vd6 d6_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd6 d6_s d6 100
vd7 d7_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd7 d7_s d7 100
vd8 d8_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd8 d8_s d8 100
vd9 d9_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd9 d9_s d9 100
vd10 d10_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd10 d10_s d10 100
vd11 d11_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd11 d11_s d11 100
vd12 d12_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd12 d12_s d12 100
vd13 d13_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd13 d13_s d13 100
vd14 d14_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0)
rd14 d14_s d14 100
vd15 d15_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 47n 0 47.08n {vdd})
rd15 d15_s d15 100

* preset: awake and idle, array loaded
.ic v(xmacro.xheader.slp)=0 v(xmacro.xheader.pdci)=0 v(xmacro.xctrl.acti)=0 v(xmacro.wlen)=0 v(xmacro.xtiming.fired)=0 v(xmacro.xcolumn0.xlatch.store)=0
+ v(xmacro.xcolumn0.xlatch.storeb)={vdd} v(xmacro.xcolumn1.xlatch.store)=0 v(xmacro.xcolumn1.xlatch.storeb)={vdd} v(xmacro.xcolumn2.xlatch.store)={vdd} v(xmacro.xcolumn2.xlatch.storeb)=0 v(xmacro.xcolumn3.xlatch.store)={vdd}
+ v(xmacro.xcolumn3.xlatch.storeb)=0 v(xmacro.xcolumn4.xlatch.store)={vdd} v(xmacro.xcolumn4.xlatch.storeb)=0 v(xmacro.xcolumn5.xlatch.store)={vdd} v(xmacro.xcolumn5.xlatch.storeb)=0 v(xmacro.xcolumn6.xlatch.store)=0
+ v(xmacro.xcolumn6.xlatch.storeb)={vdd} v(xmacro.xcolumn7.xlatch.store)=0 v(xmacro.xcolumn7.xlatch.storeb)={vdd} v(xmacro.xcolumn8.xlatch.store)=0 v(xmacro.xcolumn8.xlatch.storeb)={vdd} v(xmacro.xcolumn9.xlatch.store)={vdd}
+ v(xmacro.xcolumn9.xlatch.storeb)=0 v(xmacro.xcolumn10.xlatch.store)=0 v(xmacro.xcolumn10.xlatch.storeb)={vdd} v(xmacro.xcolumn11.xlatch.store)={vdd} v(xmacro.xcolumn11.xlatch.storeb)=0 v(xmacro.xcolumn12.xlatch.store)={vdd}
+ v(xmacro.xcolumn12.xlatch.storeb)=0 v(xmacro.xcolumn13.xlatch.store)=0 v(xmacro.xcolumn13.xlatch.storeb)={vdd} v(xmacro.xcolumn14.xlatch.store)={vdd} v(xmacro.xcolumn14.xlatch.storeb)=0 v(xmacro.xcolumn15.xlatch.store)=0
+ v(xmacro.xcolumn15.xlatch.storeb)={vdd} v(xmacro.xdummy_c0.q)=0 v(xmacro.xdummy_c0.qb)={vdd} v(xmacro.xdummy_c1.q)=0 v(xmacro.xdummy_c1.qb)={vdd} v(xmacro.xdummy_c2.q)=0
+ v(xmacro.xdummy_c2.qb)={vdd} v(xmacro.xdummy_c3.q)=0 v(xmacro.xdummy_c3.qb)={vdd} v(xmacro.xdummy_c4.q)=0 v(xmacro.xdummy_c4.qb)={vdd} v(xmacro.xdummy_c5.q)=0
+ v(xmacro.xdummy_c5.qb)={vdd} v(xmacro.xdummy_c6.q)=0 v(xmacro.xdummy_c6.qb)={vdd} v(xmacro.xdummy_c7.q)=0 v(xmacro.xdummy_c7.qb)={vdd} v(xmacro.xdummy_c8.q)=0
+ v(xmacro.xdummy_c8.qb)={vdd} v(xmacro.xdummy_c9.q)=0 v(xmacro.xdummy_c9.qb)={vdd} v(xmacro.xdummy_c10.q)=0 v(xmacro.xdummy_c10.qb)={vdd} v(xmacro.xdummy_c11.q)=0
+ v(xmacro.xdummy_c11.qb)={vdd} v(xmacro.xdummy_c12.q)=0 v(xmacro.xdummy_c12.qb)={vdd} v(xmacro.xdummy_c13.q)=0 v(xmacro.xdummy_c13.qb)={vdd} v(xmacro.xdummy_c14.q)=0
+ v(xmacro.xdummy_c14.qb)={vdd} v(xmacro.xdummy_c15.q)=0 v(xmacro.xdummy_c15.qb)={vdd} v(xmacro.xcolumn0.xcell0.q)={vdd} v(xmacro.xcolumn0.xcell0.qb)=0 v(xmacro.xcolumn1.xcell0.q)=0
+ v(xmacro.xcolumn1.xcell0.qb)={vdd} v(xmacro.xcolumn2.xcell0.q)={vdd} v(xmacro.xcolumn2.xcell0.qb)=0 v(xmacro.xcolumn3.xcell0.q)=0 v(xmacro.xcolumn3.xcell0.qb)={vdd} v(xmacro.xcolumn4.xcell0.q)={vdd}
+ v(xmacro.xcolumn4.xcell0.qb)=0 v(xmacro.xcolumn5.xcell0.q)=0 v(xmacro.xcolumn5.xcell0.qb)={vdd} v(xmacro.xcolumn6.xcell0.q)={vdd} v(xmacro.xcolumn6.xcell0.qb)=0 v(xmacro.xcolumn7.xcell0.q)=0
+ v(xmacro.xcolumn7.xcell0.qb)={vdd} v(xmacro.xcolumn8.xcell0.q)={vdd} v(xmacro.xcolumn8.xcell0.qb)=0 v(xmacro.xcolumn9.xcell0.q)={vdd} v(xmacro.xcolumn9.xcell0.qb)=0 v(xmacro.xcolumn10.xcell0.q)=0
+ v(xmacro.xcolumn10.xcell0.qb)={vdd} v(xmacro.xcolumn11.xcell0.q)=0 v(xmacro.xcolumn11.xcell0.qb)={vdd} v(xmacro.xcolumn12.xcell0.q)={vdd} v(xmacro.xcolumn12.xcell0.qb)=0 v(xmacro.xcolumn13.xcell0.q)={vdd}
+ v(xmacro.xcolumn13.xcell0.qb)=0 v(xmacro.xcolumn14.xcell0.q)=0 v(xmacro.xcolumn14.xcell0.qb)={vdd} v(xmacro.xcolumn15.xcell0.q)=0 v(xmacro.xcolumn15.xcell0.qb)={vdd} v(xmacro.xcolumn0.xcell1.q)=0
+ v(xmacro.xcolumn0.xcell1.qb)={vdd} v(xmacro.xcolumn1.xcell1.q)={vdd} v(xmacro.xcolumn1.xcell1.qb)=0 v(xmacro.xcolumn2.xcell1.q)=0 v(xmacro.xcolumn2.xcell1.qb)={vdd} v(xmacro.xcolumn3.xcell1.q)={vdd}
+ v(xmacro.xcolumn3.xcell1.qb)=0 v(xmacro.xcolumn4.xcell1.q)=0 v(xmacro.xcolumn4.xcell1.qb)={vdd} v(xmacro.xcolumn5.xcell1.q)={vdd} v(xmacro.xcolumn5.xcell1.qb)=0 v(xmacro.xcolumn6.xcell1.q)=0
+ v(xmacro.xcolumn6.xcell1.qb)={vdd} v(xmacro.xcolumn7.xcell1.q)={vdd} v(xmacro.xcolumn7.xcell1.qb)=0 v(xmacro.xcolumn8.xcell1.q)=0 v(xmacro.xcolumn8.xcell1.qb)={vdd} v(xmacro.xcolumn9.xcell1.q)={vdd}
+ v(xmacro.xcolumn9.xcell1.qb)=0 v(xmacro.xcolumn10.xcell1.q)={vdd} v(xmacro.xcolumn10.xcell1.qb)=0 v(xmacro.xcolumn11.xcell1.q)=0 v(xmacro.xcolumn11.xcell1.qb)={vdd} v(xmacro.xcolumn12.xcell1.q)=0
+ v(xmacro.xcolumn12.xcell1.qb)={vdd} v(xmacro.xcolumn13.xcell1.q)={vdd} v(xmacro.xcolumn13.xcell1.qb)=0 v(xmacro.xcolumn14.xcell1.q)={vdd} v(xmacro.xcolumn14.xcell1.qb)=0 v(xmacro.xcolumn15.xcell1.q)=0
+ v(xmacro.xcolumn15.xcell1.qb)={vdd} v(xmacro.xcolumn0.xcell2.q)=0 v(xmacro.xcolumn0.xcell2.qb)={vdd} v(xmacro.xcolumn1.xcell2.q)={vdd} v(xmacro.xcolumn1.xcell2.qb)=0 v(xmacro.xcolumn2.xcell2.q)=0
+ v(xmacro.xcolumn2.xcell2.qb)={vdd} v(xmacro.xcolumn3.xcell2.q)=0 v(xmacro.xcolumn3.xcell2.qb)={vdd} v(xmacro.xcolumn4.xcell2.q)={vdd} v(xmacro.xcolumn4.xcell2.qb)=0 v(xmacro.xcolumn5.xcell2.q)={vdd}
+ v(xmacro.xcolumn5.xcell2.qb)=0 v(xmacro.xcolumn6.xcell2.q)=0 v(xmacro.xcolumn6.xcell2.qb)={vdd} v(xmacro.xcolumn7.xcell2.q)=0 v(xmacro.xcolumn7.xcell2.qb)={vdd} v(xmacro.xcolumn8.xcell2.q)={vdd}
+ v(xmacro.xcolumn8.xcell2.qb)=0 v(xmacro.xcolumn9.xcell2.q)=0 v(xmacro.xcolumn9.xcell2.qb)={vdd} v(xmacro.xcolumn10.xcell2.q)=0 v(xmacro.xcolumn10.xcell2.qb)={vdd} v(xmacro.xcolumn11.xcell2.q)={vdd}
+ v(xmacro.xcolumn11.xcell2.qb)=0 v(xmacro.xcolumn12.xcell2.q)=0 v(xmacro.xcolumn12.xcell2.qb)={vdd} v(xmacro.xcolumn13.xcell2.q)=0 v(xmacro.xcolumn13.xcell2.qb)={vdd} v(xmacro.xcolumn14.xcell2.q)=0
+ v(xmacro.xcolumn14.xcell2.qb)={vdd} v(xmacro.xcolumn15.xcell2.q)={vdd} v(xmacro.xcolumn15.xcell2.qb)=0 v(xmacro.xcolumn0.xcell3.q)=0 v(xmacro.xcolumn0.xcell3.qb)={vdd} v(xmacro.xcolumn1.xcell3.q)=0
+ v(xmacro.xcolumn1.xcell3.qb)={vdd} v(xmacro.xcolumn2.xcell3.q)=0 v(xmacro.xcolumn2.xcell3.qb)={vdd} v(xmacro.xcolumn3.xcell3.q)=0 v(xmacro.xcolumn3.xcell3.qb)={vdd} v(xmacro.xcolumn4.xcell3.q)={vdd}
+ v(xmacro.xcolumn4.xcell3.qb)=0 v(xmacro.xcolumn5.xcell3.q)=0 v(xmacro.xcolumn5.xcell3.qb)={vdd} v(xmacro.xcolumn6.xcell3.q)=0 v(xmacro.xcolumn6.xcell3.qb)={vdd} v(xmacro.xcolumn7.xcell3.q)=0
+ v(xmacro.xcolumn7.xcell3.qb)={vdd} v(xmacro.xcolumn8.xcell3.q)={vdd} v(xmacro.xcolumn8.xcell3.qb)=0 v(xmacro.xcolumn9.xcell3.q)=0 v(xmacro.xcolumn9.xcell3.qb)={vdd} v(xmacro.xcolumn10.xcell3.q)=0
+ v(xmacro.xcolumn10.xcell3.qb)={vdd} v(xmacro.xcolumn11.xcell3.q)={vdd} v(xmacro.xcolumn11.xcell3.qb)=0 v(xmacro.xcolumn12.xcell3.q)=0 v(xmacro.xcolumn12.xcell3.qb)={vdd} v(xmacro.xcolumn13.xcell3.q)=0
+ v(xmacro.xcolumn13.xcell3.qb)={vdd} v(xmacro.xcolumn14.xcell3.q)=0 v(xmacro.xcolumn14.xcell3.qb)={vdd} v(xmacro.xcolumn15.xcell3.q)={vdd} v(xmacro.xcolumn15.xcell3.qb)=0 v(xmacro.xcolumn0.xcell4.q)={vdd}
+ v(xmacro.xcolumn0.xcell4.qb)=0 v(xmacro.xcolumn1.xcell4.q)=0 v(xmacro.xcolumn1.xcell4.qb)={vdd} v(xmacro.xcolumn2.xcell4.q)={vdd} v(xmacro.xcolumn2.xcell4.qb)=0 v(xmacro.xcolumn3.xcell4.q)={vdd}
+ v(xmacro.xcolumn3.xcell4.qb)=0 v(xmacro.xcolumn4.xcell4.q)=0 v(xmacro.xcolumn4.xcell4.qb)={vdd} v(xmacro.xcolumn5.xcell4.q)=0 v(xmacro.xcolumn5.xcell4.qb)={vdd} v(xmacro.xcolumn6.xcell4.q)={vdd}
+ v(xmacro.xcolumn6.xcell4.qb)=0 v(xmacro.xcolumn7.xcell4.q)={vdd} v(xmacro.xcolumn7.xcell4.qb)=0 v(xmacro.xcolumn8.xcell4.q)=0 v(xmacro.xcolumn8.xcell4.qb)={vdd} v(xmacro.xcolumn9.xcell4.q)={vdd}
+ v(xmacro.xcolumn9.xcell4.qb)=0 v(xmacro.xcolumn10.xcell4.q)=0 v(xmacro.xcolumn10.xcell4.qb)={vdd} v(xmacro.xcolumn11.xcell4.q)=0 v(xmacro.xcolumn11.xcell4.qb)={vdd} v(xmacro.xcolumn12.xcell4.q)=0
+ v(xmacro.xcolumn12.xcell4.qb)={vdd} v(xmacro.xcolumn13.xcell4.q)={vdd} v(xmacro.xcolumn13.xcell4.qb)=0 v(xmacro.xcolumn14.xcell4.q)=0 v(xmacro.xcolumn14.xcell4.qb)={vdd} v(xmacro.xcolumn15.xcell4.q)=0
+ v(xmacro.xcolumn15.xcell4.qb)={vdd} v(xmacro.xcolumn0.xcell5.q)=0 v(xmacro.xcolumn0.xcell5.qb)={vdd} v(xmacro.xcolumn1.xcell5.q)={vdd} v(xmacro.xcolumn1.xcell5.qb)=0 v(xmacro.xcolumn2.xcell5.q)=0
+ v(xmacro.xcolumn2.xcell5.qb)={vdd} v(xmacro.xcolumn3.xcell5.q)=0 v(xmacro.xcolumn3.xcell5.qb)={vdd} v(xmacro.xcolumn4.xcell5.q)=0 v(xmacro.xcolumn4.xcell5.qb)={vdd} v(xmacro.xcolumn5.xcell5.q)=0
+ v(xmacro.xcolumn5.xcell5.qb)={vdd} v(xmacro.xcolumn6.xcell5.q)=0 v(xmacro.xcolumn6.xcell5.qb)={vdd} v(xmacro.xcolumn7.xcell5.q)=0 v(xmacro.xcolumn7.xcell5.qb)={vdd} v(xmacro.xcolumn8.xcell5.q)=0
+ v(xmacro.xcolumn8.xcell5.qb)={vdd} v(xmacro.xcolumn9.xcell5.q)=0 v(xmacro.xcolumn9.xcell5.qb)={vdd} v(xmacro.xcolumn10.xcell5.q)={vdd} v(xmacro.xcolumn10.xcell5.qb)=0 v(xmacro.xcolumn11.xcell5.q)=0
+ v(xmacro.xcolumn11.xcell5.qb)={vdd} v(xmacro.xcolumn12.xcell5.q)={vdd} v(xmacro.xcolumn12.xcell5.qb)=0 v(xmacro.xcolumn13.xcell5.q)={vdd} v(xmacro.xcolumn13.xcell5.qb)=0 v(xmacro.xcolumn14.xcell5.q)={vdd}
+ v(xmacro.xcolumn14.xcell5.qb)=0 v(xmacro.xcolumn15.xcell5.q)=0 v(xmacro.xcolumn15.xcell5.qb)={vdd} v(xmacro.xcolumn0.xcell6.q)=0 v(xmacro.xcolumn0.xcell6.qb)={vdd} v(xmacro.xcolumn1.xcell6.q)={vdd}
+ v(xmacro.xcolumn1.xcell6.qb)=0 v(xmacro.xcolumn2.xcell6.q)=0 v(xmacro.xcolumn2.xcell6.qb)={vdd} v(xmacro.xcolumn3.xcell6.q)={vdd} v(xmacro.xcolumn3.xcell6.qb)=0 v(xmacro.xcolumn4.xcell6.q)=0
+ v(xmacro.xcolumn4.xcell6.qb)={vdd} v(xmacro.xcolumn5.xcell6.q)=0 v(xmacro.xcolumn5.xcell6.qb)={vdd} v(xmacro.xcolumn6.xcell6.q)={vdd} v(xmacro.xcolumn6.xcell6.qb)=0 v(xmacro.xcolumn7.xcell6.q)=0
+ v(xmacro.xcolumn7.xcell6.qb)={vdd} v(xmacro.xcolumn8.xcell6.q)=0 v(xmacro.xcolumn8.xcell6.qb)={vdd} v(xmacro.xcolumn9.xcell6.q)={vdd} v(xmacro.xcolumn9.xcell6.qb)=0 v(xmacro.xcolumn10.xcell6.q)=0
+ v(xmacro.xcolumn10.xcell6.qb)={vdd} v(xmacro.xcolumn11.xcell6.q)={vdd} v(xmacro.xcolumn11.xcell6.qb)=0 v(xmacro.xcolumn12.xcell6.q)={vdd} v(xmacro.xcolumn12.xcell6.qb)=0 v(xmacro.xcolumn13.xcell6.q)=0
+ v(xmacro.xcolumn13.xcell6.qb)={vdd} v(xmacro.xcolumn14.xcell6.q)=0 v(xmacro.xcolumn14.xcell6.qb)={vdd} v(xmacro.xcolumn15.xcell6.q)={vdd} v(xmacro.xcolumn15.xcell6.qb)=0 v(xmacro.xcolumn0.xcell7.q)=0
+ v(xmacro.xcolumn0.xcell7.qb)={vdd} v(xmacro.xcolumn1.xcell7.q)=0 v(xmacro.xcolumn1.xcell7.qb)={vdd} v(xmacro.xcolumn2.xcell7.q)=0 v(xmacro.xcolumn2.xcell7.qb)={vdd} v(xmacro.xcolumn3.xcell7.q)={vdd}
+ v(xmacro.xcolumn3.xcell7.qb)=0 v(xmacro.xcolumn4.xcell7.q)=0 v(xmacro.xcolumn4.xcell7.qb)={vdd} v(xmacro.xcolumn5.xcell7.q)={vdd} v(xmacro.xcolumn5.xcell7.qb)=0 v(xmacro.xcolumn6.xcell7.q)=0
+ v(xmacro.xcolumn6.xcell7.qb)={vdd} v(xmacro.xcolumn7.xcell7.q)={vdd} v(xmacro.xcolumn7.xcell7.qb)=0 v(xmacro.xcolumn8.xcell7.q)=0 v(xmacro.xcolumn8.xcell7.qb)={vdd} v(xmacro.xcolumn9.xcell7.q)={vdd}
+ v(xmacro.xcolumn9.xcell7.qb)=0 v(xmacro.xcolumn10.xcell7.q)=0 v(xmacro.xcolumn10.xcell7.qb)={vdd} v(xmacro.xcolumn11.xcell7.q)={vdd} v(xmacro.xcolumn11.xcell7.qb)=0 v(xmacro.xcolumn12.xcell7.q)={vdd}
+ v(xmacro.xcolumn12.xcell7.qb)=0 v(xmacro.xcolumn13.xcell7.q)=0 v(xmacro.xcolumn13.xcell7.qb)={vdd} v(xmacro.xcolumn14.xcell7.q)=0 v(xmacro.xcolumn14.xcell7.qb)={vdd} v(xmacro.xcolumn15.xcell7.q)={vdd}
+ v(xmacro.xcolumn15.xcell7.qb)=0 v(xmacro.xcolumn0.xcell8.q)={vdd} v(xmacro.xcolumn0.xcell8.qb)=0 v(xmacro.xcolumn1.xcell8.q)=0 v(xmacro.xcolumn1.xcell8.qb)={vdd} v(xmacro.xcolumn2.xcell8.q)={vdd}
+ v(xmacro.xcolumn2.xcell8.qb)=0 v(xmacro.xcolumn3.xcell8.q)=0 v(xmacro.xcolumn3.xcell8.qb)={vdd} v(xmacro.xcolumn4.xcell8.q)=0 v(xmacro.xcolumn4.xcell8.qb)={vdd} v(xmacro.xcolumn5.xcell8.q)={vdd}
+ v(xmacro.xcolumn5.xcell8.qb)=0 v(xmacro.xcolumn6.xcell8.q)=0 v(xmacro.xcolumn6.xcell8.qb)={vdd} v(xmacro.xcolumn7.xcell8.q)=0 v(xmacro.xcolumn7.xcell8.qb)={vdd} v(xmacro.xcolumn8.xcell8.q)=0
+ v(xmacro.xcolumn8.xcell8.qb)={vdd} v(xmacro.xcolumn9.xcell8.q)=0 v(xmacro.xcolumn9.xcell8.qb)={vdd} v(xmacro.xcolumn10.xcell8.q)=0 v(xmacro.xcolumn10.xcell8.qb)={vdd} v(xmacro.xcolumn11.xcell8.q)=0
+ v(xmacro.xcolumn11.xcell8.qb)={vdd} v(xmacro.xcolumn12.xcell8.q)={vdd} v(xmacro.xcolumn12.xcell8.qb)=0 v(xmacro.xcolumn13.xcell8.q)=0 v(xmacro.xcolumn13.xcell8.qb)={vdd} v(xmacro.xcolumn14.xcell8.q)=0
+ v(xmacro.xcolumn14.xcell8.qb)={vdd} v(xmacro.xcolumn15.xcell8.q)=0 v(xmacro.xcolumn15.xcell8.qb)={vdd} v(xmacro.xcolumn0.xcell9.q)={vdd} v(xmacro.xcolumn0.xcell9.qb)=0 v(xmacro.xcolumn1.xcell9.q)={vdd}
+ v(xmacro.xcolumn1.xcell9.qb)=0 v(xmacro.xcolumn2.xcell9.q)={vdd} v(xmacro.xcolumn2.xcell9.qb)=0 v(xmacro.xcolumn3.xcell9.q)={vdd} v(xmacro.xcolumn3.xcell9.qb)=0 v(xmacro.xcolumn4.xcell9.q)={vdd}
+ v(xmacro.xcolumn4.xcell9.qb)=0 v(xmacro.xcolumn5.xcell9.q)={vdd} v(xmacro.xcolumn5.xcell9.qb)=0 v(xmacro.xcolumn6.xcell9.q)={vdd} v(xmacro.xcolumn6.xcell9.qb)=0 v(xmacro.xcolumn7.xcell9.q)={vdd}
+ v(xmacro.xcolumn7.xcell9.qb)=0 v(xmacro.xcolumn8.xcell9.q)={vdd} v(xmacro.xcolumn8.xcell9.qb)=0 v(xmacro.xcolumn9.xcell9.q)={vdd} v(xmacro.xcolumn9.xcell9.qb)=0 v(xmacro.xcolumn10.xcell9.q)={vdd}
+ v(xmacro.xcolumn10.xcell9.qb)=0 v(xmacro.xcolumn11.xcell9.q)={vdd} v(xmacro.xcolumn11.xcell9.qb)=0 v(xmacro.xcolumn12.xcell9.q)={vdd} v(xmacro.xcolumn12.xcell9.qb)=0 v(xmacro.xcolumn13.xcell9.q)={vdd}
+ v(xmacro.xcolumn13.xcell9.qb)=0 v(xmacro.xcolumn14.xcell9.q)={vdd} v(xmacro.xcolumn14.xcell9.qb)=0 v(xmacro.xcolumn15.xcell9.q)={vdd} v(xmacro.xcolumn15.xcell9.qb)=0 v(xmacro.xcolumn0.xcell10.q)=0
+ v(xmacro.xcolumn0.xcell10.qb)={vdd} v(xmacro.xcolumn1.xcell10.q)={vdd} v(xmacro.xcolumn1.xcell10.qb)=0 v(xmacro.xcolumn2.xcell10.q)=0 v(xmacro.xcolumn2.xcell10.qb)={vdd} v(xmacro.xcolumn3.xcell10.q)=0
+ v(xmacro.xcolumn3.xcell10.qb)={vdd} v(xmacro.xcolumn4.xcell10.q)=0 v(xmacro.xcolumn4.xcell10.qb)={vdd} v(xmacro.xcolumn5.xcell10.q)={vdd} v(xmacro.xcolumn5.xcell10.qb)=0 v(xmacro.xcolumn6.xcell10.q)={vdd}
+ v(xmacro.xcolumn6.xcell10.qb)=0 v(xmacro.xcolumn7.xcell10.q)={vdd} v(xmacro.xcolumn7.xcell10.qb)=0 v(xmacro.xcolumn8.xcell10.q)={vdd} v(xmacro.xcolumn8.xcell10.qb)=0 v(xmacro.xcolumn9.xcell10.q)={vdd}
+ v(xmacro.xcolumn9.xcell10.qb)=0 v(xmacro.xcolumn10.xcell10.q)=0 v(xmacro.xcolumn10.xcell10.qb)={vdd} v(xmacro.xcolumn11.xcell10.q)={vdd} v(xmacro.xcolumn11.xcell10.qb)=0 v(xmacro.xcolumn12.xcell10.q)=0
+ v(xmacro.xcolumn12.xcell10.qb)={vdd} v(xmacro.xcolumn13.xcell10.q)={vdd} v(xmacro.xcolumn13.xcell10.qb)=0 v(xmacro.xcolumn14.xcell10.q)=0 v(xmacro.xcolumn14.xcell10.qb)={vdd} v(xmacro.xcolumn15.xcell10.q)={vdd}
+ v(xmacro.xcolumn15.xcell10.qb)=0 v(xmacro.xcolumn0.xcell11.q)=0 v(xmacro.xcolumn0.xcell11.qb)={vdd} v(xmacro.xcolumn1.xcell11.q)=0 v(xmacro.xcolumn1.xcell11.qb)={vdd} v(xmacro.xcolumn2.xcell11.q)=0
+ v(xmacro.xcolumn2.xcell11.qb)={vdd} v(xmacro.xcolumn3.xcell11.q)=0 v(xmacro.xcolumn3.xcell11.qb)={vdd} v(xmacro.xcolumn4.xcell11.q)=0 v(xmacro.xcolumn4.xcell11.qb)={vdd} v(xmacro.xcolumn5.xcell11.q)=0
+ v(xmacro.xcolumn5.xcell11.qb)={vdd} v(xmacro.xcolumn6.xcell11.q)={vdd} v(xmacro.xcolumn6.xcell11.qb)=0 v(xmacro.xcolumn7.xcell11.q)=0 v(xmacro.xcolumn7.xcell11.qb)={vdd} v(xmacro.xcolumn8.xcell11.q)=0
+ v(xmacro.xcolumn8.xcell11.qb)={vdd} v(xmacro.xcolumn9.xcell11.q)=0 v(xmacro.xcolumn9.xcell11.qb)={vdd} v(xmacro.xcolumn10.xcell11.q)={vdd} v(xmacro.xcolumn10.xcell11.qb)=0 v(xmacro.xcolumn11.xcell11.q)={vdd}
+ v(xmacro.xcolumn11.xcell11.qb)=0 v(xmacro.xcolumn12.xcell11.q)=0 v(xmacro.xcolumn12.xcell11.qb)={vdd} v(xmacro.xcolumn13.xcell11.q)={vdd} v(xmacro.xcolumn13.xcell11.qb)=0 v(xmacro.xcolumn14.xcell11.q)=0
+ v(xmacro.xcolumn14.xcell11.qb)={vdd} v(xmacro.xcolumn15.xcell11.q)={vdd} v(xmacro.xcolumn15.xcell11.qb)=0 v(xmacro.xcolumn0.xcell12.q)={vdd} v(xmacro.xcolumn0.xcell12.qb)=0 v(xmacro.xcolumn1.xcell12.q)=0
+ v(xmacro.xcolumn1.xcell12.qb)={vdd} v(xmacro.xcolumn2.xcell12.q)={vdd} v(xmacro.xcolumn2.xcell12.qb)=0 v(xmacro.xcolumn3.xcell12.q)={vdd} v(xmacro.xcolumn3.xcell12.qb)=0 v(xmacro.xcolumn4.xcell12.q)={vdd}
+ v(xmacro.xcolumn4.xcell12.qb)=0 v(xmacro.xcolumn5.xcell12.q)=0 v(xmacro.xcolumn5.xcell12.qb)={vdd} v(xmacro.xcolumn6.xcell12.q)=0 v(xmacro.xcolumn6.xcell12.qb)={vdd} v(xmacro.xcolumn7.xcell12.q)={vdd}
+ v(xmacro.xcolumn7.xcell12.qb)=0 v(xmacro.xcolumn8.xcell12.q)={vdd} v(xmacro.xcolumn8.xcell12.qb)=0 v(xmacro.xcolumn9.xcell12.q)={vdd} v(xmacro.xcolumn9.xcell12.qb)=0 v(xmacro.xcolumn10.xcell12.q)={vdd}
+ v(xmacro.xcolumn10.xcell12.qb)=0 v(xmacro.xcolumn11.xcell12.q)={vdd} v(xmacro.xcolumn11.xcell12.qb)=0 v(xmacro.xcolumn12.xcell12.q)={vdd} v(xmacro.xcolumn12.xcell12.qb)=0 v(xmacro.xcolumn13.xcell12.q)=0
+ v(xmacro.xcolumn13.xcell12.qb)={vdd} v(xmacro.xcolumn14.xcell12.q)=0 v(xmacro.xcolumn14.xcell12.qb)={vdd} v(xmacro.xcolumn15.xcell12.q)=0 v(xmacro.xcolumn15.xcell12.qb)={vdd} v(xmacro.xcolumn0.xcell13.q)=0
+ v(xmacro.xcolumn0.xcell13.qb)={vdd} v(xmacro.xcolumn1.xcell13.q)={vdd} v(xmacro.xcolumn1.xcell13.qb)=0 v(xmacro.xcolumn2.xcell13.q)=0 v(xmacro.xcolumn2.xcell13.qb)={vdd} v(xmacro.xcolumn3.xcell13.q)=0
+ v(xmacro.xcolumn3.xcell13.qb)={vdd} v(xmacro.xcolumn4.xcell13.q)={vdd} v(xmacro.xcolumn4.xcell13.qb)=0 v(xmacro.xcolumn5.xcell13.q)={vdd} v(xmacro.xcolumn5.xcell13.qb)=0 v(xmacro.xcolumn6.xcell13.q)={vdd}
+ v(xmacro.xcolumn6.xcell13.qb)=0 v(xmacro.xcolumn7.xcell13.q)={vdd} v(xmacro.xcolumn7.xcell13.qb)=0 v(xmacro.xcolumn8.xcell13.q)=0 v(xmacro.xcolumn8.xcell13.qb)={vdd} v(xmacro.xcolumn9.xcell13.q)={vdd}
+ v(xmacro.xcolumn9.xcell13.qb)=0 v(xmacro.xcolumn10.xcell13.q)=0 v(xmacro.xcolumn10.xcell13.qb)={vdd} v(xmacro.xcolumn11.xcell13.q)=0 v(xmacro.xcolumn11.xcell13.qb)={vdd} v(xmacro.xcolumn12.xcell13.q)={vdd}
+ v(xmacro.xcolumn12.xcell13.qb)=0 v(xmacro.xcolumn13.xcell13.q)=0 v(xmacro.xcolumn13.xcell13.qb)={vdd} v(xmacro.xcolumn14.xcell13.q)={vdd} v(xmacro.xcolumn14.xcell13.qb)=0 v(xmacro.xcolumn15.xcell13.q)=0
+ v(xmacro.xcolumn15.xcell13.qb)={vdd} v(xmacro.xcolumn0.xcell14.q)=0 v(xmacro.xcolumn0.xcell14.qb)={vdd} v(xmacro.xcolumn1.xcell14.q)={vdd} v(xmacro.xcolumn1.xcell14.qb)=0 v(xmacro.xcolumn2.xcell14.q)=0
+ v(xmacro.xcolumn2.xcell14.qb)={vdd} v(xmacro.xcolumn3.xcell14.q)={vdd} v(xmacro.xcolumn3.xcell14.qb)=0 v(xmacro.xcolumn4.xcell14.q)={vdd} v(xmacro.xcolumn4.xcell14.qb)=0 v(xmacro.xcolumn5.xcell14.q)={vdd}
+ v(xmacro.xcolumn5.xcell14.qb)=0 v(xmacro.xcolumn6.xcell14.q)={vdd} v(xmacro.xcolumn6.xcell14.qb)=0 v(xmacro.xcolumn7.xcell14.q)=0 v(xmacro.xcolumn7.xcell14.qb)={vdd} v(xmacro.xcolumn8.xcell14.q)={vdd}
+ v(xmacro.xcolumn8.xcell14.qb)=0 v(xmacro.xcolumn9.xcell14.q)=0 v(xmacro.xcolumn9.xcell14.qb)={vdd} v(xmacro.xcolumn10.xcell14.q)={vdd} v(xmacro.xcolumn10.xcell14.qb)=0 v(xmacro.xcolumn11.xcell14.q)=0
+ v(xmacro.xcolumn11.xcell14.qb)={vdd} v(xmacro.xcolumn12.xcell14.q)={vdd} v(xmacro.xcolumn12.xcell14.qb)=0 v(xmacro.xcolumn13.xcell14.q)={vdd} v(xmacro.xcolumn13.xcell14.qb)=0 v(xmacro.xcolumn14.xcell14.q)=0
+ v(xmacro.xcolumn14.xcell14.qb)={vdd} v(xmacro.xcolumn15.xcell14.q)={vdd} v(xmacro.xcolumn15.xcell14.qb)=0 v(xmacro.xcolumn0.xcell15.q)=0 v(xmacro.xcolumn0.xcell15.qb)={vdd} v(xmacro.xcolumn1.xcell15.q)=0
+ v(xmacro.xcolumn1.xcell15.qb)={vdd} v(xmacro.xcolumn2.xcell15.q)=0 v(xmacro.xcolumn2.xcell15.qb)={vdd} v(xmacro.xcolumn3.xcell15.q)={vdd} v(xmacro.xcolumn3.xcell15.qb)=0 v(xmacro.xcolumn4.xcell15.q)={vdd}
+ v(xmacro.xcolumn4.xcell15.qb)=0 v(xmacro.xcolumn5.xcell15.q)=0 v(xmacro.xcolumn5.xcell15.qb)={vdd} v(xmacro.xcolumn6.xcell15.q)={vdd} v(xmacro.xcolumn6.xcell15.qb)=0 v(xmacro.xcolumn7.xcell15.q)={vdd}
+ v(xmacro.xcolumn7.xcell15.qb)=0 v(xmacro.xcolumn8.xcell15.q)={vdd} v(xmacro.xcolumn8.xcell15.qb)=0 v(xmacro.xcolumn9.xcell15.q)=0 v(xmacro.xcolumn9.xcell15.qb)={vdd} v(xmacro.xcolumn10.xcell15.q)={vdd}
+ v(xmacro.xcolumn10.xcell15.qb)=0 v(xmacro.xcolumn11.xcell15.q)={vdd} v(xmacro.xcolumn11.xcell15.qb)=0 v(xmacro.xcolumn12.xcell15.q)={vdd} v(xmacro.xcolumn12.xcell15.qb)=0 v(xmacro.xcolumn13.xcell15.q)={vdd}
+ v(xmacro.xcolumn13.xcell15.qb)=0 v(xmacro.xcolumn14.xcell15.q)=0 v(xmacro.xcolumn14.xcell15.qb)={vdd} v(xmacro.xcolumn15.xcell15.q)={vdd} v(xmacro.xcolumn15.xcell15.qb)=0

.control
tran 50p 82n
let vhalf = 0.5 * v(vsup)[0]

* bits read back, sampled 1 ns before the next edge
let bits_correct = 0
meas tran read2_b0 find v(q0) at=31n
let bits_correct = bits_correct + (read2_b0 gt vhalf)
meas tran read2_b1 find v(q1) at=31n
let bits_correct = bits_correct + (read2_b1 gt vhalf)
meas tran read2_b2 find v(q2) at=31n
let bits_correct = bits_correct + (read2_b2 lt vhalf)
meas tran read2_b3 find v(q3) at=31n
let bits_correct = bits_correct + (read2_b3 lt vhalf)
meas tran read2_b4 find v(q4) at=31n
let bits_correct = bits_correct + (read2_b4 lt vhalf)
meas tran read2_b5 find v(q5) at=31n
let bits_correct = bits_correct + (read2_b5 lt vhalf)
meas tran read2_b6 find v(q6) at=31n
let bits_correct = bits_correct + (read2_b6 gt vhalf)
meas tran read2_b7 find v(q7) at=31n
let bits_correct = bits_correct + (read2_b7 gt vhalf)
meas tran read2_b8 find v(q8) at=31n
let bits_correct = bits_correct + (read2_b8 gt vhalf)
meas tran read2_b9 find v(q9) at=31n
let bits_correct = bits_correct + (read2_b9 lt vhalf)
meas tran read2_b10 find v(q10) at=31n
let bits_correct = bits_correct + (read2_b10 gt vhalf)
meas tran read2_b11 find v(q11) at=31n
let bits_correct = bits_correct + (read2_b11 lt vhalf)
meas tran read2_b12 find v(q12) at=31n
let bits_correct = bits_correct + (read2_b12 lt vhalf)
meas tran read2_b13 find v(q13) at=31n
let bits_correct = bits_correct + (read2_b13 gt vhalf)
meas tran read2_b14 find v(q14) at=31n
let bits_correct = bits_correct + (read2_b14 lt vhalf)
meas tran read2_b15 find v(q15) at=31n
let bits_correct = bits_correct + (read2_b15 gt vhalf)
meas tran read3_b0 find v(q0) at=41n
let bits_correct = bits_correct + (read3_b0 lt vhalf)
meas tran read3_b1 find v(q1) at=41n
let bits_correct = bits_correct + (read3_b1 lt vhalf)
meas tran read3_b2 find v(q2) at=41n
let bits_correct = bits_correct + (read3_b2 gt vhalf)
meas tran read3_b3 find v(q3) at=41n
let bits_correct = bits_correct + (read3_b3 gt vhalf)
meas tran read3_b4 find v(q4) at=41n
let bits_correct = bits_correct + (read3_b4 gt vhalf)
meas tran read3_b5 find v(q5) at=41n
let bits_correct = bits_correct + (read3_b5 gt vhalf)
meas tran read3_b6 find v(q6) at=41n
let bits_correct = bits_correct + (read3_b6 lt vhalf)
meas tran read3_b7 find v(q7) at=41n
let bits_correct = bits_correct + (read3_b7 lt vhalf)
meas tran read3_b8 find v(q8) at=41n
let bits_correct = bits_correct + (read3_b8 lt vhalf)
meas tran read3_b9 find v(q9) at=41n
let bits_correct = bits_correct + (read3_b9 gt vhalf)
meas tran read3_b10 find v(q10) at=41n
let bits_correct = bits_correct + (read3_b10 lt vhalf)
meas tran read3_b11 find v(q11) at=41n
let bits_correct = bits_correct + (read3_b11 gt vhalf)
meas tran read3_b12 find v(q12) at=41n
let bits_correct = bits_correct + (read3_b12 gt vhalf)
meas tran read3_b13 find v(q13) at=41n
let bits_correct = bits_correct + (read3_b13 lt vhalf)
meas tran read3_b14 find v(q14) at=41n
let bits_correct = bits_correct + (read3_b14 gt vhalf)
meas tran read3_b15 find v(q15) at=41n
let bits_correct = bits_correct + (read3_b15 lt vhalf)
meas tran read6_b0 find v(q0) at=71n
let bits_correct = bits_correct + (read6_b0 gt vhalf)
meas tran read6_b1 find v(q1) at=71n
let bits_correct = bits_correct + (read6_b1 gt vhalf)
meas tran read6_b2 find v(q2) at=71n
let bits_correct = bits_correct + (read6_b2 lt vhalf)
meas tran read6_b3 find v(q3) at=71n
let bits_correct = bits_correct + (read6_b3 lt vhalf)
meas tran read6_b4 find v(q4) at=71n
let bits_correct = bits_correct + (read6_b4 lt vhalf)
meas tran read6_b5 find v(q5) at=71n
let bits_correct = bits_correct + (read6_b5 lt vhalf)
meas tran read6_b6 find v(q6) at=71n
let bits_correct = bits_correct + (read6_b6 gt vhalf)
meas tran read6_b7 find v(q7) at=71n
let bits_correct = bits_correct + (read6_b7 gt vhalf)
meas tran read6_b8 find v(q8) at=71n
let bits_correct = bits_correct + (read6_b8 gt vhalf)
meas tran read6_b9 find v(q9) at=71n
let bits_correct = bits_correct + (read6_b9 lt vhalf)
meas tran read6_b10 find v(q10) at=71n
let bits_correct = bits_correct + (read6_b10 gt vhalf)
meas tran read6_b11 find v(q11) at=71n
let bits_correct = bits_correct + (read6_b11 lt vhalf)
meas tran read6_b12 find v(q12) at=71n
let bits_correct = bits_correct + (read6_b12 lt vhalf)
meas tran read6_b13 find v(q13) at=71n
let bits_correct = bits_correct + (read6_b13 gt vhalf)
meas tran read6_b14 find v(q14) at=71n
let bits_correct = bits_correct + (read6_b14 lt vhalf)
meas tran read6_b15 find v(q15) at=71n
let bits_correct = bits_correct + (read6_b15 gt vhalf)
meas tran read7_b0 find v(q0) at=81n
let bits_correct = bits_correct + (read7_b0 lt vhalf)
meas tran read7_b1 find v(q1) at=81n
let bits_correct = bits_correct + (read7_b1 lt vhalf)
meas tran read7_b2 find v(q2) at=81n
let bits_correct = bits_correct + (read7_b2 gt vhalf)
meas tran read7_b3 find v(q3) at=81n
let bits_correct = bits_correct + (read7_b3 gt vhalf)
meas tran read7_b4 find v(q4) at=81n
let bits_correct = bits_correct + (read7_b4 gt vhalf)
meas tran read7_b5 find v(q5) at=81n
let bits_correct = bits_correct + (read7_b5 gt vhalf)
meas tran read7_b6 find v(q6) at=81n
let bits_correct = bits_correct + (read7_b6 lt vhalf)
meas tran read7_b7 find v(q7) at=81n
let bits_correct = bits_correct + (read7_b7 lt vhalf)
meas tran read7_b8 find v(q8) at=81n
let bits_correct = bits_correct + (read7_b8 lt vhalf)
meas tran read7_b9 find v(q9) at=81n
let bits_correct = bits_correct + (read7_b9 gt vhalf)
meas tran read7_b10 find v(q10) at=81n
let bits_correct = bits_correct + (read7_b10 lt vhalf)
meas tran read7_b11 find v(q11) at=81n
let bits_correct = bits_correct + (read7_b11 gt vhalf)
meas tran read7_b12 find v(q12) at=81n
let bits_correct = bits_correct + (read7_b12 gt vhalf)
meas tran read7_b13 find v(q13) at=81n
let bits_correct = bits_correct + (read7_b13 lt vhalf)
meas tran read7_b14 find v(q14) at=81n
let bits_correct = bits_correct + (read7_b14 gt vhalf)
meas tran read7_b15 find v(q15) at=81n
let bits_correct = bits_correct + (read7_b15 lt vhalf)

* access, CLK at 50% to the last Q bit at 50%
let access = 0
meas tran read2_clk when v(clk)=$&vhalf rise=3
meas tran read2_q0 when v(q0)=$&vhalf td=22n
let edge_to_q = read2_q0 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q1 when v(q1)=$&vhalf td=22n
let edge_to_q = read2_q1 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q2 when v(q2)=$&vhalf td=22n
let edge_to_q = read2_q2 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q3 when v(q3)=$&vhalf td=22n
let edge_to_q = read2_q3 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q4 when v(q4)=$&vhalf td=22n
let edge_to_q = read2_q4 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q5 when v(q5)=$&vhalf td=22n
let edge_to_q = read2_q5 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q6 when v(q6)=$&vhalf td=22n
let edge_to_q = read2_q6 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q7 when v(q7)=$&vhalf td=22n
let edge_to_q = read2_q7 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q8 when v(q8)=$&vhalf td=22n
let edge_to_q = read2_q8 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q9 when v(q9)=$&vhalf td=22n
let edge_to_q = read2_q9 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q10 when v(q10)=$&vhalf td=22n
let edge_to_q = read2_q10 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q11 when v(q11)=$&vhalf td=22n
let edge_to_q = read2_q11 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q12 when v(q12)=$&vhalf td=22n
let edge_to_q = read2_q12 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q13 when v(q13)=$&vhalf td=22n
let edge_to_q = read2_q13 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q14 when v(q14)=$&vhalf td=22n
let edge_to_q = read2_q14 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read2_q15 when v(q15)=$&vhalf td=22n
let edge_to_q = read2_q15 - read2_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_clk when v(clk)=$&vhalf rise=4
meas tran read3_q0 when v(q0)=$&vhalf td=32n
let edge_to_q = read3_q0 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q1 when v(q1)=$&vhalf td=32n
let edge_to_q = read3_q1 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q2 when v(q2)=$&vhalf td=32n
let edge_to_q = read3_q2 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q3 when v(q3)=$&vhalf td=32n
let edge_to_q = read3_q3 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q4 when v(q4)=$&vhalf td=32n
let edge_to_q = read3_q4 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q5 when v(q5)=$&vhalf td=32n
let edge_to_q = read3_q5 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q6 when v(q6)=$&vhalf td=32n
let edge_to_q = read3_q6 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q7 when v(q7)=$&vhalf td=32n
let edge_to_q = read3_q7 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q8 when v(q8)=$&vhalf td=32n
let edge_to_q = read3_q8 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q9 when v(q9)=$&vhalf td=32n
let edge_to_q = read3_q9 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q10 when v(q10)=$&vhalf td=32n
let edge_to_q = read3_q10 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q11 when v(q11)=$&vhalf td=32n
let edge_to_q = read3_q11 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q12 when v(q12)=$&vhalf td=32n
let edge_to_q = read3_q12 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q13 when v(q13)=$&vhalf td=32n
let edge_to_q = read3_q13 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q14 when v(q14)=$&vhalf td=32n
let edge_to_q = read3_q14 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read3_q15 when v(q15)=$&vhalf td=32n
let edge_to_q = read3_q15 - read3_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_clk when v(clk)=$&vhalf rise=7
meas tran read6_q0 when v(q0)=$&vhalf td=62n
let edge_to_q = read6_q0 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q1 when v(q1)=$&vhalf td=62n
let edge_to_q = read6_q1 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q2 when v(q2)=$&vhalf td=62n
let edge_to_q = read6_q2 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q3 when v(q3)=$&vhalf td=62n
let edge_to_q = read6_q3 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q4 when v(q4)=$&vhalf td=62n
let edge_to_q = read6_q4 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q5 when v(q5)=$&vhalf td=62n
let edge_to_q = read6_q5 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q6 when v(q6)=$&vhalf td=62n
let edge_to_q = read6_q6 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q7 when v(q7)=$&vhalf td=62n
let edge_to_q = read6_q7 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q8 when v(q8)=$&vhalf td=62n
let edge_to_q = read6_q8 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q9 when v(q9)=$&vhalf td=62n
let edge_to_q = read6_q9 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q10 when v(q10)=$&vhalf td=62n
let edge_to_q = read6_q10 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q11 when v(q11)=$&vhalf td=62n
let edge_to_q = read6_q11 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q12 when v(q12)=$&vhalf td=62n
let edge_to_q = read6_q12 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q13 when v(q13)=$&vhalf td=62n
let edge_to_q = read6_q13 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q14 when v(q14)=$&vhalf td=62n
let edge_to_q = read6_q14 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read6_q15 when v(q15)=$&vhalf td=62n
let edge_to_q = read6_q15 - read6_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_clk when v(clk)=$&vhalf rise=8
meas tran read7_q0 when v(q0)=$&vhalf td=72n
let edge_to_q = read7_q0 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q1 when v(q1)=$&vhalf td=72n
let edge_to_q = read7_q1 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q2 when v(q2)=$&vhalf td=72n
let edge_to_q = read7_q2 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q3 when v(q3)=$&vhalf td=72n
let edge_to_q = read7_q3 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q4 when v(q4)=$&vhalf td=72n
let edge_to_q = read7_q4 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q5 when v(q5)=$&vhalf td=72n
let edge_to_q = read7_q5 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q6 when v(q6)=$&vhalf td=72n
let edge_to_q = read7_q6 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q7 when v(q7)=$&vhalf td=72n
let edge_to_q = read7_q7 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q8 when v(q8)=$&vhalf td=72n
let edge_to_q = read7_q8 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q9 when v(q9)=$&vhalf td=72n
let edge_to_q = read7_q9 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q10 when v(q10)=$&vhalf td=72n
let edge_to_q = read7_q10 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q11 when v(q11)=$&vhalf td=72n
let edge_to_q = read7_q11 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q12 when v(q12)=$&vhalf td=72n
let edge_to_q = read7_q12 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q13 when v(q13)=$&vhalf td=72n
let edge_to_q = read7_q13 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q14 when v(q14)=$&vhalf td=72n
let edge_to_q = read7_q14 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
meas tran read7_q15 when v(q15)=$&vhalf td=72n
let edge_to_q = read7_q15 - read7_clk
let access = access * (access ge edge_to_q) + edge_to_q * (access lt edge_to_q)
let access_ns = 1e9 * access

* VDDP droop over the read cycles
let vddp_min = v(vsup)[0]
meas tran vddp_low2 min v(xmacro.vddp) from=22n to=27n
let vddp_min = vddp_min * (vddp_min le vddp_low2) + vddp_low2 * (vddp_min gt vddp_low2)
meas tran vddp_low3 min v(xmacro.vddp) from=32n to=37n
let vddp_min = vddp_min * (vddp_min le vddp_low3) + vddp_low3 * (vddp_min gt vddp_low3)
meas tran vddp_low6 min v(xmacro.vddp) from=62n to=67n
let vddp_min = vddp_min * (vddp_min le vddp_low6) + vddp_low6 * (vddp_min gt vddp_low6)
meas tran vddp_low7 min v(xmacro.vddp) from=72n to=77n
let vddp_min = vddp_min * (vddp_min le vddp_low7) + vddp_low7 * (vddp_min gt vddp_low7)
let vddp_droop_pct = 100 * (1 - vddp_min / v(vsup)[0])

* supply power over every cycle
meas tran supply_current avg i(vsupply) from=2n to=82n
let power_uw = -1e6 * supply_current * v(vsup)[0]
print bits_correct access_ns vddp_droop_pct power_uw
.endc
.end
