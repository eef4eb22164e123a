* register_energy.sp -----------------------------------------------------
* Clock energy of one sg13g2_dfrbpq_1 on the kit's netlist
* ------------------------------------------------------------------------

* Both files are found through the sourcepath of the kit's .spiceinit,
* which needs PDK_ROOT and PDK=ihp-sg13g2 in the environment.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd    = 1.2
.param period = 31.25n
.param ramp   = 0.1n
.temp 27
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------
* Register
* ------------------------------------------------------------------------
* The linear 0 to 100% ramp of 0.1 ns is a 20 to 80% slew of 0.06 ns,
* the point at which the tables are read. Rising edges fall at 5 ns plus
* whole periods.
vdd      vdd     0  {vdd}
vss      vss     0  0
vclk     clk     0  pulse(0 {vdd} 5n {ramp} {ramp} {period / 2 - ramp} {period})
vreset   reset_b 0  {vdd}

* D is low through cycle 6 and rises in the low phase of cycle 7, so Q
* holds 0 in the first window and 1 in the second.
vd       d       0  pwl(0 0 {6 * period + 25n} 0 {6 * period + 25.1n} {vdd})

xreg     q clk d reset_b vdd vss sg13g2_dfrbpq_1
cq       q       0  5f

* ------------------------------------------------------------------------
* Energy per cycle
* ------------------------------------------------------------------------
* Each window holds four whole cycles and starts 2 ns ahead of a rising
* edge, where nothing moves. The clock pin's energy is the charge that
* the clock driver supplies while the clock is high, times vdd, as a CMOS
* driver draws it from its own supply.
.control
set num_threads=1
tran 5p 380n
let vdd_v = 1.2
let t = 31.25e-9

meas tran low_vdd_q  integ i(vdd)  from=65.5e-9  to=190.5e-9
meas tran high_vdd_q integ i(vdd)  from=253e-9   to=378e-9
meas tran low_clk_q1 integ i(vclk) from=66.5e-9  to=81.5e-9
meas tran low_clk_q2 integ i(vclk) from=97.75e-9 to=112.75e-9
meas tran low_clk_q3 integ i(vclk) from=129e-9   to=144e-9
meas tran low_clk_q4 integ i(vclk) from=160.25e-9 to=175.25e-9
meas tran high_clk_q1 integ i(vclk) from=254e-9    to=269e-9
meas tran high_clk_q2 integ i(vclk) from=285.25e-9 to=300.25e-9
meas tran high_clk_q3 integ i(vclk) from=316.5e-9  to=331.5e-9
meas tran high_clk_q4 integ i(vclk) from=347.75e-9 to=362.75e-9
meas tran q_low  find v(q) at=180e-9
meas tran q_high find v(q) at=370e-9

let internal_low  = -low_vdd_q  * vdd_v / 4 * 1e15
let internal_high = -high_vdd_q * vdd_v / 4 * 1e15
let pin_low  = -(low_clk_q1 + low_clk_q2 + low_clk_q3 + low_clk_q4) * vdd_v / 4 * 1e15
let pin_high = -(high_clk_q1 + high_clk_q2 + high_clk_q3 + high_clk_q4) * vdd_v / 4 * 1e15

echo "q_low_v = $&q_low"
echo "q_high_v = $&q_high"
echo "internal_low_fj = $&internal_low"
echo "internal_high_fj = $&internal_high"
echo "pin_low_fj = $&pin_low"
echo "pin_high_fj = $&pin_high"
.endc

.end
