* frontend_gain.sp -------------------------------------------------------
* Sampling pedestal and top-plate step of the whole array, both sides
* ------------------------------------------------------------------------

.include $ROOT/build/spice/sar_cdac.spice
.include $ROOT/spice/nyala_sar_analog.spice

* ------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------
vdd      vdd    0 {vdd}
vss      vss    0 0

* Comparator trim code, 8'h80 (no trim) unless the run sets it
.param trim_code = 128
.include $ROOT/benches/trim_code.inc
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
vcm      vcm    0 {vcm}

* ------------------------------------------------------------------------
* Inputs, 500 ohm per side
* ------------------------------------------------------------------------
* At vcm for the pedestal, then at vin_diff for the step. The top plates'
* parasitic depends on their voltage, so the step is taken over the path
* of a conversion near the end of the range, 0.24 V up to vcm on one side
* and 0.96 V down to it on the other.
.param vin_diff = -0.72
vinp_src vinp_drive 0 pwl(0 {vcm} 185n {vcm} 185.15n {vcm + vin_diff/2})
vinn_src vinn_drive 0 pwl(0 {vcm} 185n {vcm} 185.15n {vcm - vin_diff/2})
rsrc_p   vinp_drive vinp 500
rsrc_n   vinn_drive vinn 500

* ------------------------------------------------------------------------
* Controls through 200 ohm
* ------------------------------------------------------------------------
* Parked until 20 ns, then tracking for 125 ns as in a fast conversion,
* and again from 200 ns to 325 ns. The comparator stays in reset (clk
* high, comp_en low) throughout. Every group moves at 360 ns, the p side to
* vrefp and the n side to vrefn, as the decisions of code 0 would.
vclk     clk_drive 0 {vdd}
rclk     clk_drive clk 50
ven      en_drive 0 0
ren      en_drive comp_en 200
vmode    mode_drive 0 0
rmode    mode_drive lownoise 200

vsample  sample_drive 0 pwl(0 0 20n 0 20.15n {vdd} 145n {vdd} 145.15n 0
+ 200n 0 200.15n {vdd} 325n {vdd} 325.15n 0)
rsample  sample_drive sample 200
vpark    park_drive 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
rpark    park_drive park 200

vmove    move_drive 0 pwl(0 0 360n 0 360.15n {vdd})
rmove_p  move_drive up_p 200
rmove_n  move_drive dn_n 200
vlow     low_drive 0 0
rlow     low_drive low 200

* ------------------------------------------------------------------------
* Analog macro
* ------------------------------------------------------------------------
xadc vinp vinn vrefp vrefn vcm clk comp_en lownoise sample park
+ up_p up_p up_p up_p up_p up_p up_p up_p up_p
+ low low low low low low low low low
+ low low low low low low low low low
+ dn_n dn_n dn_n dn_n dn_n dn_n dn_n dn_n dn_n
+ decision trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss nyala_sar_analog

* ------------------------------------------------------------------------
* Readings
* ------------------------------------------------------------------------
* The pedestal is read 30 ns after each opening, the step from 30 ns
* after the second opening to 150 ns after the move. Differences are
* taken here, because echo keeps six digits.
.control
set num_threads=1
save v(vinp) v(vinn) v(xadc.top_p) v(xadc.top_n) v(xadc.xdac_p.b0) v(xadc.xdac_n.b0)
tran 0.05n 520n 0 0.2437n

meas tran vin_p        find v(vinp)             at=175n
meas tran vin_n        find v(vinn)             at=175n
meas tran top_p_sample find v(xadc.top_p)       at=175n
meas tran top_n_sample find v(xadc.top_n)       at=175n
meas tran top_p_held   find v(xadc.top_p)       at=355n
meas tran top_n_held   find v(xadc.top_n)       at=355n
meas tran top_p_moved  find v(xadc.top_p)       at=510n
meas tran top_n_moved  find v(xadc.top_n)       at=510n
meas tran bot_p_held   find v(xadc.xdac_p.b0)   at=355n
meas tran bot_n_held   find v(xadc.xdac_n.b0)   at=355n
meas tran bot_p_moved  find v(xadc.xdac_p.b0)   at=510n
meas tran bot_n_moved  find v(xadc.xdac_n.b0)   at=510n

meas tran end_p        find v(vinp)             at=355n
meas tran end_n        find v(vinn)             at=355n

let pedestal_p = top_p_sample - vin_p
let pedestal_n = top_n_sample - vin_n
let end_pedestal_p = top_p_held - end_p
let end_pedestal_n = top_n_held - end_n
let end_input_p = end_p - vin_p
let end_input_n = end_n - vin_n
let step_p     = top_p_moved - top_p_held
let step_n     = top_n_moved - top_n_held
let swing_p    = bot_p_moved - bot_p_held
let swing_n    = bot_n_moved - bot_n_held
echo "side p $&pedestal_p $&step_p $&swing_p $&end_pedestal_p $&end_input_p"
echo "side n $&pedestal_n $&step_n $&swing_n $&end_pedestal_n $&end_input_n"
.endc

.end
