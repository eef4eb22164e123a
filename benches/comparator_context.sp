* comparator_context.sp --------------------------------------------------
* Comparator trip point on the arrays after DAC steps
* ------------------------------------------------------------------------

.include $ROOT/build/spice/sar_cdac.spice

* The trip shifts under study are tens of microvolts, below what the
* default reltol of 1e-4 resolves on the integration nodes (a
* mismatch-free comparator then shows up to 0.2 mV of false offset).
.option reltol=1e-5

.param residue = 0
.param step    = 0.39
.param full    = 0.78  $ the estimate that the control section corrects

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
* Clock, 32 MHz, and fast mode
* ------------------------------------------------------------------------
vclk     clk_drive  0 pulse(0 {vdd} 15.5n 0.25n 0.25n 15.375n 31.25n)
rclk     clk_drive  clk 50
vmode    mode_drive 0 0
rmode    mode_drive lownoise 200

* ------------------------------------------------------------------------
* Five conversions of six cycles
* ------------------------------------------------------------------------
* Each tracks in cycles 0 to 3 and evaluates at the falling edges of
* cycles 4 and 5. The first is the reference, its first evaluation on the
* sampled input with every group at vcm; its group 8 then steps up on the
* p side, which sizes the MSB step. The second samples residue - step and
* steps group 8 up on the p side and down on the n side, as after a low
* MSB decision; the third samples residue + step and steps the other way.
* The fourth and fifth sample residue -+ full and switch every group, the
* state that the end codes of a conversion pass through. Each state is set
* right after sampling and its second evaluation is measured, 46 ns later,
* so the DAC has settled and the shift is the kickback's alone; settling
* is held by dac_step_settling. Controls change 0.3 ns after a rising
* clock edge, as from the logic.
vsample  sample_drive 0 pwl(0 0 15.925n 0 16.075n {vdd}
+ 140.925n {vdd} 141.075n 0 203.425n 0 203.575n {vdd}
+ 328.425n {vdd} 328.575n 0 390.925n 0 391.075n {vdd}
+ 515.925n {vdd} 516.075n 0 578.425n 0 578.575n {vdd}
+ 703.425n {vdd} 703.575n 0 765.925n 0 766.075n {vdd}
+ 890.925n {vdd} 891.075n 0)
rsample  sample_drive sample 200
vpark    park_drive 0 pwl(0 {vdd} 15.925n {vdd} 16.075n 0)
rpark    park_drive park 200
ven      en_drive 0 pwl(0 0 140.925n 0 141.075n {vdd}
+ 203.425n {vdd} 203.575n 0 328.425n 0 328.575n {vdd}
+ 390.925n {vdd} 391.075n 0 515.925n 0 516.075n {vdd}
+ 578.425n {vdd} 578.575n 0 703.425n 0 703.575n {vdd}
+ 765.925n {vdd} 766.075n 0 890.925n 0 891.075n {vdd})
ren      en_drive comp_en 200

* Group 8
vup      up_drive 0 pwl(0 0 172.175n 0 172.325n {vdd}
+ 203.425n {vdd} 203.575n 0 328.675n 0 328.825n {vdd}
+ 390.925n {vdd} 391.075n 0 703.675n 0 703.825n {vdd}
+ 765.925n {vdd} 766.075n 0)
rup_p    up_drive up_p8 200
rdn_n    up_drive dn_n8 200
vdown    down_drive 0 pwl(0 0 516.175n 0 516.325n {vdd}
+ 578.425n {vdd} 578.575n 0 891.175n 0 891.325n {vdd})
rdn_p    down_drive dn_p8 200
rup_n    down_drive up_n8 200

* Groups 7 to 0
vup_rest   up_rest_drive 0 pwl(0 0 703.675n 0 703.825n {vdd}
+ 765.925n {vdd} 766.075n 0)
rup_rest_p   up_rest_drive up_p_rest 200
rdn_rest_n   up_rest_drive dn_n_rest 200
vdown_rest down_rest_drive 0 pwl(0 0 891.175n 0 891.325n {vdd})
rdn_rest_p   down_rest_drive dn_p_rest 200
rup_rest_n   down_rest_drive up_n_rest 200

* ------------------------------------------------------------------------
* Input through the source's 500 ohm per side
* ------------------------------------------------------------------------
* Each value is set 8 ns after the previous conversion's sample.
vinp_src vinp_drive 0 pwl(0 {vcm + residue/2}
+ 148.625n {vcm + residue/2} 150.625n {vcm + (residue - step)/2}
+ 336.125n {vcm + (residue - step)/2} 338.125n {vcm + (residue + step)/2}
+ 523.625n {vcm + (residue + step)/2} 525.625n {vcm + (residue - full)/2}
+ 711.125n {vcm + (residue - full)/2} 713.125n {vcm + (residue + full)/2})
vinn_src vinn_drive 0 pwl(0 {vcm - residue/2}
+ 148.625n {vcm - residue/2} 150.625n {vcm - (residue - step)/2}
+ 336.125n {vcm - (residue - step)/2} 338.125n {vcm - (residue + step)/2}
+ 523.625n {vcm - (residue + step)/2} 525.625n {vcm - (residue - full)/2}
+ 711.125n {vcm - (residue - full)/2} 713.125n {vcm - (residue + full)/2})
rsrc_p   vinp_drive vinp 500
rsrc_n   vinn_drive vinn 500

* ------------------------------------------------------------------------
* Switches, arrays, comparator and latch
* ------------------------------------------------------------------------
xsw_p vinp top_p sample park vcm vdd vss sar_bootstrap
xsw_n vinn top_n sample park vcm vdd vss sar_bootstrap

xdac_p top_p up_p8 up_p_rest up_p_rest up_p_rest up_p_rest up_p_rest up_p_rest up_p_rest up_p_rest
+ dn_p8 dn_p_rest dn_p_rest dn_p_rest dn_p_rest dn_p_rest dn_p_rest dn_p_rest dn_p_rest
+ vrefp vrefn vcm vdd vss sar_cdac
xdac_n top_n up_n8 up_n_rest up_n_rest up_n_rest up_n_rest up_n_rest up_n_rest up_n_rest up_n_rest
+ dn_n8 dn_n_rest dn_n_rest dn_n_rest dn_n_rest dn_n_rest dn_n_rest dn_n_rest dn_n_rest
+ vrefp vrefn vcm vdd vss sar_cdac

xcomparator top_p top_n eval evalb lownoise outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xlatch      clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch

* Wire loads of the analog top
xwire_top_p  top_p  vss cparasitic c=12f
xwire_top_n  top_n  vss cparasitic c=12f
xwire_eval   eval   vss cparasitic c=5f
xwire_evalb  evalb  vss cparasitic c=5f
xwire_outp   outp   vss cparasitic c=2f
xwire_outn   outn   vss cparasitic c=2f

* ------------------------------------------------------------------------
* Trip points by two-point interpolation
* ------------------------------------------------------------------------
* The first stage is linear over a few millivolts, so the trip point of
* each state follows from the integration-node difference at the second
* stage's trip, read at two residues. That level is taken as the mean of
* di_p and di_n falling through vdd/2, and the residue 1.6 ns before the
* evaluation edge, with the DAC settled. The step cap of 0.1937 ns shares
* no grid with the bench's edges (a shared grid can stop ngspice at a
* clock corner).
.control
set num_threads=1
save top_p top_n xcomparator.di_p xcomparator.di_n vdd

* MSB step from the first conversion, and the full step from the
* residue that the fourth leaves with the estimate given
tran 0.05n 748.5n 0 0.1937n
let top_diff = v(top_p) - v(top_n)
meas tran before find top_diff at=154.65n
meas tran after  find top_diff at=185.9n
meas tran left   find top_diff at=748.4n
let step_v = after - before
let full_v = 0.78 + left
set step_v = "$&step_v"
set full_v = "$&full_v"
echo "step_v = $step_v"
echo "full_v = $full_v"
alterparam step = $step_v
alterparam full = $full_v

* Residue and integration-node difference of each state, two residues.
* Every tran starts a new plot, so results are kept in shell variables.
set residues = ( 0 0.5m )
set results = ( )
foreach value $residues
  alterparam residue = $value
  reset
  tran 0.05n 954n 0 0.1937n
  let top_diff = v(top_p) - v(top_n)
  let di_mean = (v(xcomparator.di_p) + v(xcomparator.di_n)) / 2
  let di_diff = v(xcomparator.di_p) - v(xcomparator.di_n)
  let half = v(vdd)[0] / 2
  foreach edge 156.25e-9 375e-9 562.5e-9 750e-9 937.5e-9
    let read = $edge - 1.6e-9
    meas tran res find top_diff at=$&read
    meas tran cross when di_mean=$&half fall=1 td=$edge
    meas tran ddi find di_diff at=$&cross
    set results = ( $results $&res $&ddi )
    echo "state at $edge: residue $&res, di difference $&ddi"
  end
end

* Trip of each state and its shift from the reference
* The list is read element by element, since compose would take a
* negative entry as a subtraction from the one before it.
set entries = $#results
let res_0 = vector(5)
let ddi_0 = vector(5)
let res_1 = vector(5)
let ddi_1 = vector(5)
let res_0[0] = $results[1]
let ddi_0[0] = $results[2]
let res_0[1] = $results[3]
let ddi_0[1] = $results[4]
let res_0[2] = $results[5]
let ddi_0[2] = $results[6]
let res_0[3] = $results[7]
let ddi_0[3] = $results[8]
let res_0[4] = $results[9]
let ddi_0[4] = $results[10]
let res_1[0] = $results[11]
let ddi_1[0] = $results[12]
let res_1[1] = $results[13]
let ddi_1[1] = $results[14]
let res_1[2] = $results[15]
let ddi_1[2] = $results[16]
let res_1[3] = $results[17]
let ddi_1[3] = $results[18]
let res_1[4] = $results[19]
let ddi_1[4] = $results[20]
let gain = (ddi_1 - ddi_0) / (res_1 - res_0)
let trip = res_0 - ddi_0 / gain
let trip_mv = 1000 * trip
let trip_reference_mv = trip_mv[0]
let trip_up_mv = trip_mv[1]
let trip_down_mv = trip_mv[2]
let trip_all_up_mv = trip_mv[3]
let trip_all_down_mv = trip_mv[4]
let gain_reference = gain[0]
echo "trip_reference_mv = $&trip_reference_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "trip_all_up_mv = $&trip_all_up_mv"
echo "trip_all_down_mv = $&trip_all_down_mv"
echo "gain_reference = $&gain_reference"
let lsb = 1.6 / 1024
let shift = abs(trip - trip[0]) / lsb
let residue_lsb = shift[1]
if shift[2] gt shift[1]
  let residue_lsb = shift[2]
end
let extreme_lsb = shift[3]
if shift[4] gt shift[3]
  let extreme_lsb = shift[4]
end
if $entries = 20 and gain[0] lt -1 and gain[1] lt -1 and gain[2] lt -1 and gain[3] lt -1 and gain[4] lt -1
  echo "residue_lsb = $&residue_lsb"
  echo "extreme_lsb = $&extreme_lsb"
else
  echo "Error: the first stage shows no gain at the trip point"
end
.endc

.end
