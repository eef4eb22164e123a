* comp_latch_timing.sp ---------------------------------------------------
* Clock gate and decision latch delays, comparator in place
* ------------------------------------------------------------------------

* The comparator is a load here and stays a schematic; the latch's own
* configuration lists only the latch.
.include $ROOT/build/xschem/sar_comparator.spice

* ------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------
vdd      vdd          0  {vdd}
vss      vss          0  0

* Comparator trim code, 8'h80 (no trim) unless the run sets it
.param trim_code = 128
.include $ROOT/benches/trim_code.inc

* 32 MHz, evaluation edges (clk falling, 50%) at 15.625, 46.875 and 78.125 ns
vclk     clk_drive    0  pulse({vdd} 0 15.5n 0.25n 0.25n 15.375n 31.25n)
rclk     clk_drive    clk  50

* comp_en rises while clk is high, as sar_ctrl drives it
ven      en_drive     0  pwl(0 0 4n 0 4.2n {vdd})
ren      en_drive     comp_en  200
vmode    mode_drive   0  0
rmode    mode_drive   lownoise  200

* ------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------
* -50, +50 and -50 mV, each set 1 ns after the clock's rising edge, so the
* second evaluation raises decision and the third lowers it.
vinp     inp_drive    0  pwl(0 {vcm - 0.025}
+                           32.25n {vcm - 0.025}  32.75n {vcm + 0.025}
+                           63.5n  {vcm + 0.025}  64n    {vcm - 0.025})
vinn     inn_drive    0  pwl(0 {vcm + 0.025}
+                           32.25n {vcm + 0.025}  32.75n {vcm - 0.025}
+                           63.5n  {vcm - 0.025}  64n    {vcm + 0.025})
rinp     inp_drive    top_p  500
rinn     inn_drive    top_n  500
ctop_p   top_p        vss    3.2p
ctop_n   top_n        vss    3.2p

* ------------------------------------------------------------------------
* Latch, comparator and loads
* ------------------------------------------------------------------------
xlatch      clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch
xcomparator top_p top_n eval evalb lownoise outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator

* Analog top's wire loads between the two cells
cwire_eval   eval   vss  5f
cwire_evalb  evalb  vss  5f
cwire_outp   outp   vss  2f
cwire_outn   outn   vss  2f

* sar_ctrl's input: a few gate inputs of about 2 fF each and about 100 um
* of Metal2 at 0.08 fF/um
cinput_decision  decision  vss  12f

* ------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------
* Gate: clk falling (50%) to eval rising and evalb falling at vdd/2, in the
* second and third evaluations. Latch: the winning comparator output at
* vdd/2 to decision at vdd/2, rising in the second and falling in the
* third.
.control
set num_threads=1
save v(clk) v(eval) v(evalb) v(outp) v(outn) v(decision) v(vdd)
tran 10p 95n 0 10p
let half = v(vdd)[0] / 2

let t_eval_2 = -1
let t_eval_3 = -1
let t_evalb_2 = -1
let t_evalb_3 = -1
let t_rise = -1
let t_fall = -1
* A find that fails leaves decision on the wrong side.
let before_rise = v(vdd)[0]
let before_fall = 0

meas tran t_eval_2  trig v(clk) val=$&half fall=2 targ v(eval)  val=$&half rise=2
meas tran t_eval_3  trig v(clk) val=$&half fall=3 targ v(eval)  val=$&half rise=3
meas tran t_evalb_2 trig v(clk) val=$&half fall=2 targ v(evalb) val=$&half fall=2
meas tran t_evalb_3 trig v(clk) val=$&half fall=3 targ v(evalb) val=$&half fall=3
meas tran t_rise trig v(outp) val=$&half rise=1 td=40n targ v(decision) val=$&half rise=1 td=40n
meas tran t_fall trig v(outn) val=$&half rise=1 td=72n targ v(decision) val=$&half fall=1 td=72n

* decision must be low before the rising case and high before the falling one
meas tran before_rise find v(decision) at=45n
meas tran before_fall find v(decision) at=76n

let measured = t_eval_2 gt 0 and t_eval_3 gt 0 and t_evalb_2 gt 0 and t_evalb_3 gt 0
let measured = measured and t_rise gt 0 and t_fall gt 0
let ordered = before_rise lt half and before_fall gt half
if measured and ordered
  let t_gate_ns = 1e9 * max(max(t_eval_2, t_eval_3), max(t_evalb_2, t_evalb_3))
  let t_eval_ns = 1e9 * max(t_eval_2, t_eval_3)
  let t_evalb_ns = 1e9 * max(t_evalb_2, t_evalb_3)
  let t_rise_ns = 1e9 * t_rise
  let t_fall_ns = 1e9 * t_fall
  let t_latch_ns = max(t_rise_ns, t_fall_ns)
  let t_share_ns = t_gate_ns + t_latch_ns
  echo "t_eval_ns = $&t_eval_ns"
  echo "t_evalb_ns = $&t_evalb_ns"
  echo "t_decision_rise_ns = $&t_rise_ns"
  echo "t_decision_fall_ns = $&t_fall_ns"
  echo "t_share_ns = $&t_share_ns"
else
  echo "Error: a delay was not measured or decision had the wrong sign before its edge"
end
.endc

.end
