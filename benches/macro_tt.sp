* whole macro: 16 writes and 16 reads, alternating, 100 MHz
* Each word is read back two cycles after its write, with a write between.
* D carries the word written, and in each read a word that toggles it as random
* data would, so it rises 0.254 times a bit a cycle (random data: 0.25).
* Typed out by benches/typeout.py, do not edit.

.include spice/sram_column.spice
.include spice/sram16x16.spice

.include benches/macro_dut.inc

* inputs through 100 ohm, changed at the falling clock edge
vclk clk_s 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} 17n {vdd} 17.08n 0 22n 0 22.08n {vdd} 27n {vdd} 27.08n 0 32n 0 32.08n {vdd} 37n {vdd} 37.08n 0 42n 0 42.08n {vdd} 47n {vdd} 47.08n 0 52n 0 52.08n {vdd} 57n {vdd} 57.08n 0 62n 0 62.08n {vdd} 67n {vdd} 67.08n 0 72n 0 72.08n {vdd} 77n {vdd} 77.08n 0 82n 0 82.08n {vdd} 87n {vdd} 87.08n 0 92n 0 92.08n {vdd} 97n {vdd} 97.08n 0 102n 0 102.08n {vdd} 107n {vdd} 107.08n 0 112n 0 112.08n {vdd} 117n {vdd} 117.08n 0 122n 0 122.08n {vdd} 127n {vdd} 127.08n 0 132n 0 132.08n {vdd} 137n {vdd} 137.08n 0 142n 0 142.08n {vdd} 147n {vdd} 147.08n 0 152n 0 152.08n {vdd} 157n {vdd} 157.08n 0 162n 0 162.08n {vdd} 167n {vdd} 167.08n 0 172n 0 172.08n {vdd} 177n {vdd} 177.08n 0 182n 0 182.08n {vdd} 187n {vdd} 187.08n 0 192n 0 192.08n {vdd} 197n {vdd} 197.08n 0 202n 0 202.08n {vdd} 207n {vdd} 207.08n 0 212n 0 212.08n {vdd} 217n {vdd} 217.08n 0 222n 0 222.08n {vdd} 227n {vdd} 227.08n 0 232n 0 232.08n {vdd} 237n {vdd} 237.08n 0 242n 0 242.08n {vdd} 247n {vdd} 247.08n 0 252n 0 252.08n {vdd} 257n {vdd} 257.08n 0 262n 0 262.08n {vdd} 267n {vdd} 267.08n 0 272n 0 272.08n {vdd} 277n {vdd} 277.08n 0 282n 0 282.08n {vdd} 287n {vdd} 287.08n 0 292n 0 292.08n {vdd} 297n {vdd} 297.08n 0 302n 0 302.08n {vdd} 307n {vdd} 307.08n 0 312n 0 312.08n {vdd} 317n {vdd} 317.08n 0)
rclk clk_s clk 100
vcen cen_s 0 pwl(0 0)
rcen cen_s cen 100
vwen wen_s 0 pwl(0 0 17n 0 17.08n {vdd} 27n {vdd} 27.08n 0 37n 0 37.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 77n 0 77.08n {vdd} 87n {vdd} 87.08n 0 97n 0 97.08n {vdd} 107n {vdd} 107.08n 0 117n 0 117.08n {vdd} 127n {vdd} 127.08n 0 137n 0 137.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 177n 0 177.08n {vdd} 187n {vdd} 187.08n 0 197n 0 197.08n {vdd} 207n {vdd} 207.08n 0 217n 0 217.08n {vdd} 227n {vdd} 227.08n 0 237n 0 237.08n {vdd} 247n {vdd} 247.08n 0 257n 0 257.08n {vdd} 267n {vdd} 267.08n 0 277n 0 277.08n {vdd} 287n {vdd} 287.08n 0 297n 0 297.08n {vdd})
rwen wen_s wen 100
vpd pd_s 0 pwl(0 0)
rpd pd_s pd 100
va0 a0_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 37n 0 37.08n {vdd} 57n {vdd} 57.08n 0 77n 0 77.08n {vdd} 97n {vdd} 97.08n 0 117n 0 117.08n {vdd} 137n {vdd} 137.08n 0 157n 0 157.08n {vdd} 177n {vdd} 177.08n 0 197n 0 197.08n {vdd} 217n {vdd} 217.08n 0 237n 0 237.08n {vdd} 257n {vdd} 257.08n 0 277n 0 277.08n {vdd} 297n {vdd} 297.08n 0 307n 0 307.08n {vdd})
ra0 a0_s a0 100
va1 a1_s 0 pwl(0 0 27n 0 27.08n {vdd} 37n {vdd} 37.08n 0 47n 0 47.08n {vdd} 67n {vdd} 67.08n 0 77n 0 77.08n {vdd} 87n {vdd} 87.08n 0 107n 0 107.08n {vdd} 117n {vdd} 117.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 187n 0 187.08n {vdd} 197n {vdd} 197.08n 0 207n 0 207.08n {vdd} 227n {vdd} 227.08n 0 237n 0 237.08n {vdd} 247n {vdd} 247.08n 0 267n 0 267.08n {vdd} 277n {vdd} 277.08n 0 287n 0 287.08n {vdd})
ra1 a1_s a1 100
va2 a2_s 0 pwl(0 0 67n 0 67.08n {vdd} 77n {vdd} 77.08n 0 87n 0 87.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 227n 0 227.08n {vdd} 237n {vdd} 237.08n 0 247n 0 247.08n {vdd})
ra2 a2_s a2 100
va3 a3_s 0 pwl(0 0 147n 0 147.08n {vdd} 157n {vdd} 157.08n 0 167n 0 167.08n {vdd})
ra3 a3_s a3 100
vd0 d0_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 117n 0 117.08n {vdd} 127n {vdd} 127.08n 0 147n 0 147.08n {vdd} 157n {vdd} 157.08n 0 167n 0 167.08n {vdd} 177n {vdd} 177.08n 0 187n 0 187.08n {vdd} 197n {vdd} 197.08n 0 207n 0 207.08n {vdd} 227n {vdd} 227.08n 0 247n 0 247.08n {vdd} 257n {vdd} 257.08n 0 267n 0 267.08n {vdd} 277n {vdd} 277.08n 0 287n 0 287.08n {vdd} 297n {vdd} 297.08n 0 307n 0 307.08n {vdd})
rd0 d0_s d0 100
vd1 d1_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 117n 0 117.08n {vdd} 127n {vdd} 127.08n 0 147n 0 147.08n {vdd} 157n {vdd} 157.08n 0 167n 0 167.08n {vdd} 177n {vdd} 177.08n 0 187n 0 187.08n {vdd} 207n {vdd} 207.08n 0 217n 0 217.08n {vdd} 227n {vdd} 227.08n 0 247n 0 247.08n {vdd} 257n {vdd} 257.08n 0 267n 0 267.08n {vdd} 287n {vdd} 287.08n 0 297n 0 297.08n {vdd} 307n {vdd} 307.08n 0)
rd1 d1_s d1 100
vd2 d2_s 0 pwl(0 0 7n 0 7.08n {vdd} 17n {vdd} 17.08n 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 117n 0 117.08n {vdd} 127n {vdd} 127.08n 0 147n 0 147.08n {vdd} 157n {vdd} 157.08n 0 167n 0 167.08n {vdd} 177n {vdd} 177.08n 0 187n 0 187.08n {vdd} 197n {vdd} 197.08n 0 207n 0 207.08n {vdd} 227n {vdd} 227.08n 0 247n 0 247.08n {vdd} 257n {vdd} 257.08n 0 267n 0 267.08n {vdd} 277n {vdd} 277.08n 0 287n 0 287.08n {vdd} 297n {vdd} 297.08n 0 307n 0 307.08n {vdd})
rd2 d2_s d2 100
vd3 d3_s 0 pwl(0 0 7n 0 7.08n {vdd} 27n {vdd} 27.08n 0 37n 0 37.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 77n 0 77.08n {vdd} 87n {vdd} 87.08n 0 97n 0 97.08n {vdd} 107n {vdd} 107.08n 0 117n 0 117.08n {vdd} 127n {vdd} 127.08n 0 147n 0 147.08n {vdd} 157n {vdd} 157.08n 0 167n 0 167.08n {vdd} 187n {vdd} 187.08n 0 197n 0 197.08n {vdd} 207n {vdd} 207.08n 0 227n 0 227.08n {vdd} 247n {vdd} 247.08n 0 267n 0 267.08n {vdd} 277n {vdd} 277.08n 0 287n 0 287.08n {vdd} 297n {vdd} 297.08n 0 307n 0 307.08n {vdd})
rd3 d3_s d3 100
vd4 d4_s 0 pwl(0 0 7n 0 7.08n {vdd} 27n {vdd} 27.08n 0 37n 0 37.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 187n 0 187.08n {vdd} 197n {vdd} 197.08n 0 207n 0 207.08n {vdd} 227n {vdd} 227.08n 0 237n 0 237.08n {vdd} 247n {vdd} 247.08n 0 257n 0 257.08n {vdd} 267n {vdd} 267.08n 0 277n 0 277.08n {vdd} 287n {vdd} 287.08n 0 297n 0 297.08n {vdd} 307n {vdd} 307.08n 0)
rd4 d4_s d4 100
vd5 d5_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 77n 0 77.08n {vdd} 87n {vdd} 87.08n 0 97n 0 97.08n {vdd} 107n {vdd} 107.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 187n 0 187.08n {vdd} 207n {vdd} 207.08n 0 217n 0 217.08n {vdd} 227n {vdd} 227.08n 0 247n 0 247.08n {vdd} 287n {vdd} 287.08n 0 297n 0 297.08n {vdd} 307n {vdd} 307.08n 0)
rd5 d5_s d5 100
vd6 d6_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 177n 0 177.08n {vdd} 187n {vdd} 187.08n 0 197n 0 197.08n {vdd} 207n {vdd} 207.08n 0 227n 0 227.08n {vdd} 247n {vdd} 247.08n 0 277n 0 277.08n {vdd} 287n {vdd} 287.08n 0 297n 0 297.08n {vdd} 307n {vdd} 307.08n 0)
rd6 d6_s d6 100
vd7 d7_s 0 pwl(0 0 7n 0 7.08n {vdd} 27n {vdd} 27.08n 0 37n 0 37.08n {vdd} 47n {vdd} 47.08n 0 57n 0 57.08n {vdd} 67n {vdd} 67.08n 0 77n 0 77.08n {vdd} 87n {vdd} 87.08n 0 97n 0 97.08n {vdd} 107n {vdd} 107.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 157n 0 157.08n {vdd} 167n {vdd} 167.08n 0 187n 0 187.08n {vdd} 207n {vdd} 207.08n 0 227n 0 227.08n {vdd} 237n {vdd} 237.08n 0 247n 0 247.08n {vdd} 267n {vdd} 267.08n 0 287n 0 287.08n {vdd} 297n {vdd} 297.08n 0 307n 0 307.08n {vdd})
rd7 d7_s d7 100
vd8 d8_s 0 pwl(0 0 7n 0 7.08n {vdd} 27n {vdd} 27.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 207n 0 207.08n {vdd} 227n {vdd} 227.08n 0 247n 0 247.08n {vdd} 267n {vdd} 267.08n 0 277n 0 277.08n {vdd} 287n {vdd} 287.08n 0)
rd8 d8_s d8 100
vd9 d9_s 0 pwl(0 {vdd} 27n {vdd} 27.08n 0 77n 0 77.08n {vdd} 87n {vdd} 87.08n 0 97n 0 97.08n {vdd} 107n {vdd} 107.08n 0 147n 0 147.08n {vdd} 207n {vdd} 207.08n 0 227n 0 227.08n {vdd} 237n {vdd} 237.08n 0 247n 0 247.08n {vdd} 267n {vdd} 267.08n 0)
rd9 d9_s d9 100
vd10 d10_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 147n 0 147.08n {vdd} 207n {vdd} 207.08n 0 247n 0 247.08n {vdd} 267n {vdd} 267.08n 0)
rd10 d10_s d10 100
vd11 d11_s 0 pwl(0 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 187n 0 187.08n {vdd} 247n {vdd} 247.08n 0 287n 0 287.08n {vdd})
rd11 d11_s d11 100
vd12 d12_s 0 pwl(0 0 7n 0 7.08n {vdd} 47n {vdd} 47.08n 0 147n 0 147.08n {vdd} 227n {vdd} 227.08n 0)
rd12 d12_s d12 100
vd13 d13_s 0 pwl(0 {vdd} 27n {vdd} 27.08n 0 87n 0 87.08n {vdd} 107n {vdd} 107.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 187n 0 187.08n {vdd} 227n {vdd} 227.08n 0 267n 0 267.08n {vdd})
rd13 d13_s d13 100
vd14 d14_s 0 pwl(0 {vdd} 7n {vdd} 7.08n 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 127n 0 127.08n {vdd} 147n {vdd} 147.08n 0 187n 0 187.08n {vdd} 247n {vdd} 247.08n 0 267n 0 267.08n {vdd})
rd14 d14_s d14 100
vd15 d15_s 0 pwl(0 0 27n 0 27.08n {vdd} 47n {vdd} 47.08n 0 147n 0 147.08n {vdd} 227n {vdd} 227.08n 0 267n 0 267.08n {vdd})
rd15 d15_s d15 100

* preset: awake and idle, array loaded
.include benches/array_preset.inc
.ic v(xmacro.xheader.slp)=0 v(xmacro.xheader.pdci)=0 v(xmacro.xctrl.acti)=0 v(xmacro.wlen)=0 v(xmacro.xtiming.fired)=0 v(xmacro.xcolumn0.xlatch_store)=0
+ v(xmacro.xcolumn1.xlatch_store)=0 v(xmacro.xcolumn2.xlatch_store)=0 v(xmacro.xcolumn3.xlatch_store)=0 v(xmacro.xcolumn4.xlatch_store)=0 v(xmacro.xcolumn5.xlatch_store)=0 v(xmacro.xcolumn6.xlatch_store)=0
+ v(xmacro.xcolumn7.xlatch_store)=0 v(xmacro.xcolumn8.xlatch_store)=0 v(xmacro.xcolumn9.xlatch_store)=0 v(xmacro.xcolumn10.xlatch_store)=0 v(xmacro.xcolumn11.xlatch_store)=0 v(xmacro.xcolumn12.xlatch_store)=0
+ v(xmacro.xcolumn13.xlatch_store)=0 v(xmacro.xcolumn14.xlatch_store)=0 v(xmacro.xcolumn15.xlatch_store)=0

.control
tran 50p 322n
let vhalf = 0.5 * v(vsup)[0]

* bits read back, sampled 1 ns before the next edge
let bits_correct = 0
meas tran read2_b0 find v(q0) at=31n
let bits_correct = bits_correct + (read2_b0 lt vhalf)
meas tran read2_b1 find v(q1) at=31n
let bits_correct = bits_correct + (read2_b1 lt vhalf)
meas tran read2_b2 find v(q2) at=31n
let bits_correct = bits_correct + (read2_b2 lt vhalf)
meas tran read2_b3 find v(q3) at=31n
let bits_correct = bits_correct + (read2_b3 lt vhalf)
meas tran read2_b4 find v(q4) at=31n
let bits_correct = bits_correct + (read2_b4 lt vhalf)
meas tran read2_b5 find v(q5) at=31n
let bits_correct = bits_correct + (read2_b5 lt vhalf)
meas tran read2_b6 find v(q6) at=31n
let bits_correct = bits_correct + (read2_b6 lt vhalf)
meas tran read2_b7 find v(q7) at=31n
let bits_correct = bits_correct + (read2_b7 lt vhalf)
meas tran read2_b8 find v(q8) at=31n
let bits_correct = bits_correct + (read2_b8 lt vhalf)
meas tran read2_b9 find v(q9) at=31n
let bits_correct = bits_correct + (read2_b9 gt vhalf)
meas tran read2_b10 find v(q10) at=31n
let bits_correct = bits_correct + (read2_b10 gt vhalf)
meas tran read2_b11 find v(q11) at=31n
let bits_correct = bits_correct + (read2_b11 lt vhalf)
meas tran read2_b12 find v(q12) at=31n
let bits_correct = bits_correct + (read2_b12 lt vhalf)
meas tran read2_b13 find v(q13) at=31n
let bits_correct = bits_correct + (read2_b13 gt vhalf)
meas tran read2_b14 find v(q14) at=31n
let bits_correct = bits_correct + (read2_b14 gt vhalf)
meas tran read2_b15 find v(q15) at=31n
let bits_correct = bits_correct + (read2_b15 lt vhalf)
meas tran read4_b0 find v(q0) at=51n
let bits_correct = bits_correct + (read4_b0 gt vhalf)
meas tran read4_b1 find v(q1) at=51n
let bits_correct = bits_correct + (read4_b1 gt vhalf)
meas tran read4_b2 find v(q2) at=51n
let bits_correct = bits_correct + (read4_b2 gt vhalf)
meas tran read4_b3 find v(q3) at=51n
let bits_correct = bits_correct + (read4_b3 gt vhalf)
meas tran read4_b4 find v(q4) at=51n
let bits_correct = bits_correct + (read4_b4 gt vhalf)
meas tran read4_b5 find v(q5) at=51n
let bits_correct = bits_correct + (read4_b5 gt vhalf)
meas tran read4_b6 find v(q6) at=51n
let bits_correct = bits_correct + (read4_b6 gt vhalf)
meas tran read4_b7 find v(q7) at=51n
let bits_correct = bits_correct + (read4_b7 gt vhalf)
meas tran read4_b8 find v(q8) at=51n
let bits_correct = bits_correct + (read4_b8 gt vhalf)
meas tran read4_b9 find v(q9) at=51n
let bits_correct = bits_correct + (read4_b9 gt vhalf)
meas tran read4_b10 find v(q10) at=51n
let bits_correct = bits_correct + (read4_b10 lt vhalf)
meas tran read4_b11 find v(q11) at=51n
let bits_correct = bits_correct + (read4_b11 lt vhalf)
meas tran read4_b12 find v(q12) at=51n
let bits_correct = bits_correct + (read4_b12 gt vhalf)
meas tran read4_b13 find v(q13) at=51n
let bits_correct = bits_correct + (read4_b13 gt vhalf)
meas tran read4_b14 find v(q14) at=51n
let bits_correct = bits_correct + (read4_b14 lt vhalf)
meas tran read4_b15 find v(q15) at=51n
let bits_correct = bits_correct + (read4_b15 lt vhalf)
meas tran read6_b0 find v(q0) at=71n
let bits_correct = bits_correct + (read6_b0 gt vhalf)
meas tran read6_b1 find v(q1) at=71n
let bits_correct = bits_correct + (read6_b1 gt vhalf)
meas tran read6_b2 find v(q2) at=71n
let bits_correct = bits_correct + (read6_b2 gt vhalf)
meas tran read6_b3 find v(q3) at=71n
let bits_correct = bits_correct + (read6_b3 lt vhalf)
meas tran read6_b4 find v(q4) at=71n
let bits_correct = bits_correct + (read6_b4 lt vhalf)
meas tran read6_b5 find v(q5) at=71n
let bits_correct = bits_correct + (read6_b5 gt vhalf)
meas tran read6_b6 find v(q6) at=71n
let bits_correct = bits_correct + (read6_b6 gt vhalf)
meas tran read6_b7 find v(q7) at=71n
let bits_correct = bits_correct + (read6_b7 lt vhalf)
meas tran read6_b8 find v(q8) at=71n
let bits_correct = bits_correct + (read6_b8 lt vhalf)
meas tran read6_b9 find v(q9) at=71n
let bits_correct = bits_correct + (read6_b9 lt vhalf)
meas tran read6_b10 find v(q10) at=71n
let bits_correct = bits_correct + (read6_b10 gt vhalf)
meas tran read6_b11 find v(q11) at=71n
let bits_correct = bits_correct + (read6_b11 gt vhalf)
meas tran read6_b12 find v(q12) at=71n
let bits_correct = bits_correct + (read6_b12 gt vhalf)
meas tran read6_b13 find v(q13) at=71n
let bits_correct = bits_correct + (read6_b13 lt vhalf)
meas tran read6_b14 find v(q14) at=71n
let bits_correct = bits_correct + (read6_b14 gt vhalf)
meas tran read6_b15 find v(q15) at=71n
let bits_correct = bits_correct + (read6_b15 gt vhalf)
meas tran read8_b0 find v(q0) at=91n
let bits_correct = bits_correct + (read8_b0 lt vhalf)
meas tran read8_b1 find v(q1) at=91n
let bits_correct = bits_correct + (read8_b1 lt vhalf)
meas tran read8_b2 find v(q2) at=91n
let bits_correct = bits_correct + (read8_b2 lt vhalf)
meas tran read8_b3 find v(q3) at=91n
let bits_correct = bits_correct + (read8_b3 lt vhalf)
meas tran read8_b4 find v(q4) at=91n
let bits_correct = bits_correct + (read8_b4 lt vhalf)
meas tran read8_b5 find v(q5) at=91n
let bits_correct = bits_correct + (read8_b5 lt vhalf)
meas tran read8_b6 find v(q6) at=91n
let bits_correct = bits_correct + (read8_b6 lt vhalf)
meas tran read8_b7 find v(q7) at=91n
let bits_correct = bits_correct + (read8_b7 lt vhalf)
meas tran read8_b8 find v(q8) at=91n
let bits_correct = bits_correct + (read8_b8 lt vhalf)
meas tran read8_b9 find v(q9) at=91n
let bits_correct = bits_correct + (read8_b9 lt vhalf)
meas tran read8_b10 find v(q10) at=91n
let bits_correct = bits_correct + (read8_b10 lt vhalf)
meas tran read8_b11 find v(q11) at=91n
let bits_correct = bits_correct + (read8_b11 lt vhalf)
meas tran read8_b12 find v(q12) at=91n
let bits_correct = bits_correct + (read8_b12 lt vhalf)
meas tran read8_b13 find v(q13) at=91n
let bits_correct = bits_correct + (read8_b13 lt vhalf)
meas tran read8_b14 find v(q14) at=91n
let bits_correct = bits_correct + (read8_b14 lt vhalf)
meas tran read8_b15 find v(q15) at=91n
let bits_correct = bits_correct + (read8_b15 lt vhalf)
meas tran read10_b0 find v(q0) at=111n
let bits_correct = bits_correct + (read10_b0 lt vhalf)
meas tran read10_b1 find v(q1) at=111n
let bits_correct = bits_correct + (read10_b1 lt vhalf)
meas tran read10_b2 find v(q2) at=111n
let bits_correct = bits_correct + (read10_b2 lt vhalf)
meas tran read10_b3 find v(q3) at=111n
let bits_correct = bits_correct + (read10_b3 lt vhalf)
meas tran read10_b4 find v(q4) at=111n
let bits_correct = bits_correct + (read10_b4 lt vhalf)
meas tran read10_b5 find v(q5) at=111n
let bits_correct = bits_correct + (read10_b5 lt vhalf)
meas tran read10_b6 find v(q6) at=111n
let bits_correct = bits_correct + (read10_b6 lt vhalf)
meas tran read10_b7 find v(q7) at=111n
let bits_correct = bits_correct + (read10_b7 lt vhalf)
meas tran read10_b8 find v(q8) at=111n
let bits_correct = bits_correct + (read10_b8 lt vhalf)
meas tran read10_b9 find v(q9) at=111n
let bits_correct = bits_correct + (read10_b9 lt vhalf)
meas tran read10_b10 find v(q10) at=111n
let bits_correct = bits_correct + (read10_b10 lt vhalf)
meas tran read10_b11 find v(q11) at=111n
let bits_correct = bits_correct + (read10_b11 lt vhalf)
meas tran read10_b12 find v(q12) at=111n
let bits_correct = bits_correct + (read10_b12 lt vhalf)
meas tran read10_b13 find v(q13) at=111n
let bits_correct = bits_correct + (read10_b13 lt vhalf)
meas tran read10_b14 find v(q14) at=111n
let bits_correct = bits_correct + (read10_b14 lt vhalf)
meas tran read10_b15 find v(q15) at=111n
let bits_correct = bits_correct + (read10_b15 lt vhalf)
meas tran read12_b0 find v(q0) at=131n
let bits_correct = bits_correct + (read12_b0 gt vhalf)
meas tran read12_b1 find v(q1) at=131n
let bits_correct = bits_correct + (read12_b1 gt vhalf)
meas tran read12_b2 find v(q2) at=131n
let bits_correct = bits_correct + (read12_b2 gt vhalf)
meas tran read12_b3 find v(q3) at=131n
let bits_correct = bits_correct + (read12_b3 lt vhalf)
meas tran read12_b4 find v(q4) at=131n
let bits_correct = bits_correct + (read12_b4 gt vhalf)
meas tran read12_b5 find v(q5) at=131n
let bits_correct = bits_correct + (read12_b5 lt vhalf)
meas tran read12_b6 find v(q6) at=131n
let bits_correct = bits_correct + (read12_b6 gt vhalf)
meas tran read12_b7 find v(q7) at=131n
let bits_correct = bits_correct + (read12_b7 lt vhalf)
meas tran read12_b8 find v(q8) at=131n
let bits_correct = bits_correct + (read12_b8 gt vhalf)
meas tran read12_b9 find v(q9) at=131n
let bits_correct = bits_correct + (read12_b9 lt vhalf)
meas tran read12_b10 find v(q10) at=131n
let bits_correct = bits_correct + (read12_b10 lt vhalf)
meas tran read12_b11 find v(q11) at=131n
let bits_correct = bits_correct + (read12_b11 lt vhalf)
meas tran read12_b12 find v(q12) at=131n
let bits_correct = bits_correct + (read12_b12 lt vhalf)
meas tran read12_b13 find v(q13) at=131n
let bits_correct = bits_correct + (read12_b13 gt vhalf)
meas tran read12_b14 find v(q14) at=131n
let bits_correct = bits_correct + (read12_b14 lt vhalf)
meas tran read12_b15 find v(q15) at=131n
let bits_correct = bits_correct + (read12_b15 lt vhalf)
meas tran read14_b0 find v(q0) at=151n
let bits_correct = bits_correct + (read14_b0 lt vhalf)
meas tran read14_b1 find v(q1) at=151n
let bits_correct = bits_correct + (read14_b1 lt vhalf)
meas tran read14_b2 find v(q2) at=151n
let bits_correct = bits_correct + (read14_b2 lt vhalf)
meas tran read14_b3 find v(q3) at=151n
let bits_correct = bits_correct + (read14_b3 lt vhalf)
meas tran read14_b4 find v(q4) at=151n
let bits_correct = bits_correct + (read14_b4 lt vhalf)
meas tran read14_b5 find v(q5) at=151n
let bits_correct = bits_correct + (read14_b5 lt vhalf)
meas tran read14_b6 find v(q6) at=151n
let bits_correct = bits_correct + (read14_b6 lt vhalf)
meas tran read14_b7 find v(q7) at=151n
let bits_correct = bits_correct + (read14_b7 lt vhalf)
meas tran read14_b8 find v(q8) at=151n
let bits_correct = bits_correct + (read14_b8 lt vhalf)
meas tran read14_b9 find v(q9) at=151n
let bits_correct = bits_correct + (read14_b9 lt vhalf)
meas tran read14_b10 find v(q10) at=151n
let bits_correct = bits_correct + (read14_b10 lt vhalf)
meas tran read14_b11 find v(q11) at=151n
let bits_correct = bits_correct + (read14_b11 lt vhalf)
meas tran read14_b12 find v(q12) at=151n
let bits_correct = bits_correct + (read14_b12 lt vhalf)
meas tran read14_b13 find v(q13) at=151n
let bits_correct = bits_correct + (read14_b13 lt vhalf)
meas tran read14_b14 find v(q14) at=151n
let bits_correct = bits_correct + (read14_b14 lt vhalf)
meas tran read14_b15 find v(q15) at=151n
let bits_correct = bits_correct + (read14_b15 lt vhalf)
meas tran read16_b0 find v(q0) at=171n
let bits_correct = bits_correct + (read16_b0 lt vhalf)
meas tran read16_b1 find v(q1) at=171n
let bits_correct = bits_correct + (read16_b1 lt vhalf)
meas tran read16_b2 find v(q2) at=171n
let bits_correct = bits_correct + (read16_b2 lt vhalf)
meas tran read16_b3 find v(q3) at=171n
let bits_correct = bits_correct + (read16_b3 lt vhalf)
meas tran read16_b4 find v(q4) at=171n
let bits_correct = bits_correct + (read16_b4 gt vhalf)
meas tran read16_b5 find v(q5) at=171n
let bits_correct = bits_correct + (read16_b5 gt vhalf)
meas tran read16_b6 find v(q6) at=171n
let bits_correct = bits_correct + (read16_b6 gt vhalf)
meas tran read16_b7 find v(q7) at=171n
let bits_correct = bits_correct + (read16_b7 gt vhalf)
meas tran read16_b8 find v(q8) at=171n
let bits_correct = bits_correct + (read16_b8 gt vhalf)
meas tran read16_b9 find v(q9) at=171n
let bits_correct = bits_correct + (read16_b9 lt vhalf)
meas tran read16_b10 find v(q10) at=171n
let bits_correct = bits_correct + (read16_b10 lt vhalf)
meas tran read16_b11 find v(q11) at=171n
let bits_correct = bits_correct + (read16_b11 gt vhalf)
meas tran read16_b12 find v(q12) at=171n
let bits_correct = bits_correct + (read16_b12 lt vhalf)
meas tran read16_b13 find v(q13) at=171n
let bits_correct = bits_correct + (read16_b13 gt vhalf)
meas tran read16_b14 find v(q14) at=171n
let bits_correct = bits_correct + (read16_b14 gt vhalf)
meas tran read16_b15 find v(q15) at=171n
let bits_correct = bits_correct + (read16_b15 lt vhalf)
meas tran read18_b0 find v(q0) at=191n
let bits_correct = bits_correct + (read18_b0 gt vhalf)
meas tran read18_b1 find v(q1) at=191n
let bits_correct = bits_correct + (read18_b1 gt vhalf)
meas tran read18_b2 find v(q2) at=191n
let bits_correct = bits_correct + (read18_b2 gt vhalf)
meas tran read18_b3 find v(q3) at=191n
let bits_correct = bits_correct + (read18_b3 gt vhalf)
meas tran read18_b4 find v(q4) at=191n
let bits_correct = bits_correct + (read18_b4 lt vhalf)
meas tran read18_b5 find v(q5) at=191n
let bits_correct = bits_correct + (read18_b5 lt vhalf)
meas tran read18_b6 find v(q6) at=191n
let bits_correct = bits_correct + (read18_b6 lt vhalf)
meas tran read18_b7 find v(q7) at=191n
let bits_correct = bits_correct + (read18_b7 lt vhalf)
meas tran read18_b8 find v(q8) at=191n
let bits_correct = bits_correct + (read18_b8 lt vhalf)
meas tran read18_b9 find v(q9) at=191n
let bits_correct = bits_correct + (read18_b9 gt vhalf)
meas tran read18_b10 find v(q10) at=191n
let bits_correct = bits_correct + (read18_b10 gt vhalf)
meas tran read18_b11 find v(q11) at=191n
let bits_correct = bits_correct + (read18_b11 lt vhalf)
meas tran read18_b12 find v(q12) at=191n
let bits_correct = bits_correct + (read18_b12 gt vhalf)
meas tran read18_b13 find v(q13) at=191n
let bits_correct = bits_correct + (read18_b13 lt vhalf)
meas tran read18_b14 find v(q14) at=191n
let bits_correct = bits_correct + (read18_b14 lt vhalf)
meas tran read18_b15 find v(q15) at=191n
let bits_correct = bits_correct + (read18_b15 gt vhalf)
meas tran read20_b0 find v(q0) at=211n
let bits_correct = bits_correct + (read20_b0 gt vhalf)
meas tran read20_b1 find v(q1) at=211n
let bits_correct = bits_correct + (read20_b1 gt vhalf)
meas tran read20_b2 find v(q2) at=211n
let bits_correct = bits_correct + (read20_b2 gt vhalf)
meas tran read20_b3 find v(q3) at=211n
let bits_correct = bits_correct + (read20_b3 gt vhalf)
meas tran read20_b4 find v(q4) at=211n
let bits_correct = bits_correct + (read20_b4 lt vhalf)
meas tran read20_b5 find v(q5) at=211n
let bits_correct = bits_correct + (read20_b5 lt vhalf)
meas tran read20_b6 find v(q6) at=211n
let bits_correct = bits_correct + (read20_b6 lt vhalf)
meas tran read20_b7 find v(q7) at=211n
let bits_correct = bits_correct + (read20_b7 lt vhalf)
meas tran read20_b8 find v(q8) at=211n
let bits_correct = bits_correct + (read20_b8 lt vhalf)
meas tran read20_b9 find v(q9) at=211n
let bits_correct = bits_correct + (read20_b9 gt vhalf)
meas tran read20_b10 find v(q10) at=211n
let bits_correct = bits_correct + (read20_b10 gt vhalf)
meas tran read20_b11 find v(q11) at=211n
let bits_correct = bits_correct + (read20_b11 lt vhalf)
meas tran read20_b12 find v(q12) at=211n
let bits_correct = bits_correct + (read20_b12 gt vhalf)
meas tran read20_b13 find v(q13) at=211n
let bits_correct = bits_correct + (read20_b13 lt vhalf)
meas tran read20_b14 find v(q14) at=211n
let bits_correct = bits_correct + (read20_b14 lt vhalf)
meas tran read20_b15 find v(q15) at=211n
let bits_correct = bits_correct + (read20_b15 gt vhalf)
meas tran read22_b0 find v(q0) at=231n
let bits_correct = bits_correct + (read22_b0 gt vhalf)
meas tran read22_b1 find v(q1) at=231n
let bits_correct = bits_correct + (read22_b1 gt vhalf)
meas tran read22_b2 find v(q2) at=231n
let bits_correct = bits_correct + (read22_b2 gt vhalf)
meas tran read22_b3 find v(q3) at=231n
let bits_correct = bits_correct + (read22_b3 lt vhalf)
meas tran read22_b4 find v(q4) at=231n
let bits_correct = bits_correct + (read22_b4 gt vhalf)
meas tran read22_b5 find v(q5) at=231n
let bits_correct = bits_correct + (read22_b5 gt vhalf)
meas tran read22_b6 find v(q6) at=231n
let bits_correct = bits_correct + (read22_b6 lt vhalf)
meas tran read22_b7 find v(q7) at=231n
let bits_correct = bits_correct + (read22_b7 gt vhalf)
meas tran read22_b8 find v(q8) at=231n
let bits_correct = bits_correct + (read22_b8 lt vhalf)
meas tran read22_b9 find v(q9) at=231n
let bits_correct = bits_correct + (read22_b9 gt vhalf)
meas tran read22_b10 find v(q10) at=231n
let bits_correct = bits_correct + (read22_b10 gt vhalf)
meas tran read22_b11 find v(q11) at=231n
let bits_correct = bits_correct + (read22_b11 gt vhalf)
meas tran read22_b12 find v(q12) at=231n
let bits_correct = bits_correct + (read22_b12 gt vhalf)
meas tran read22_b13 find v(q13) at=231n
let bits_correct = bits_correct + (read22_b13 gt vhalf)
meas tran read22_b14 find v(q14) at=231n
let bits_correct = bits_correct + (read22_b14 gt vhalf)
meas tran read22_b15 find v(q15) at=231n
let bits_correct = bits_correct + (read22_b15 gt vhalf)
meas tran read24_b0 find v(q0) at=251n
let bits_correct = bits_correct + (read24_b0 gt vhalf)
meas tran read24_b1 find v(q1) at=251n
let bits_correct = bits_correct + (read24_b1 lt vhalf)
meas tran read24_b2 find v(q2) at=251n
let bits_correct = bits_correct + (read24_b2 gt vhalf)
meas tran read24_b3 find v(q3) at=251n
let bits_correct = bits_correct + (read24_b3 lt vhalf)
meas tran read24_b4 find v(q4) at=251n
let bits_correct = bits_correct + (read24_b4 gt vhalf)
meas tran read24_b5 find v(q5) at=251n
let bits_correct = bits_correct + (read24_b5 lt vhalf)
meas tran read24_b6 find v(q6) at=251n
let bits_correct = bits_correct + (read24_b6 lt vhalf)
meas tran read24_b7 find v(q7) at=251n
let bits_correct = bits_correct + (read24_b7 lt vhalf)
meas tran read24_b8 find v(q8) at=251n
let bits_correct = bits_correct + (read24_b8 gt vhalf)
meas tran read24_b9 find v(q9) at=251n
let bits_correct = bits_correct + (read24_b9 lt vhalf)
meas tran read24_b10 find v(q10) at=251n
let bits_correct = bits_correct + (read24_b10 lt vhalf)
meas tran read24_b11 find v(q11) at=251n
let bits_correct = bits_correct + (read24_b11 gt vhalf)
meas tran read24_b12 find v(q12) at=251n
let bits_correct = bits_correct + (read24_b12 gt vhalf)
meas tran read24_b13 find v(q13) at=251n
let bits_correct = bits_correct + (read24_b13 gt vhalf)
meas tran read24_b14 find v(q14) at=251n
let bits_correct = bits_correct + (read24_b14 gt vhalf)
meas tran read24_b15 find v(q15) at=251n
let bits_correct = bits_correct + (read24_b15 gt vhalf)
meas tran read26_b0 find v(q0) at=271n
let bits_correct = bits_correct + (read26_b0 lt vhalf)
meas tran read26_b1 find v(q1) at=271n
let bits_correct = bits_correct + (read26_b1 lt vhalf)
meas tran read26_b2 find v(q2) at=271n
let bits_correct = bits_correct + (read26_b2 lt vhalf)
meas tran read26_b3 find v(q3) at=271n
let bits_correct = bits_correct + (read26_b3 gt vhalf)
meas tran read26_b4 find v(q4) at=271n
let bits_correct = bits_correct + (read26_b4 lt vhalf)
meas tran read26_b5 find v(q5) at=271n
let bits_correct = bits_correct + (read26_b5 lt vhalf)
meas tran read26_b6 find v(q6) at=271n
let bits_correct = bits_correct + (read26_b6 gt vhalf)
meas tran read26_b7 find v(q7) at=271n
let bits_correct = bits_correct + (read26_b7 gt vhalf)
meas tran read26_b8 find v(q8) at=271n
let bits_correct = bits_correct + (read26_b8 lt vhalf)
meas tran read26_b9 find v(q9) at=271n
let bits_correct = bits_correct + (read26_b9 gt vhalf)
meas tran read26_b10 find v(q10) at=271n
let bits_correct = bits_correct + (read26_b10 lt vhalf)
meas tran read26_b11 find v(q11) at=271n
let bits_correct = bits_correct + (read26_b11 gt vhalf)
meas tran read26_b12 find v(q12) at=271n
let bits_correct = bits_correct + (read26_b12 lt vhalf)
meas tran read26_b13 find v(q13) at=271n
let bits_correct = bits_correct + (read26_b13 lt vhalf)
meas tran read26_b14 find v(q14) at=271n
let bits_correct = bits_correct + (read26_b14 gt vhalf)
meas tran read26_b15 find v(q15) at=271n
let bits_correct = bits_correct + (read26_b15 lt vhalf)
meas tran read28_b0 find v(q0) at=291n
let bits_correct = bits_correct + (read28_b0 gt vhalf)
meas tran read28_b1 find v(q1) at=291n
let bits_correct = bits_correct + (read28_b1 gt vhalf)
meas tran read28_b2 find v(q2) at=291n
let bits_correct = bits_correct + (read28_b2 gt vhalf)
meas tran read28_b3 find v(q3) at=291n
let bits_correct = bits_correct + (read28_b3 lt vhalf)
meas tran read28_b4 find v(q4) at=291n
let bits_correct = bits_correct + (read28_b4 lt vhalf)
meas tran read28_b5 find v(q5) at=291n
let bits_correct = bits_correct + (read28_b5 gt vhalf)
meas tran read28_b6 find v(q6) at=291n
let bits_correct = bits_correct + (read28_b6 lt vhalf)
meas tran read28_b7 find v(q7) at=291n
let bits_correct = bits_correct + (read28_b7 gt vhalf)
meas tran read28_b8 find v(q8) at=291n
let bits_correct = bits_correct + (read28_b8 gt vhalf)
meas tran read28_b9 find v(q9) at=291n
let bits_correct = bits_correct + (read28_b9 gt vhalf)
meas tran read28_b10 find v(q10) at=291n
let bits_correct = bits_correct + (read28_b10 gt vhalf)
meas tran read28_b11 find v(q11) at=291n
let bits_correct = bits_correct + (read28_b11 lt vhalf)
meas tran read28_b12 find v(q12) at=291n
let bits_correct = bits_correct + (read28_b12 lt vhalf)
meas tran read28_b13 find v(q13) at=291n
let bits_correct = bits_correct + (read28_b13 lt vhalf)
meas tran read28_b14 find v(q14) at=291n
let bits_correct = bits_correct + (read28_b14 lt vhalf)
meas tran read28_b15 find v(q15) at=291n
let bits_correct = bits_correct + (read28_b15 lt vhalf)
meas tran read30_b0 find v(q0) at=311n
let bits_correct = bits_correct + (read30_b0 gt vhalf)
meas tran read30_b1 find v(q1) at=311n
let bits_correct = bits_correct + (read30_b1 gt vhalf)
meas tran read30_b2 find v(q2) at=311n
let bits_correct = bits_correct + (read30_b2 gt vhalf)
meas tran read30_b3 find v(q3) at=311n
let bits_correct = bits_correct + (read30_b3 gt vhalf)
meas tran read30_b4 find v(q4) at=311n
let bits_correct = bits_correct + (read30_b4 lt vhalf)
meas tran read30_b5 find v(q5) at=311n
let bits_correct = bits_correct + (read30_b5 gt vhalf)
meas tran read30_b6 find v(q6) at=311n
let bits_correct = bits_correct + (read30_b6 lt vhalf)
meas tran read30_b7 find v(q7) at=311n
let bits_correct = bits_correct + (read30_b7 lt vhalf)
meas tran read30_b8 find v(q8) at=311n
let bits_correct = bits_correct + (read30_b8 lt vhalf)
meas tran read30_b9 find v(q9) at=311n
let bits_correct = bits_correct + (read30_b9 lt vhalf)
meas tran read30_b10 find v(q10) at=311n
let bits_correct = bits_correct + (read30_b10 lt vhalf)
meas tran read30_b11 find v(q11) at=311n
let bits_correct = bits_correct + (read30_b11 lt vhalf)
meas tran read30_b12 find v(q12) at=311n
let bits_correct = bits_correct + (read30_b12 lt vhalf)
meas tran read30_b13 find v(q13) at=311n
let bits_correct = bits_correct + (read30_b13 gt vhalf)
meas tran read30_b14 find v(q14) at=311n
let bits_correct = bits_correct + (read30_b14 gt vhalf)
meas tran read30_b15 find v(q15) at=311n
let bits_correct = bits_correct + (read30_b15 gt vhalf)
meas tran read31_b0 find v(q0) at=321n
let bits_correct = bits_correct + (read31_b0 gt vhalf)
meas tran read31_b1 find v(q1) at=321n
let bits_correct = bits_correct + (read31_b1 lt vhalf)
meas tran read31_b2 find v(q2) at=321n
let bits_correct = bits_correct + (read31_b2 gt vhalf)
meas tran read31_b3 find v(q3) at=321n
let bits_correct = bits_correct + (read31_b3 gt vhalf)
meas tran read31_b4 find v(q4) at=321n
let bits_correct = bits_correct + (read31_b4 lt vhalf)
meas tran read31_b5 find v(q5) at=321n
let bits_correct = bits_correct + (read31_b5 lt vhalf)
meas tran read31_b6 find v(q6) at=321n
let bits_correct = bits_correct + (read31_b6 lt vhalf)
meas tran read31_b7 find v(q7) at=321n
let bits_correct = bits_correct + (read31_b7 gt vhalf)
meas tran read31_b8 find v(q8) at=321n
let bits_correct = bits_correct + (read31_b8 lt vhalf)
meas tran read31_b9 find v(q9) at=321n
let bits_correct = bits_correct + (read31_b9 lt vhalf)
meas tran read31_b10 find v(q10) at=321n
let bits_correct = bits_correct + (read31_b10 lt vhalf)
meas tran read31_b11 find v(q11) at=321n
let bits_correct = bits_correct + (read31_b11 gt vhalf)
meas tran read31_b12 find v(q12) at=321n
let bits_correct = bits_correct + (read31_b12 lt vhalf)
meas tran read31_b13 find v(q13) at=321n
let bits_correct = bits_correct + (read31_b13 gt vhalf)
meas tran read31_b14 find v(q14) at=321n
let bits_correct = bits_correct + (read31_b14 gt vhalf)
meas tran read31_b15 find v(q15) at=321n
let bits_correct = bits_correct + (read31_b15 gt vhalf)

* supply power over every cycle
meas tran supply_current avg i(vsupply) from=2n to=322n
let power_uw = -1e6 * supply_current * v(vsup)[0]
let d_rising_per_bit_cycle = 0.254
print bits_correct power_uw d_rising_per_bit_cycle
.endc
.end
