* mode_change.sp ---------------------------------------------------------
* Decisions through mode changes across cycle 15 and idle
* ------------------------------------------------------------------------

.include $ROOT/spice/sar_ctrl_cosim.spice

.param vabove = {vcm + 0.002}
.param vbelow = {vcm - 0.002}

* ------------------------------------------------------------------------
* Supply, reset and start
* ------------------------------------------------------------------------
* Every node starts at 0 V (uic) and the supply rises over 2 ns, as in
* the conversion benches. rst_n is released before the third rising edge,
* so the first conversion starts at 78.125 ns.
vdd      vdd          0  pwl(0 0 2n {vdd})
vss      vss          0  0

vrst     rst_drive    0  pwl(0 0 60n 0 60.5n {vdd})
rrst     rst_drive    rst_n  200

* start drops 4 ns into cycle 15 of the eleventh and twelfth conversions
* and rises again after five idle cycles, four fast and one slow or one
* slow and four fast.
vstart   start_drive  0  pwl(0 0 2n {vdd}
+                           13050.625n {vdd} 13051.125n 0
+                           13206.75n  0     13207.25n  {vdd}
+                           15206.75n  {vdd} 15207.25n  0
+                           15550.625n 0     15551.125n {vdd})
rstart   start_drive  start  200

* ------------------------------------------------------------------------
* Clock, 32 MHz and 8 MHz, through the source's 50 ohm
* ------------------------------------------------------------------------
* The slow oscillator leads the fast one by 0.125 ns, so that no two
* source corners coincide: corners of two sources a few ULPs apart stopped
* the run on a timestep too small. The generator hands over about 10 ns
* before the edge that ends cycle 15, or in an idle stretch, while both
* are low.
vfast    fast_osc     0  pulse(0 {vdd} 15.5n   0.25n 0.25n 15.375n 31.25n)
vslow    slow_osc     0  pulse(0 {vdd} 77.875n 0.25n 0.25n 62.25n  125n)
vselect  slow_select  0  pwl(0 0
+                           567.625n   0 568.625n   1
+                           2567.5n    1 2568.5n    0
+                           3067.625n  0 3068.625n  1
+                           5067.5n    1 5068.5n    0
+                           5567.625n  0 5568.625n  1
+                           7567.5n    1 7568.5n    0
+                           8067.625n  0 8068.625n  1
+                           10067.5n   1 10068.5n   0
+                           10567.625n 0 10568.625n 1
+                           12567.5n   1 12568.5n   0
+                           13192.625n 0 13193.625n 1
+                           15442.5n   1 15443.5n   0)
bclk     clk_drive    0  v = v(fast_osc)*(1 - v(slow_select))
+                           + v(slow_osc)*v(slow_select)
rclk     clk_drive    clk  50

* ------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------
* Each change is centred at its instant after the edge that starts
* cycle 15: fast to low-noise at 0.5, 8, 15.625, 23 and 30.5 ns, low-noise
* to fast at 0.625, 40, 62, 100 and 124.5 ns. The last two fall in the
* idle stretches, 100 ns and 130 ns after the last conversion's end.
* Instants keep 0.125 ns from every clock corner, for the same reason.
vmode    mode_drive   0  pwl(0 0
+                           547.125n   0     547.625n   {vdd}
+                           2453.375n  {vdd} 2453.875n  0
+                           3054.625n  0     3055.125n  {vdd}
+                           4992.75n   {vdd} 4993.25n   0
+                           5562.25n   0     5562.75n   {vdd}
+                           7514.75n   {vdd} 7515.25n   0
+                           8069.625n  0     8070.125n  {vdd}
+                           10052.75n  {vdd} 10053.25n  0
+                           10577.125n 0     10577.625n {vdd}
+                           12577.25n  {vdd} 12577.75n  0
+                           13177.875n 0     13178.375n {vdd}
+                           15457.75n  {vdd} 15458.25n  0)
rmode    mode_drive   lownoise  200

* No calibration: the logic holds both trim codes at 0x80 from reset.
vcal     cal_drive    0  0
rcal     cal_drive    cal  200

* ------------------------------------------------------------------------
* Input onto small top plates, 500 ohm per side
* ------------------------------------------------------------------------
* With no switch the top plates follow the input, so the sign changes
* 4 ns into cycle 14, where the comparator is held in reset until the
* next conversion's cycle 4. The first conversion sees +4 mV.
vinp     inp_drive    0  pwl(0 0 2n {vabove}
+                           519.375n   {vabove} 519.875n   {vbelow}
+                           2331.75n   {vbelow} 2332.25n   {vabove}
+                           3019.375n  {vabove} 3019.875n  {vbelow}
+                           4831.75n   {vbelow} 4832.25n   {vabove}
+                           5519.375n  {vabove} 5519.875n  {vbelow}
+                           7331.75n   {vbelow} 7332.25n   {vabove}
+                           8019.375n  {vabove} 8019.875n  {vbelow}
+                           9831.75n   {vbelow} 9832.25n   {vabove}
+                           10519.375n {vabove} 10519.875n {vbelow}
+                           12331.75n  {vbelow} 12332.25n  {vabove}
+                           13019.375n {vabove} 13019.875n {vbelow}
+                           15081.75n  {vbelow} 15082.25n  {vabove})
vinn     inn_drive    0  pwl(0 0 2n {vbelow}
+                           519.375n   {vbelow} 519.875n   {vabove}
+                           2331.75n   {vabove} 2332.25n   {vbelow}
+                           3019.375n  {vbelow} 3019.875n  {vabove}
+                           4831.75n   {vabove} 4832.25n   {vbelow}
+                           5519.375n  {vbelow} 5519.875n  {vabove}
+                           7331.75n   {vabove} 7332.25n   {vbelow}
+                           8019.375n  {vbelow} 8019.875n  {vabove}
+                           9831.75n   {vabove} 9832.25n   {vbelow}
+                           10519.375n {vbelow} 10519.875n {vabove}
+                           12331.75n  {vabove} 12332.25n  {vbelow}
+                           13019.375n {vbelow} 13019.875n {vabove}
+                           15081.75n  {vabove} 15082.25n  {vbelow})
rinp     inp_drive    top_p  500
rinn     inn_drive    top_n  500

xtop_p   top_p  vss  cap_cmim w=10e-6 l=10e-6 m=1
xtop_n   top_n  vss  cap_cmim w=10e-6 l=10e-6 m=1

* ------------------------------------------------------------------------
* Comparator, latch and conversion logic
* ------------------------------------------------------------------------
xcomparator top_p top_n eval evalb lownoise_reg outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xlatch      clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch

xwire_eval   eval   vss  cparasitic c=5f
xwire_evalb  evalb  vss  cparasitic c=5f
xwire_outp   outp   vss  cparasitic c=2f
xwire_outn   outn   vss  cparasitic c=2f

xlogic clk rst_n start lownoise decision sample park comp_en lownoise_reg
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ cal cal_busy trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ vdd vss sar_ctrl_cosim

* ------------------------------------------------------------------------
* Thirteen conversions, then decisions and modes
* ------------------------------------------------------------------------
* The step cap of 0.1937 ns shares no grid with the edges. With a cap of
* 0.2 ns the time points after a corner on a multiple of it meet a later
* corner a few ULPs short, and the run stops on a timestep too small. A
* cap of 19.37 ps gave the same figures at typical in five times the time.
.control
set num_threads=1
save v(vdd) v(valid) v(decision) v(lownoise_reg)
+ v(inp_drive) v(inn_drive)
+ v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0)
tran 0.1937n 16080n 0 0.1937n uic

compose starts values 78.125e-9 578e-9 2578.125e-9 3078e-9
+ 5078.125e-9 5578e-9 7578.125e-9 8078e-9 10078.125e-9
+ 10578e-9 12578.125e-9 13328e-9 15578.125e-9
compose periods values 31.25e-9 125e-9 31.25e-9 125e-9 31.25e-9 125e-9
+ 31.25e-9 125e-9 31.25e-9 125e-9 31.25e-9 125e-9 31.25e-9

let half = 0.5*v(vdd)[length(v(vdd))-1]
let input_diff = v(inp_drive) - v(inn_drive)
let count = length(starts)
let conversions = 0
let wrong_decisions = 0
let mode_changes = 0
let previous_low_noise = 0
let j = 1
while j <= count
  let start  = starts[j-1]
  let period = periods[j-1]

  * Valid pulse
  meas tran tvalid when v(valid)=$&half rise=$&j
  let expected = start + 15*period
  if abs(tvalid - expected) > 2e-9
    echo "error: valid pulse $&j at $&tvalid s, expected near $&expected s"
    quit 1
  end

  * Decisions
  * Bit k is decided in cycle 13 - k and registered at the edge that ends
  * it. It is wrong if it has the input's opposite sign, or if the latch
  * output is within 20% of vdd/2 at that edge.
  let tinput = start + 4*period
  meas tran vin find input_diff at=$&tinput
  let tcode = tvalid + 0.5*period
  let k = 9
  while k >= 0
    meas tran bit find v(data$&k) at=$&tcode
    let tregister = start + (14 - k)*period
    meas tran level find v(decision) at=$&tregister
    let sign_wrong = (bit gt half) ne (vin gt 0)
    let unresolved = abs(level - half) lt 0.2*half
    if sign_wrong or unresolved
      let wrong_decisions = wrong_decisions + 1
    end
    let k = k - 1
  end

  * Mode
  * A change counts where the registered mode differs from the previous
  * conversion's and matches this conversion's clock.
  let tmode = start + 8*period
  meas tran mode find v(lownoise_reg) at=$&tmode
  let low_noise = mode gt half
  let clock_low_noise = period gt 60e-9
  if j > 1
    if (low_noise ne previous_low_noise) and (low_noise eq clock_low_noise)
      let mode_changes = mode_changes + 1
    end
  end
  let previous_low_noise = low_noise

  let conversions = conversions + 1
  let j = j + 1
end
echo "wrong_decisions = $&wrong_decisions"
echo "conversions = $&conversions"
echo "mode_changes = $&mode_changes"
.endc

.end
