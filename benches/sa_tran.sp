* sense amplifier read of a 1 and a 0

.param split=0.04 edge=80p

* supplies
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0

* SAE through the SAE driver's own gates, loaded as the macro's line
* The 205 fF stands for the other 15 amplifiers and the line's wire, so with each
* amplifier's own input the line carries about 220 fF as in the macro.
vsaesource sae_s 0 pwl(0 0 0.3n 0 {0.3n + edge} {vdd} 1.8n {vdd} {1.8n + edge} 0)
xsaegate saen sae_s vdd vdd vss sg13g2_nand2_2
xsaedrive sae saen vdd vss sg13g2_inv_8
csae sae vss 205f

* bit lines as the extracted column's, floating through 1 Mohm
* One line stays at the precharge level and the other is lowered by the split.
* Each carries 26 fF of wire and junction, 0.8 fF to its partner and the column's
* 1.65 um by 1.5 um gate load, as in sa_offset.
vhigh high 0 {vdd}
vlow low 0 {vdd - split}
rbl1 high bl1 1meg
rblb1 low blb1 1meg
rbl0 low bl0 1meg
rblb0 high blb0 1meg
cbl1 bl1 vss 26f
cblb1 blb1 vss 26f
cbl0 bl0 vss 26f
cblb0 blb0 vss 26f
cbetween1 bl1 blb1 0.8f
cbetween0 bl0 blb0 0.8f
xgbl1 vss bl1 vss vss sg13_lv_nmos w=1.65u l=1.5u
xgblb1 vss blb1 vss vss sg13_lv_nmos w=1.65u l=1.5u
xgbl0 vss bl0 vss vss sg13_lv_nmos w=1.65u l=1.5u
xgblb0 vss blb0 vss vss sg13_lv_nmos w=1.65u l=1.5u

* read of a 1, BL above BLB
* SO and SOB each carry the output latch's input and the Metal2 hop to it.
xsense1 bl1 blb1 sae so1 sob1 vdd vss sram_sense_amp
cso1 so1 vss 3f
csob1 sob1 vss 3f

* read of a 0, BLB above BL
xsense0 bl0 blb0 sae so0 sob0 vdd vss sram_sense_amp
cso0 so0 vss 3f
csob0 sob0 vss 3f

.control
echo "sa_tran: read of a 1 and a 0"
save v(vdd) v(sae) v(so1) v(sob1) v(so0) v(sob0) i(vsupply)
tran 2p 3n
let half = 0.5 * v(vdd)[0]

* delays from SAE, -1 where an output never rose
let sae_to_so = -1
let sae_to_sob = -1
meas tran sae_to_so trig v(sae) val=$&half rise=1 targ v(so1) val=$&half rise=1
meas tran sae_to_sob trig v(sae) val=$&half rise=1 targ v(sob0) val=$&half rise=1

* losing outputs, and the winners just before SAE falls
meas tran losing_sob1 max v(sob1) from=0.3n to=1.8n
meas tran losing_so0 max v(so0) from=0.3n to=1.8n
meas tran so1_end find v(so1) at=1.75n
meas tran sob0_end find v(sob0) at=1.75n

* energy of both amplifiers and the SAE driver
meas tran charge integ i(vsupply) from=0.3n to=3n
let energy_fj = -1e15 * charge * v(vdd)[0] / 2

* a read is correct when the right output rose alone and stayed high
let read_one = (sae_to_so gt 0) * (losing_sob1 lt half) * (so1_end gt half)
let read_zero = (sae_to_sob gt 0) * (losing_so0 lt half) * (sob0_end gt half)
let reads_correct = read_one + read_zero
let slower = sae_to_so * (sae_to_so ge sae_to_sob) + sae_to_sob * (sae_to_so lt sae_to_sob)
let sae_to_so_ns = 1e9 * sae_to_so
let sae_to_sob_ns = 1e9 * sae_to_sob
let sae_to_out_ns = 1e9 * slower
print reads_correct sae_to_so_ns sae_to_sob_ns sae_to_out_ns energy_fj
.endc
.end
