* switched_plates.sp -----------------------------------------------------
* Comparator capacitor plates through mode changes
* ------------------------------------------------------------------------

.param vabove = {vcm + 0.002}
.param vbelow = {vcm - 0.002}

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

* ------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------
* Three evaluations each in low-noise, fast, low-noise and fast mode.
* lownoise changes 2 ns into the reset half-period after the third, sixth
* and ninth evaluations. The plates then have about 13.6 ns to equalise,
* far less than the four reset cycles that follow a change in a conversion.
vmode    mode_drive   0  pwl(0 {vdd}
+                           95.75n  {vdd}  96.25n  0
+                           189.5n  0      190n    {vdd}
+                           283.25n {vdd}  283.75n 0)
rmode    mode_drive   lownoise  200

* ------------------------------------------------------------------------
* Input onto the DAC top plates
* ------------------------------------------------------------------------
* +4 mV and -4 mV in turn, each set 1 ns after the clock's rising edge
vinp     inp_drive    0  pulse({vabove} {vbelow} 32.25n 0.5n 0.5n 30.75n 62.5n)
vinn     inn_drive    0  pulse({vbelow} {vabove} 32.25n 0.5n 0.5n 30.75n 62.5n)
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
* Twelve evaluations, plate extremes and decisions
* ------------------------------------------------------------------------
* The step cap of 19.37 ps shares no grid with the edges. With a cap of
* 20 ps the time points after a corner on a 20 ps multiple meet a later
* corner a few ULPs short, and the run stops on a timestep too small.
.control
set num_threads=1
save v(vdd) v(decision)
+ v(xcomparator.low_p) v(xcomparator.low_n)
+ v(xcomparator.di_p) v(xcomparator.di_n)
tran 19.37p 390n 0 19.37p

* Extremes from 5 ns, after the operating point has settled
meas tran low_p_min min v(xcomparator.low_p) from=5n to=390n
meas tran low_n_min min v(xcomparator.low_n) from=5n to=390n
meas tran di_p_min  min v(xcomparator.di_p)  from=5n to=390n
meas tran di_n_min  min v(xcomparator.di_n)  from=5n to=390n
meas tran low_p_max max v(xcomparator.low_p) from=5n to=390n
meas tran low_n_max max v(xcomparator.low_n) from=5n to=390n
meas tran di_p_max  max v(xcomparator.di_p)  from=5n to=390n
meas tran di_n_max  max v(xcomparator.di_n)  from=5n to=390n
let plate_min_v = min(min(low_p_min, low_n_min), min(di_p_min, di_n_min))
let plate_max_v = max(max(low_p_max, low_n_max), max(di_p_max, di_n_max))
echo "plate_min_v = $&plate_min_v"
echo "plate_max_v = $&plate_max_v"

* Each decision is read at the next rising clock edge, where the logic
* registers it. Even evaluations see +4 mV, odd ones -4 mV; a wrong sign
* or a level within 20% of vdd/2 counts.
let half = v(vdd)[0] / 2
let wrong_decisions = 0
let k = 0
while k < 12
  let t_read = 31.25e-9 * (k + 1)
  meas tran level find v(decision) at=$&t_read
  let expected_high = (k % 2) eq 0
  let unresolved = abs(level - half) lt 0.2 * half
  let wrong_sign = (level gt half) ne expected_high
  if unresolved or wrong_sign
    let wrong_decisions = wrong_decisions + 1
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong_decisions"
.endc

.end
