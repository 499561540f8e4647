* sense amplifier and output latch transient
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, VDDP collapses after the reads as in power-down
vvddp vddp 0 pwl(0 {vdd} 2.2n {vdd} 3.2n 0)
vvdd vddsource 0 {vdd}
rvdd vddsource vdd 1

* sense enable and latch enable, 50 ps edges
* SAE is high for 0.85 ns. LE rises 0.55 ns after SAE, as in the timing chain at tt.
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

.control
set num_threads=1

* draw the transient from seed 1 so that a mismatch run repeats
setseed 1
mc_source
echo "sa_tran: read of a 1 and a 0, $&split V between the bit lines"
save v(sae) v(le) v(so1) v(sob1) v(so0) v(sob0) v(q1) v(q0) v(vddp) i(vvddp)
tran 2p 5n
let half = 0.5*v(vddp)[0]
let tenth = 0.1*v(vddp)[0]

* set each figure to -1 so that a failed measure shows
let sae_to_so = -1
let sae_to_sob = -1
let le_to_q_rise = -1
let le_to_q_fall = -1
let reset_so = -1
let reset_sob = -1
meas tran sae_to_so trig v(sae) val=$&half rise=1 targ v(so1) val=$&half rise=1
meas tran sae_to_sob trig v(sae) val=$&half rise=1 targ v(sob0) val=$&half rise=1
meas tran le_to_q_rise trig v(le) val=$&half rise=1 targ v(q1) val=$&half rise=1
meas tran le_to_q_fall trig v(le) val=$&half rise=1 targ v(q0) val=$&half fall=1
meas tran reset_so trig v(sae) val=$&half fall=1 targ v(so1) val=$&tenth fall=1
meas tran reset_sob trig v(sae) val=$&half fall=1 targ v(sob0) val=$&tenth fall=1

* outputs at rest before SAE rises and once reset
meas tran rest_so1 max v(so1) from=0 to=0.2n
meas tran rest_sob1 max v(sob1) from=0 to=0.2n
meas tran rest_so0 max v(so0) from=0 to=0.2n
meas tran rest_sob0 max v(sob0) from=0 to=0.2n
meas tran after_so1 max v(so1) from=1.6n to=5n
meas tran after_sob1 max v(sob1) from=1.6n to=5n
meas tran after_so0 max v(so0) from=1.6n to=5n
meas tran after_sob0 max v(sob0) from=1.6n to=5n
let rest_max = max(max(rest_so1, rest_sob1), max(rest_so0, rest_sob0))
let after_max = max(max(after_so1, after_sob1), max(after_so0, after_sob0))

* losing output, and the lower of SO and SOB at its highest
meas tran lose_sob1 max v(sob1) from=0.2n to=1.6n
meas tran lose_so0 max v(so0) from=0.2n to=1.6n
let lose_max = max(lose_sob1, lose_so0)
let both1 = 0.5*(v(so1) + v(sob1) - abs(v(so1) - v(sob1)))
let both0 = 0.5*(v(so0) + v(sob0) - abs(v(so0) - v(sob0)))
meas tran both_so1 max both1
meas tran both_so0 max both0
let both_max = max(both_so1, both_so0)

* stored values before and after VDDP is gone
meas tran q1_read find v(q1) at=2.1n
meas tran q0_read find v(q0) at=2.1n
meas tran q1_end find v(q1) at=4.9n
meas tran q0_end find v(q0) at=4.9n

* energy per amplifier, from SAE rising until SAE has been low for 1 ns
meas tran charge integ i(vvddp) from=0.2n to=2.1n
let energy = -charge*v(vddp)[0]/2

* static current per amplifier once both reads have resolved
meas tran idd_high avg i(vvddp) from=0.95n to=1.05n
let idd_static = -idd_high/2

* report delays in ns, or failed
foreach name sae_to_so sae_to_sob le_to_q_rise le_to_q_fall reset_so reset_sob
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
echo "both_high_max = $&both_max V"
echo "q_read_1 = $&q1_read V"
echo "q_read_0 = $&q0_read V"
echo "q_held_1 = $&q1_end V"
echo "q_held_0 = $&q0_end V"
echo "energy_per_read = $&energy_fj fJ"
echo "idd_static = $&idd_static A"
destroy all

* reads over 30 mismatch samples
* With nominal models the first two samples agree and the loop stops.
let correct = 0
let slowest = 0
let highest_both = 0
let previous = -1
let run = 1
while run <= 30
  setseed $&run
  mc_source
  save v(sae) v(so1) v(sob1) v(so0) v(sob0) v(q1) v(q0) v(vddp)
  tran 2p 1.6n
  let half = 0.5*v(vddp)[0]
  let delay1 = -1
  let delay0 = -1
  meas tran delay1 trig v(sae) val=$&half rise=1 targ v(so1) val=$&half rise=1
  meas tran delay0 trig v(sae) val=$&half rise=1 targ v(sob0) val=$&half rise=1
  meas tran q1_read find v(q1) at=1.5n
  meas tran q0_read find v(q0) at=1.5n
  let both1 = 0.5*(v(so1) + v(sob1) - abs(v(so1) - v(sob1)))
  let both0 = 0.5*(v(so0) + v(sob0) - abs(v(so0) - v(sob0)))
  meas tran both_so1 max both1
  meas tran both_so0 max both0

  * a read is correct if the right output rose and the latch took it
  let right = (delay1 gt 0) & (delay0 gt 0) & (q1_read gt half) & (q0_read lt half)
  let later = max(delay1, delay0)
  let both = max(both_so1, both_so0)

  * copy the figures into variables before setplot const, where the transient's vectors cannot be seen
  set right = "$&right"
  set later = "$&later"
  set both = "$&both"
  let delay1_ns = delay1*1e9
  let delay0_ns = delay0*1e9
  echo "sa_tran: seed $&run, SAE to SO $&delay1_ns ns, SAE to SOB $&delay0_ns ns, correct $right"
  setplot const
  let correct = correct + $right
  if $later > slowest
    let slowest = $later
  end
  if $both > highest_both
    let highest_both = $both
  end
  destroy all
  if (run = 2) & (previous = $later)
    echo "sa_tran: no mismatch in these models, sample loop stopped"
    break
  end
  let previous = $later
  let run = run + 1
end
let slowest_ns = slowest*1e9
echo "samples_correct = $&correct"
echo "samples_slowest = $&slowest_ns ns"
echo "samples_both_high_max = $&highest_both V"
.endc
.end
