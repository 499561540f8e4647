* sense amplifier and output latch transient
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, VDDP collapses after the reads as in power-down
vvddp vddp 0 pwl(0 {vdd} 2n {vdd} 3n 0)
vvdd vddsource 0 {vdd}
rvdd vddsource vdd 1

* sense enable and latch enable, 50 ps edges
* LE rises 0.55 ns after SAE, once the nominal amplifier has resolved at every corner.
vsae sae 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.05n {vdd} 1.1n 0)
vle le 0 pwl(0 0 0.75n 0 0.8n {vdd} 1.05n {vdd} 1.1n 0)

* bit-line levels after development
.param split=0.04
.csparam split={split}
vhigh high 0 {vdd}
vlow low 0 {vdd - split}

* read of a 1, BL above BLB
* The 1 Mohm feeds hold the precharge level at DC and leave the 30 fF lines floating during the read.
rbl1 high bl1 1meg
rblb1 low blb1 1meg
cbl1 bl1 0 30f
cblb1 blb1 0 30f
xsa1 bl1 blb1 sae so1 sob1 vddp 0 sram_sense_amp
xlatch1 so1 sob1 le q1 vdd 0 sram_out_latch
xflop1 flop1 0 q1 vdd vdd 0 sg13g2_dfrbpq_1
cwire1 q1 0 10f

* read of a 0, BLB above BL
rbl0 low bl0 1meg
rblb0 high blb0 1meg
cbl0 bl0 0 30f
cblb0 blb0 0 30f
xsa0 bl0 blb0 sae so0 sob0 vddp 0 sram_sense_amp
xlatch0 so0 sob0 le q0 vdd 0 sram_out_latch
xflop0 flop0 0 q0 vdd vdd 0 sg13g2_dfrbpq_1
cwire0 q0 0 10f

* start each latch in the state it must leave
.ic v(xlatch1.store)=0 v(xlatch1.storeb)={vdd} v(xlatch0.store)={vdd} v(xlatch0.storeb)=0

* amplifier for the offset sweep, on its own supply
vvddpoffset vddpoffset 0 {vdd}
vsaeoffset saeoffset 0 {vdd}
vdiff diff 0 0
eoffset bloffset 0 vol='vdd + v(diff)/2'
eoffsetb blboffset 0 vol='vdd - v(diff)/2'
xsaoffset bloffset blboffset saeoffset sooffset soboffset vddpoffset 0 sram_sense_amp

.control
set num_threads=1

* draw the transient from seed 1 so that a mismatch run repeats
setseed 1
mc_source
echo "sa_tran: read of a 1 and a 0, $&split V between the bit lines"
tran 2p 5n
let half = 0.5*v(vddp)[0]

* set each figure to -1 so that a failed measure shows
let sae_to_so = -1
let sae_to_sob = -1
let le_to_q_rise = -1
let le_to_q_fall = -1
meas tran sae_to_so trig v(sae) val=$&half rise=1 targ v(so1) val=$&half rise=1
meas tran sae_to_sob trig v(sae) val=$&half rise=1 targ v(sob0) val=$&half rise=1
meas tran le_to_q_rise trig v(le) val=$&half rise=1 targ v(q1) val=$&half rise=1
meas tran le_to_q_fall trig v(le) val=$&half rise=1 targ v(q0) val=$&half fall=1

* outputs at rest before SAE rises and after it falls
meas tran rest_so1 max v(so1) from=0 to=0.2n
meas tran rest_sob1 max v(sob1) from=0 to=0.2n
meas tran rest_so0 max v(so0) from=0 to=0.2n
meas tran rest_sob0 max v(sob0) from=0 to=0.2n
meas tran after_so1 max v(so1) from=1.4n to=5n
meas tran after_sob1 max v(sob1) from=1.4n to=5n
meas tran after_so0 max v(so0) from=1.4n to=5n
meas tran after_sob0 max v(sob0) from=1.4n to=5n
let rest_max = max(max(rest_so1, rest_sob1), max(rest_so0, rest_sob0))
let after_max = max(max(after_so1, after_sob1), max(after_so0, after_sob0))

* losing output while SAE is high
meas tran lose_sob1 max v(sob1) from=0.2n to=1.1n
meas tran lose_so0 max v(so0) from=0.2n to=1.1n
let lose_max = max(lose_sob1, lose_so0)

* stored values before and after VDDP is gone, and energy per amplifier
meas tran q1_read find v(q1) at=1.9n
meas tran q0_read find v(q0) at=1.9n
meas tran q1_end find v(q1) at=4.9n
meas tran q0_end find v(q0) at=4.9n
meas tran charge integ i(vvddp) from=0.2n to=1.9n
let energy = -charge*v(vddp)[0]/2

* report delays in ns, or failed
foreach name sae_to_so sae_to_sob le_to_q_rise le_to_q_fall
  if $name < 0
    echo "$name = failed"
  else
    let delay_ns = $name*1e9
    echo "$name = $&delay_ns ns"
  end
end
let energy_fj = energy*1e15
echo "rest_before = $&rest_max V"
echo "rest_after = $&after_max V"
echo "losing_output_max = $&lose_max V"
echo "q_read_1 = $&q1_read V"
echo "q_read_0 = $&q0_read V"
echo "q_held_1 = $&q1_end V"
echo "q_held_0 = $&q0_end V"
echo "energy_per_read = $&energy_fj fJ"

* input offset over 30 mismatch samples
* A static sweep with SAE high is used, and with nominal models the first two samples agree and the loop stops.
setplot const
let worst = 0
let previous = 1
let run = 1
while run <= 30
  setseed $&run
  mc_source
  dc vdiff -0.06 0.06 0.0005
  let offset = 1
  meas dc offset when v(sooffset)=v(soboffset)
  let offset_mv = offset*1000
  echo "offset seed $&run = $&offset_mv mV"
  if abs(offset) > worst
    let worst = abs(offset)
  end
  if (run = 2) & (offset = previous)
    echo "sa_tran: no mismatch in these models, offset sweep stopped"
    break
  end
  let previous = offset
  let run = run + 1
end
let worst_mv = worst*1000
echo "offset_worst = $&worst_mv mV"
.endc
.end
