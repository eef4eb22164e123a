* input_range.sp ---------------------------------------------------------
* Input range from the DAC's full span on the top plates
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
* -0.75 V differential for the first sample and +0.75 V for the second,
* near the two ends of the range.
.param vin_end = 0.75
vinp_src vinp_drive 0 pwl(0 {vcm - vin_end/2} 250n {vcm - vin_end/2} 252n {vcm + vin_end/2})
vinn_src vinn_drive 0 pwl(0 {vcm + vin_end/2} 250n {vcm + vin_end/2} 252n {vcm - vin_end/2})
rsrc_p   vinp_drive vinp 500
rsrc_n   vinn_drive vinn 500

* ------------------------------------------------------------------------
* Controls through 200 ohm
* ------------------------------------------------------------------------
* Parked until 20 ns, tracking for 125 ns as in a fast conversion, and
* again from 300 ns to 425 ns. The comparator stays in reset (clk high,
* comp_en low). Every group switches 15 ns after each sample is held,
* towards the middle of the range: the p side up and the n side down
* after the low sample, the other way after the high one.
vclk     clk_drive 0 {vdd}
rclk     clk_drive clk 50
ven      en_drive 0 0
ren      en_drive comp_en 200
vmode    mode_drive 0 0
rmode    mode_drive lownoise 200

vsample  sample_drive 0 pwl(0 0 20n 0 20.15n {vdd} 145n {vdd} 145.15n 0
+ 300n 0 300.15n {vdd} 425n {vdd} 425.15n 0)
rsample  sample_drive sample 200
vpark    park_drive 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
rpark    park_drive park 200

vrise    rise_drive 0 pwl(0 0 160n 0 160.15n {vdd} 300n {vdd} 300.15n 0)
rup_p    rise_drive up_p 200
rdn_n    rise_drive dn_n 200
vfall    fall_drive 0 pwl(0 0 440n 0 440.15n {vdd})
rdn_p    fall_drive dn_p 200
rup_n    fall_drive up_n 200

* ------------------------------------------------------------------------
* Analog macro
* ------------------------------------------------------------------------
xadc vinp vinn vrefp vrefn vcm clk comp_en lownoise sample park
+ up_p up_p up_p up_p up_p up_p up_p up_p up_p
+ dn_p dn_p dn_p dn_p dn_p dn_p dn_p dn_p dn_p
+ up_n up_n up_n up_n up_n up_n up_n up_n up_n
+ dn_n dn_n dn_n dn_n dn_n dn_n dn_n dn_n dn_n
+ decision trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss nyala_sar_analog

* ------------------------------------------------------------------------
* Range
* ------------------------------------------------------------------------
* The range spans 1024 LSB, so it is the two full steps on the top plates
* times 512/511, over the gain from the input to the held top plates.
* Each step is read 140 ns after the switching, settled.
.control
set num_threads=1
save v(vinp) v(vinn) v(xadc.top_p) v(xadc.top_n)
tran 0.05n 590n 0 0.2437n

let vin_diff  = v(vinp) - v(vinn)
let top_diff  = v(xadc.top_p) - v(xadc.top_n)
meas tran in_low    find vin_diff at=140n
meas tran held_low  find top_diff at=155n
meas tran moved_up  find top_diff at=300n
meas tran in_high   find vin_diff at=420n
meas tran held_high find top_diff at=435n
meas tran moved_dn  find top_diff at=580n

let gain       = (held_high - held_low) / (in_high - in_low)
let span_up    = moved_up - held_low
let span_down  = held_high - moved_dn
let range_v    = (span_up + span_down) * 512 / 511 / gain
let gain_error_pct = 100 * (range_v / 1.6 - 1)
if gain gt 0.9 and span_up gt 0.5 and span_down gt 0.5
  echo "sample_gain = $&gain"
  echo "span_up_v = $&span_up"
  echo "span_down_v = $&span_down"
  echo "range_v = $&range_v"
  echo "gain_error_pct = $&gain_error_pct"
else
  echo "Error: no sample held or no step on the top plates"
end
.endc

.end
