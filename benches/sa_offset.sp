* sense amplifier input offset, by bisection on the bit-line split
* Each bit line is a 55 fF capacitor held at its level through 1 Mohm, so it floats
* during the decision and takes the amplifier's kickback as a real line does. SAE
* comes from a kit inverter loaded like the SAE line, and SO and SOB drive an output
* latch. The split at which SO and SOB change places is the offset of this sample.

.param split=0

* supplies
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0

* bit lines at the precharge level, BL above BLB by split
vhigh bl_s 0 {vdd + split / 2}
vlow blb_s 0 {vdd - split / 2}
rbl bl_s bl 1meg
rblb blb_s blb 1meg
cbl bl vss 55f
cblb blb vss 55f

* SAE from the SAE driver's size, with the other columns and the wire as 120 fF
vsaen saen_s 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 2n 0 2.08n {vdd})
xsaedrive sae saen_s vdd vss sg13g2_inv_8
csae sae vss 120f

* amplifier and its latch, LE held low
xsense bl blb sae so sob vdd vss sram_sense_amp
xlatch so sob vss q vdd vss sram_out_latch

.control
* Each tran opens a new plot, so the search state is kept in shell variables.

* decide at both ends first: a sample whose offset is beyond 50 mV reports 50 mV
alterparam split = -0.05
reset
tran 10p 2n
meas tran so_low find v(so) at=1.85n
meas tran sob_low find v(sob) at=1.85n
let side = so_low gt sob_low
set low_side = "$&side"
alterparam split = 0.05
reset
tran 10p 2n
meas tran so_high find v(so) at=1.85n
meas tran sob_high find v(sob) at=1.85n
let side = so_high gt sob_high
set high_side = "$&side"
meas tran sae_rise when v(sae)=0.6 rise=1
meas tran boost_end when v(xsense.saeb)=0.6 fall=1
let boost_ps = 1e12 * (boost_end - sae_rise)
echo "boost_ps = $&boost_ps"

* halve the interval ten times, to 0.1 mV
set low = -0.05
set high = 0.05
if $low_side eq $high_side
  echo "offset_mv = 50"
else
  repeat 10
    let middle = ($low + $high) / 2
    set middle_split = "$&middle"
    alterparam split = $middle_split
    reset
    tran 10p 2n
    meas tran so_middle find v(so) at=1.85n
    meas tran sob_middle find v(sob) at=1.85n
    let side = so_middle gt sob_middle
    if $&side eq $low_side
      set low = $middle_split
    else
      set high = $middle_split
    end
  end
  let offset_mv = 1000 * abs(($low + $high) / 2)
  echo "offset_mv = $&offset_mv"
end
.endc
.end
