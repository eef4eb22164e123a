* comparator_decision.sp -------------------------------------------------
* Comparator decision time at 1 mV, fast mode
* ------------------------------------------------------------------------

.param vdiff = 0
.param trip  = 0
.param timed = 0

* The latch stays a schematic. A configuration that lists it drops this
* copy; the drawn comparator's own configuration keeps it.
.include $ROOT/build/xschem/sar_comp_latch.spice

* ------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------
vdd      vdd          0  {vdd}
vss      vss          0  0

* Comparator trim code, 8'h80 (no trim) unless the run sets it
.param trim_code = 128
.include $ROOT/benches/trim_code.inc

* 32 MHz, first evaluation edge (clk falling, 50%) at 15.625 ns
vclk     clk_drive    0  pulse({vdd} 0 15.5n 0.25n 0.25n 15.375n 31.25n)
rclk     clk_drive    clk  50

ven      en_drive     0  {vdd}
ren      en_drive     comp_en  200
vmode    mode_drive   0  0
rmode    mode_drive   lownoise  200

* ------------------------------------------------------------------------
* Input onto the DAC top plates
* ------------------------------------------------------------------------
* With timed = 0 the input is vdiff. With timed = 1 four evaluations see
* trip -50 mV, trip +1 mV, trip +50 mV and trip -1 mV, each set 1 ns after
* the clock's rising edge.
.param step0 = {timed ? trip - 0.05  : vdiff}
.param step1 = {timed ? trip + 0.001 : vdiff}
.param step2 = {timed ? trip + 0.05  : vdiff}
.param step3 = {timed ? trip - 0.001 : vdiff}
vinp     inp_drive    0  pwl(0 {vcm + step0/2}
+                           32.25n {vcm + step0/2}  32.75n {vcm + step1/2}
+                           63.5n  {vcm + step1/2}  64n    {vcm + step2/2}
+                           94.75n {vcm + step2/2}  95.25n {vcm + step3/2})
vinn     inn_drive    0  pwl(0 {vcm - step0/2}
+                           32.25n {vcm - step0/2}  32.75n {vcm - step1/2}
+                           63.5n  {vcm - step1/2}  64n    {vcm - step2/2}
+                           94.75n {vcm - step2/2}  95.25n {vcm - step3/2})
rinp     inp_drive    top_p  500
rinn     inn_drive    top_n  500

* 3.2 pF per side in four 23 um squares
xtop_p1  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p2  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p3  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p4  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n1  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n2  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n3  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n4  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1

* ------------------------------------------------------------------------
* Comparator and latch, with the analog top's wire loads
* ------------------------------------------------------------------------
xcomparator top_p top_n eval evalb lownoise outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xlatch      clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch

xwire_eval   eval   vss  cparasitic c=5f
xwire_evalb  evalb  vss  cparasitic c=5f
xwire_outp   outp   vss  cparasitic c=2f
xwire_outn   outn   vss  cparasitic c=2f

* ------------------------------------------------------------------------
* Trip point, then the timed run
* ------------------------------------------------------------------------
* The trip point is bisected as in comparator_offset. The timed run then
* measures each 1 mV decision from the clk falling edge (50%) to decision
* at vdd/2, after a decision of the other sign.
.control
set num_threads=1
save v(decision) v(vdd) v(clk)
set t_read = 21.625n

set low = -0.1024
alterparam vdiff = $low
reset
tran 20p 22n 0 19.37p
meas tran decision_low find v(decision) at=$t_read
let low_ok = decision_low lt v(vdd)[0] / 2
set low_ok = $&low_ok

set high = 0.1024
alterparam vdiff = $high
reset
tran 20p 22n 0 19.37p
meas tran decision_high find v(decision) at=$t_read
let high_ok = decision_high gt v(vdd)[0] / 2
set high_ok = $&high_ok

if $low_ok and $high_ok
  repeat 12
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam vdiff = $middle
    reset
    tran 20p 22n 0 19.37p
    meas tran decision_middle find v(decision) at=$t_read
    let resolved_high = decision_middle gt v(vdd)[0] / 2
    if resolved_high
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = ($low + $high) / 2
  set trip = $&trip
  let trip_mv = 1000 * trip
  echo "trip_mv = $&trip_mv"

  alterparam trip = $trip
  alterparam timed = 1
  reset
  tran 20p 120n 0 19.37p
  let half = v(vdd)[0] / 2

  * decision must be low before the rising case and high before the falling one
  meas tran before_rise find v(decision) at=46.5n
  meas tran before_fall find v(decision) at=109n
  let order_ok = (before_rise lt half) and (before_fall gt half)

  meas tran t_rise trig v(clk) val=$&half fall=2 targ v(decision) val=$&half rise=1 td=47n
  meas tran t_fall trig v(clk) val=$&half fall=4 targ v(decision) val=$&half fall=1 td=109.5n
  if order_ok
    let t_rise_ns = 1e9 * t_rise
    let t_fall_ns = 1e9 * t_fall
    let t_1mv_ns = max(t_rise_ns, t_fall_ns)
    echo "t_rise_ns = $&t_rise_ns"
    echo "t_fall_ns = $&t_fall_ns"
    echo "t_1mv_ns = $&t_1mv_ns"
  else
    echo "Error: the decisions before the timed edges have the wrong sign"
  end
else
  echo "Error: the window of +/-102.4 mV does not bracket the trip point"
end
.endc

.end
