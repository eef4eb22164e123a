* calibration_search.sp --------------------------------------------------
* Offset calibration of sar_ctrl on the comparator
* ------------------------------------------------------------------------

.include $ROOT/spice/sar_ctrl_cosim.spice

* The planted offset adds to inp, so the search should leave the trip of
* the comparator alone at planted_offset.
.param planted_offset = -4.5m

* ------------------------------------------------------------------------
* Cycle counts of the logic
* ------------------------------------------------------------------------
* Rising edges of the fast clock cross vdd/2 at 15.625 ns + k * 31.25 ns.
* The conversion starts at edge 2 and ends at edge 18, and cal is taken
* idle at edge 20. Each mode of the search takes 126 cycles.
.param fast_period = 31.25n
.param slow_period = 125n
.param cal_edge    = 20
.param mode_cycles = 126

.param cal_time    = {fast_period/2 + cal_edge*fast_period}
.param switch_time = {cal_time + mode_cycles*fast_period}
.param end_time    = {switch_time + mode_cycles*slow_period}
.param back_time   = {end_time + 2*fast_period}
.param sign_time   = {cal_time + 36*fast_period}

.csparam t_cal    = {cal_time}
.csparam t_switch = {switch_time}
.csparam t_end    = {end_time}
.csparam t_back   = {back_time}
.csparam t_sign   = {sign_time}
.csparam t_stop   = {back_time + 30n}

* ------------------------------------------------------------------------
* Supply and common mode
* ------------------------------------------------------------------------
* Every node starts at 0 V (uic) and the supply rises over 2 ns, as in
* the conversion benches.
vdd      vdd          0  pwl(0 0 2n {vdd})
vss      vss          0  0
vcm      vcm          0  pwl(0 0 2n {vcm})

* ------------------------------------------------------------------------
* Clock, 32 MHz, 8 MHz and 32 MHz again, through the source's 50 ohm
* ------------------------------------------------------------------------
* Three pulse trains in series, each with its own count of pulses. The
* 8 MHz train starts with the cycle in which lownoise_reg rises and runs
* the 126 cycles of the low-noise search. The last train starts at the
* edge that drops cal_busy, while idle, for the conversion that brings
* out the fast code.
vclk_fast  fast_clock  0           pulse(0 {vdd} {fast_period/2 - 0.125n} 0.25n 0.25n
+                                        {fast_period/2 - 0.25n} {fast_period} {cal_edge + mode_cycles})
vclk_slow  slow_clock  fast_clock  pulse(0 {vdd} {switch_time - 0.125n} 0.25n 0.25n
+                                        {slow_period/2 - 0.25n} {slow_period} {mode_cycles})
vclk_back  clk_drive   slow_clock  pulse(0 {vdd} {end_time - 0.125n} 0.25n 0.25n
+                                        {fast_period/2 - 0.25n} {fast_period})
rclk       clk_drive   clk  50

* ------------------------------------------------------------------------
* Reset, start, cal and mode
* ------------------------------------------------------------------------
* start is taken at edge 2 for the full-scale conversion and two fast
* edges after cal_busy falls for the conversion that exchanges the codes.
* cal rises half a cycle before edge 20 and drops two cycles later, once
* cal_busy is high.
vrst     rst_drive    0  pwl(0 0 60n 0 60.5n {vdd})
rrst     rst_drive    rst_n  200
vstart   start_drive  0  pwl(0 0 65n 0 65.5n {vdd} 90n {vdd} 90.5n 0
+                           {end_time + 40n} 0 {end_time + 40.5n} {vdd}
+                           {end_time + 70n} {vdd} {end_time + 70.5n} 0)
rstart   start_drive  start  200
vcal     cal_drive    0  pwl(0 0 {cal_time - 15.625n} 0 {cal_time - 15.125n} {vdd}
+                           {cal_time + 40n} {vdd} {cal_time + 40.5n} 0)
rcal     cal_drive    cal  200
vmode    mode_drive   0  0
rmode    mode_drive   lownoise  200

* ------------------------------------------------------------------------
* Input at the top of the range, 500 ohm per side
* ------------------------------------------------------------------------
vinp     vinp_drive   0  pwl(0 0 2n {vcm + 0.4})
vinn     vinn_drive   0  pwl(0 0 2n {vcm - 0.4})
rsrc_p   vinp_drive   vinp  500
rsrc_n   vinn_drive   vinn  500

* ------------------------------------------------------------------------
* Sampling and park switches
* ------------------------------------------------------------------------
xswitch_p  vinp  top_p  sample  park  vcm  vdd  vss  sar_bootstrap
xswitch_n  vinn  top_n  sample  park  vcm  vdd  vss  sar_bootstrap

* ------------------------------------------------------------------------
* Arrays lumped, 3.2 pF per side in four 23 um squares
* ------------------------------------------------------------------------
xtop_p1  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p2  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p3  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p4  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n1  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n2  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n3  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n4  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1

* ------------------------------------------------------------------------
* Planted offset, comparator and latch
* ------------------------------------------------------------------------
vplanted  inp  top_p  {planted_offset}

xcomparator inp top_n eval evalb lownoise_reg outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xlatch      clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch

* ------------------------------------------------------------------------
* Wire loads of the analog top
* ------------------------------------------------------------------------
xwire_top_p  top_p  vss  cparasitic c=12f
xwire_top_n  top_n  vss  cparasitic c=12f
xwire_eval   eval   vss  cparasitic c=5f
xwire_evalb  evalb  vss  cparasitic c=5f
xwire_outp   outp   vss  cparasitic c=2f
xwire_outn   outn   vss  cparasitic c=2f

* ------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------
* The DAC controls drive no array here.
xlogic clk rst_n start lownoise decision sample park comp_en lownoise_reg
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ cal cal_busy trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ vdd vss sar_ctrl_cosim

* ------------------------------------------------------------------------
* Conversion, calibration and read-back
* ------------------------------------------------------------------------
* The step cap of 0.1937 ns shares no grid with the clock corners, for
* the reason given in mode_change.sp. A missing crossing makes meas print
* an error, which voids the run.
.control
set num_threads=1
save v(vdd) v(clk) v(cal_busy) v(lownoise_reg) v(comp_en) v(decision)
+ v(top_p) v(top_n) v(valid)
+ v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

set t_cal    = "$&t_cal"
set t_switch = "$&t_switch"
set t_end    = "$&t_end"
set t_back   = "$&t_back"
set t_sign   = "$&t_sign"
set t_stop   = "$&t_stop"

tran 0.1937n $t_stop 0 0.1937n uic

let half = 0.5*v(vdd)[length(v(vdd))-1]
let failed = 0

* Full-scale conversion
meas tran t_valid when v(valid)=$&half rise=1
if abs(t_valid - (15.625e-9 + 17*31.25e-9)) > 2e-9
  echo "error: valid of the full-scale conversion at $&t_valid s"
  let failed = 1
end

* Mode and busy edges
* Outputs are undefined (vdd/2) until the reset edge, so edges are
* counted from 100 ns on. Each signal must rise and fall exactly once,
* just after its clock edge.
let points  = length(time)
let settled = time[1,points-1] gt 100e-9
let busy_high = v(cal_busy) gt half
let mode_high = v(lownoise_reg) gt half
let busy_step = (busy_high[1,points-1] - busy_high[0,points-2]) * settled
let mode_step = (mode_high[1,points-1] - mode_high[0,points-2]) * settled
let busy_rises = mean(busy_step gt 0) * (points - 1)
let busy_falls = mean(busy_step lt 0) * (points - 1)
let mode_rises = mean(mode_step gt 0) * (points - 1)
let mode_falls = mean(mode_step lt 0) * (points - 1)
if abs(busy_rises - 1) > 0.5 or abs(busy_falls - 1) > 0.5
  echo "error: cal_busy rose $&busy_rises and fell $&busy_falls times, expected once each"
  let failed = 1
end
if abs(mode_rises - 1) > 0.5 or abs(mode_falls - 1) > 0.5
  echo "error: lownoise_reg rose $&mode_rises and fell $&mode_falls times, expected once each"
  let failed = 1
end

meas tran t_busy_rise  when v(cal_busy)=$&half     rise=1 td=100n
meas tran t_busy_fall  when v(cal_busy)=$&half     fall=1 td=100n
meas tran t_mode_rise  when v(lownoise_reg)=$&half rise=1 td=100n
meas tran t_mode_fall  when v(lownoise_reg)=$&half fall=1 td=100n

let delay = t_busy_rise - $t_cal
if delay lt 0 or delay gt 2e-9
  echo "error: cal_busy rose at $&t_busy_rise s, expected just after $t_cal s"
  let failed = 1
end
let delay = t_mode_rise - $t_switch
if delay lt 0 or delay gt 2e-9
  echo "error: lownoise_reg rose at $&t_mode_rise s, expected just after $t_switch s"
  let failed = 1
end
let delay = t_busy_fall - $t_end
if delay lt 0 or delay gt 2e-9
  echo "error: cal_busy fell at $&t_busy_fall s, expected just after $t_end s"
  let failed = 1
end
let delay = t_mode_fall - $t_back
if delay lt 0 or delay gt 2e-9
  echo "error: lownoise_reg fell at $&t_mode_fall s, expected just after $t_back s"
  let failed = 1
end

* Stored codes
* trim carries the low-noise code once cal_busy falls, and the fast code
* from the edge that starts the fast conversion.
let t_low_read  = $t_end + 20e-9
let t_fast_read = $t_back + 20e-9
let low_noise_code = 0
let fast_code = 0
let weight = 1
let k = 0
while k < 8
  meas tran level_low  find v(trim$&k) at=$&t_low_read
  meas tran level_fast find v(trim$&k) at=$&t_fast_read
  if abs(level_low - half) lt 0.8*half or abs(level_fast - half) lt 0.8*half
    echo "error: trim$&k is not at a rail when read"
    let failed = 1
  end
  let low_noise_code = low_noise_code + weight*(level_low gt half)
  let fast_code = fast_code + weight*(level_fast gt half)
  let weight = 2*weight
  let k = k + 1
end

* Plates at the first decision
let plates = v(top_p) - v(top_n)
meas tran plate_difference find plates at=$t_sign

if failed
  echo "error: the calibration did not run as the logic's cycle counts give"
else
  let busy_rise_ns = 1e9*t_busy_rise
  let busy_fall_ns = 1e9*t_busy_fall
  let mode_rise_ns = 1e9*t_mode_rise
  let plate_uv     = 1e6*plate_difference
  echo "fast_code = $&fast_code"
  echo "low_noise_code = $&low_noise_code"
  echo "cal_busy_rise_ns = $&busy_rise_ns"
  echo "cal_busy_fall_ns = $&busy_fall_ns"
  echo "lownoise_reg_rise_ns = $&mode_rise_ns"
  echo "plate_difference_uv = $&plate_uv"
end
.endc

.end
