* dac_step.sp ------------------------------------------------------------
* Settling of the 256-unit DAC step, both sides
* ------------------------------------------------------------------------

.include $ROOT/build/spice/sar_cdac.spice
.include $ROOT/build/xschem/sar_bootstrap.spice

* ------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------
vdd      vdd    0 {vdd}
vss      vss    0 0
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
vcm      vcm    0 {vcm}

* ------------------------------------------------------------------------
* Inputs at vcm through the source's 500 ohm
* ------------------------------------------------------------------------
rin_p    vcm    vin_p  500
rin_n    vcm    vin_n  500

* ------------------------------------------------------------------------
* Logic: track until 100 ns, then the bit-8 step at 150 ns
* ------------------------------------------------------------------------
vsample  sample_drive 0 pwl(0 {vdd} 100n {vdd} 100.15n 0)
rsample  sample_drive sample 200
vpark    park_drive 0 0
rpark    park_drive park 200
vstep    step_drive 0 pwl(0 0 150n 0 150.15n {vdd})
rstep_p  step_drive up_p8 200
rstep_n  step_drive dn_n8 200
vlow     low_drive 0 0
rlow     low_drive low 200

* ------------------------------------------------------------------------
* Switches, arrays and the comparator's input load
* ------------------------------------------------------------------------
xsw_p vin_p top_p sample park vcm vdd vss sar_bootstrap
xsw_n vin_n top_n sample park vcm vdd vss sar_bootstrap

xdac_p top_p up_p8 low low low low low low low low
+ low low low low low low low low low
+ vrefp vrefn vcm vdd vss sar_cdac
xdac_n top_n low low low low low low low low low
+ dn_n8 low low low low low low low low
+ vrefp vrefn vcm vdd vss sar_cdac

xcomp_p  top_p  vss cparasitic c=10f
xcomp_n  top_n  vss cparasitic c=10f

.control
set num_threads=1
save top_p top_n
tran 0.05n 460n 0 0.2437n

let vdiff = v(top_p) - v(top_n)
meas tran vd_before find vdiff at=149n
meas tran vd_13ns   find vdiff at=163n
meas tran vd_final  find vdiff at=450n

let lsb = 1.6/1024
let settle = abs(vd_13ns - vd_final) / lsb
let step = (vd_final - vd_before) / lsb
echo "settle_lsb = $&settle"
echo "step_lsb = $&step"
.endc

.end
