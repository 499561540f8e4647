* sense amplifier operating point

* supplies and enable
vvddp vddp 0 {vdd}
vsae sae 0 {vdd}

* bit lines at the precharge level, split by diff
vdiff diff 0 0
ebl bldc 0 vol='vdd + v(diff)/2'
eblb blbdc 0 vol='vdd - v(diff)/2'
vacbl bl bldc dc 0 ac 1
vacblb blb blbdc dc 0

xsa bl blb sae so sob vddp 0 sram_sense_amp

.control
set num_threads=1
echo "sa_dc: operating point at balance"
op

* margin of each pair device, Vdsat taken as the overdrive Vgs - Vth
let vgs1 = v(bl) - v(xsa.tail)
let vgs2 = v(blb) - v(xsa.tail)
let margin1 = v(xsa.diode) - v(xsa.tail) - (vgs1 - @n.xsa.xmin1.nsg13_lv_nmos[vth])
let margin2 = v(xsa.out) - v(xsa.tail) - (vgs2 - @n.xsa.xmin2.nsg13_lv_nmos[vth])
let vds_margin = min(margin1, margin2)

* same margin against the PSP saturation voltage, for reference
let psp1 = v(xsa.diode) - v(xsa.tail) - @n.xsa.xmin1.nsg13_lv_nmos[vdss]
let psp2 = v(xsa.out) - v(xsa.tail) - @n.xsa.xmin2.nsg13_lv_nmos[vdss]
let vds_margin_vdss = min(psp1, psp2)

let vmirror = v(vddp) - v(xsa.diode)
let vcs = v(xsa.tail)
let vthn = @n.xsa.xmin1.nsg13_lv_nmos[vth]
let vthp = abs(@n.xsa.xmp1.nsg13_lv_pmos[vth])
let itail = @n.xsa.xmt.nsg13_lv_nmos[ids]
echo "vds_margin = $&vds_margin"
echo "vds_margin_vdss = $&vds_margin_vdss"
echo "vmirror = $&vmirror"
echo "vcs = $&vcs"
echo "vthn = $&vthn"
echo "vthp = $&vthp"
echo "itail = $&itail"

* first-stage gain from a sweep of the differential input
echo "sa_dc: sweep of the input differential"
dc vdiff -0.004 0.004 0.0005
let stage = v(xsa.out) - v(xsa.diode)
let slope = deriv(stage)
let gain = slope[8]
echo "gain = $&gain"

* bit-line input capacitance at 1 MHz
echo "sa_dc: input capacitance"
ac lin 1 1e6 1e6
let cin = abs(imag(i(vacbl)))/(2*pi*1e6)
echo "cin = $&cin"

* leakage with SAE low
echo "sa_dc: supply current with SAE low"
alter vsae dc=0
op
let idd_off = -i(vvddp)
echo "idd_off = $&idd_off"
.endc
.end
