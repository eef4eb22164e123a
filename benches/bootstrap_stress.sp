* bootstrap_stress.sp ----------------------------------------------------
* Sampling switch oxide stress over three sequences
* ------------------------------------------------------------------------

.include $ROOT/build/spice/sar_cdac.spice

* ------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------
vdd      vdd    0 {vdd}
vss      vss    0 0
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
vcm      vcm    0 {vcm}

* ------------------------------------------------------------------------
* Input through the source's 500 ohm
* ------------------------------------------------------------------------
vin_src  vin_drive 0 pwl(0 0.2 300n 0.2 302n 1.0 700n 1.0 702n 0.2
+ 1000n 0.2 1002n 1.0)
rin      vin_drive vin 500

* ------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------
* Back to back: track 0.2 V, convert, track 1.0 V with the plates
* returning to vcm on the same edge (21 to 646 ns). After reset: track
* 0.2 V, convert, reset with park, track 1.0 V (721 to 1226 ns). After a
* 2 us idle with park high: track 1.0 V (3251 ns).
vsample  sample_drive 0 pwl(0 0 21n 0 21.15n {vdd} 146n {vdd} 146.15n 0
+ 521n 0 521.15n {vdd} 646n {vdd} 646.15n 0
+ 721n 0 721.15n {vdd} 846n {vdd} 846.15n 0
+ 1101n 0 1101.15n {vdd} 1226n {vdd} 1226.15n 0
+ 3251n 0 3251.15n {vdd} 3376n {vdd} 3376.15n 0)
rsample  sample_drive sample 200
vpark    park_drive 0 pwl(0 {vdd} 20n {vdd} 20.15n 0
+ 1000n 0 1000.15n {vdd} 1100n {vdd} 1100.15n 0
+ 1250n 0 1250.15n {vdd} 3250n {vdd} 3250.15n 0)
rpark    park_drive park 200
vup      up_drive 0 pwl(0 0 160n 0 160.15n {vdd} 521n {vdd} 521.15n 0
+ 860n 0 860.15n {vdd} 1000n {vdd} 1000.15n 0)
rup      up_drive up 200
vlow     low_drive 0 0
rlow     low_drive low 200

* ------------------------------------------------------------------------
* Switch, one array side and the comparator's input load
* ------------------------------------------------------------------------
xsw vin top sample park vcm vdd vss sar_bootstrap

xdac top up up up up up up up up up
+ low low low low low low low low low
+ vrefp vrefn vcm vdd vss sar_cdac

xcomp    top    vss cparasitic c=10f

.control
set num_threads=1
save vin top vdd xsw.gate xsw.ctop xsw.cbot xsw.pgate
tran 0.05n 3400n 0 0.4937n

let vgs = abs(v(xsw.gate) - v(vin))
let vgd = abs(v(xsw.gate) - v(top))
meas tran vgs_max_v max vgs
meas tran vgd_max_v max vgd

* per sequence
meas tran vgd_back_to_back max vgd from=0 to=700n
meas tran vgd_after_reset  max vgd from=700n to=1240n
meas tran vgd_after_idle   max vgd from=1240n to=3400n

* boost circuit: CB, MTOP, MCHG, MPROT and MIN
let vcb   = abs(v(xsw.ctop) - v(xsw.cbot))
let vtop  = abs(v(xsw.ctop) - v(xsw.pgate))
let vchg  = abs(v(xsw.ctop) - v(vdd))
let vprot = abs(v(xsw.gate) - v(vdd))
let vmin  = abs(v(xsw.gate) - v(xsw.cbot))
meas tran cb_max    max vcb
meas tran mtop_max  max vtop
meas tran mchg_max  max vchg
meas tran mprot_max max vprot
meas tran min_max   max vmin
let internal = max(max(max(cb_max, mtop_max), max(mchg_max, mprot_max)), min_max)
echo "internal_max_v = $&internal"

* boost at the end of the 1.0 V track, after reset
meas tran boost_v find vgs at=1225n
.endc

.end
