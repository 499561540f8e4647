* sense amplifier input offset, by bisection on the bit-line split

* The split is signed as in a read: above 0 BLB is lowered (a read of a 1), below 0
* BL is lowered (a read of a 0), and the other line stays at the precharge level.
.param split=0 edge=80p

* supplies
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0

* bit lines as the extracted column's, floating through 1 Mohm
* 26 fF is the column's bit-line wire outside the amplifier (21.6 fF) and the cells',
* precharge's and write driver's junctions and gates. The gate load is the column's
* own 1.65 um by 1.5 um NMOS.
vbl bl_s 0 {vdd + min(split, 0)}
vblb blb_s 0 {vdd - max(split, 0)}
rbl bl_s bl 1meg
rblb blb_s blb 1meg
cbl bl vss 26f
cblb blb vss 26f
cbetween bl blb 0.8f
xgatebl vss bl vss vss sg13_lv_nmos w=1.65u l=1.5u
xgateblb vss blb vss vss sg13_lv_nmos w=1.65u l=1.5u

* SAE through the SAE driver's own gates, loaded as the macro's line
* The 205 fF stands for the other 15 amplifiers and the wire, about 220 fF in all.
vsaesource sae_s 0 pwl(0 0 0.2n 0 {0.2n + edge} {vdd})
xsaegate saen sae_s vdd vdd vss sg13g2_nand2_2
xsaedrive sae saen vdd vss sg13g2_inv_8
csae sae vss 205f

* amplifier and its output latch, LE held low
xsense bl blb sae so sob vdd vss sram_sense_amp
xlatch so sob vss q vdd vss sram_out_latch

.control
* Each tran opens a new plot, so the search state is kept in shell variables.
echo "sa_offset: bisection on the signed split, SAE rising at 0.2 ns"

* decide at both ends first: a sample whose offset is beyond 80 mV reports 80 mV
alterparam split = -0.08
reset
tran 10p 1.45n
meas tran so_low find v(so) at=1.4n
meas tran sob_low find v(sob) at=1.4n
let side = so_low gt sob_low
set low_side = "$&side"
alterparam split = 0.08
reset
tran 10p 1.45n
meas tran so_high find v(so) at=1.4n
meas tran sob_high find v(sob) at=1.4n
let side = so_high gt sob_high
set high_side = "$&side"
let half = 0.5 * v(vdd)[0]
meas tran sae_rise when v(sae)=$&half rise=1
meas tran boost_end when v(xsense.saeb)=$&half fall=1
let boost_ps = 1e12 * (boost_end - sae_rise)
echo "boost_ps = $&boost_ps"

* halve the interval eight times, to 0.6 mV
set low = -0.08
set high = 0.08
* a sample that reads 1 at both ends needs the split below -80 mV, one that reads 0 above
if $low_side eq $high_side
  let offset_signed_mv = 80 - 160 * $low_side
  echo "offset_signed_mv = $&offset_signed_mv"
  echo "offset_mv = 80"
else
  repeat 8
    let middle = ($low + $high) / 2
    set middle_split = "$&middle"
    alterparam split = $middle_split
    reset
    tran 10p 1.45n
    meas tran so_middle find v(so) at=1.4n
    meas tran sob_middle find v(sob) at=1.4n
    let side = so_middle gt sob_middle
    if $&side eq $low_side
      set low = $middle_split
    else
      set high = $middle_split
    end
  end
  * above 0, the read of a 1 needs that much more split
  let offset_signed_mv = 1000 * ($low + $high) / 2
  let offset_mv = abs(offset_signed_mv)
  echo "offset_signed_mv = $&offset_signed_mv"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
