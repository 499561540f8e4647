* read static noise margin of one cell
* Each half of the butterfly is traced in rotated coordinates (u along the
* diagonal), so both curves share one sweep and the largest square is the
* widest gap between them.

.param vsup={vdd}

vdd vdd 0 {vsup}
vss vss 0 0
vbl bl 0 {vsup}
vblb blb 0 {vsup}
vwl wl 0 {vsup}
xcell bl blb wl vdd vss sram_bitcell

* forcing loops, one at a time
.param side=0
vu u 0 0
bq fq 0 v = sqrt(2)*v(u) + v(xcell.qb)
bqb fqb 0 v = v(xcell.q) - sqrt(2)*v(u)
rq fq xcell.q {side == 0 ? 1m : 1e12}
rqb fqb xcell.qb {side == 1 ? 1m : 1e12}

.control
dc vu -0.95 0.95 0.002
let va = (v(xcell.q) + v(xcell.qb)) / sqrt(2)
alterparam side=1
reset
dc vu -0.95 0.95 0.002
let vb = (v(xcell.q) + v(xcell.qb)) / sqrt(2)
let gap = dc1.va - vb

* count the crossings: a bistable cell has three, so two closed lobes
let above = gap gt 0
let last = length(above) - 1
let before_last = last - 1
let crossings = (length(above) - 1) * mean(abs(above[1,$&last] - above[0,$&before_last]))
* a cell with one stable state has no lobes and no margin, but its curves still move with mismatch
let gap_peak_mv = 1000 * vecmax(abs(gap)) / sqrt(2)
let snm_mv = 0
if crossings ge 3
  let lobe_gap = abs(gap)
  meas dc first when gap=0 cross=1
  meas dc middle when gap=0 cross=2
  meas dc third when gap=0 cross=3
  meas dc lobe_one max lobe_gap from=$&first to=$&middle
  meas dc lobe_two max lobe_gap from=$&middle to=$&third
  let snm_mv = 1000 * (lobe_one * (lobe_one le lobe_two) + lobe_two * (lobe_one gt lobe_two)) / sqrt(2)
end
print crossings gap_peak_mv snm_mv
.endc
.end
