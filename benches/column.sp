* one column alone: read a 0 from row 5, then a 1 from row 10
* Word line, precharge, SAE and LE follow the macro's timing from the bench's own
* edges, so the figures belong to the column. Q starts at 1, so both reads move it.

.include spice/sram_column.spice

.param edge=60p pulse=0.30n
.param t1=1n t2=6n

* supplies, VDDP at VDD as with the header on
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
rsupplyp vsup vddp 1
vground vss 0 0

* precharge off from t1 to the end of each read, through a kit buffer
xpredrive pre_n pre_n_s vdd vss sg13g2_buf_8
vpre pre_n_s 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t1 + 2n} {vdd} {t1 + 2n + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + 2n} {vdd} {t2 + 2n + edge} 0)

* word-line pulses of one self-timed length through a driver's 1 kohm
vwl5 wl5_s 0 pwl(0 0 {t1 + 0.1n} 0 {t1 + 0.1n + edge} {vdd} {t1 + 0.1n + pulse} {vdd}
+ {t1 + 0.1n + pulse + edge} 0)
vwl10 wl10_s 0 pwl(0 0 {t2 + 0.1n} 0 {t2 + 0.1n + edge} {vdd} {t2 + 0.1n + pulse} {vdd}
+ {t2 + 0.1n + pulse + edge} 0)
rwl5 wl5_s wl5 1k
rwl10 wl10_s wl10 1k
vwloff wloff 0 0

* SAE after the word line falls, LE 0.1 ns after SAE, each through a kit buffer
xsaedrive sae sae_s vdd vss sg13g2_buf_8
xledrive le le_s vdd vss sg13g2_buf_8
vsae sae_s 0 pwl(0 0 {t1 + 0.5n} 0 {t1 + 0.5n + edge} {vdd} {t1 + 1.5n} {vdd} {t1 + 1.5n + edge} 0
+ {t2 + 0.5n} 0 {t2 + 0.5n + edge} {vdd} {t2 + 1.5n} {vdd} {t2 + 1.5n + edge} 0)
vle le_s 0 pwl(0 0 {t1 + 0.6n} 0 {t1 + 0.6n + edge} {vdd} {t1 + 1.4n} {vdd} {t1 + 1.4n + edge} 0
+ {t2 + 0.6n} 0 {t2 + 0.6n + edge} {vdd} {t2 + 1.4n} {vdd} {t2 + 1.4n + edge} 0)

* no write
vwe we 0 0
vdl dl 0 0

* Q into a flip-flop input and its wire
cq q vss 10f

xcolumn wloff wloff wloff wloff wloff wl5 wloff wloff wloff wloff wl10 wloff wloff wloff wloff wloff
+ pre_n we dl sae le q vdd vddp vss sram_column

* preset: row 5 holds 0, row 10 holds 1, the rest alternate, Q at 1
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd} v(xcolumn.xcell1_q)={vdd} v(xcolumn.xcell1_qb)=0
+ v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vdd} v(xcolumn.xcell3_q)={vdd} v(xcolumn.xcell3_qb)=0
+ v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd} v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vdd}
+ v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd} v(xcolumn.xcell7_q)={vdd} v(xcolumn.xcell7_qb)=0
+ v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd} v(xcolumn.xcell9_q)={vdd} v(xcolumn.xcell9_qb)=0
+ v(xcolumn.xcell10_q)={vdd} v(xcolumn.xcell10_qb)=0 v(xcolumn.xcell11_q)={vdd} v(xcolumn.xcell11_qb)=0
+ v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd} v(xcolumn.xcell13_q)={vdd} v(xcolumn.xcell13_qb)=0
+ v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd} v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0
+ v(q)={vdd} v(xcolumn.xlatch_storeb)=0 v(xcolumn.xlatch_store)={vdd}

.control
tran 5p 10n
let vhalf = 0.5 * v(vdd)[0]

* first read: Q falls
meas tran sae_first when v(sae)=$&vhalf rise=1
meas tran q_first when v(q)=$&vhalf fall=1
meas tran bl_first find v(xcolumn.bl) when v(sae)=$&vhalf rise=1
meas tran blb_first find v(xcolumn.blb) when v(sae)=$&vhalf rise=1

* second read: Q rises
meas tran sae_second when v(sae)=$&vhalf rise=2
meas tran q_second when v(q)=$&vhalf rise=1
meas tran bl_second find v(xcolumn.bl) when v(sae)=$&vhalf rise=2
meas tran blb_second find v(xcolumn.blb) when v(sae)=$&vhalf rise=2

* Q sampled just before each precharge returns
meas tran q_after_first find v(q) at=2.9n
meas tran q_after_second find v(q) at=7.9n
let reads_correct = (q_after_first lt vhalf) + (q_after_second gt vhalf)

let first_ns = 1e9 * (q_first - sae_first)
let second_ns = 1e9 * (q_second - sae_second)
let sae_to_q_ns = first_ns * (first_ns ge second_ns) + second_ns * (first_ns lt second_ns)
let diff_first = 1000 * (blb_first - bl_first)
let diff_second = 1000 * (bl_second - blb_second)
let bl_diff_mv = diff_first * (diff_first le diff_second) + diff_second * (diff_first gt diff_second)
print reads_correct sae_to_q_ns bl_diff_mv
.endc
.end
