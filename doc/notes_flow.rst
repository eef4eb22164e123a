.. notes_flow.rst -------------------------------------------------------
.. Place and route of sar_ctrl on the stock flow
.. ----------------------------------------------------------------------

=================
Logic flow notes
=================

1 Design
========

The conversion logic sar_ctrl (rtl/sar_ctrl.sv) is placed and routed by
the stock OpenROAD flow of the PDK, OpenROAD-flow-scripts on the platform
ihp-sg13g2. The project adds no step of its own to the flow. It holds the
design configuration (flow/config.mk), the constraints
(flow/constraint.sdc), the power grid (flow/pdn.tcl), two small Tcl files
for the routing tracks and the global router, and the OpenSTA sessions
that time the routed design and report its power (flow/final_timing.tcl,
flow/final_power.tcl). flow/logic_flow.sh runs all of it as the command
bench logic_flow of the sign-off, together with a gate-level simulation
for the switching activity and an ngspice run of one register.

The routed block is summarised below for the two revisions of sar_ctrl
that the flow has run: the logic of commit 5097495 (66 registers) and the
reworked logic of commit fbe3319, with one register per distinct DAC bit,
the kit's clock gate on the banks and the offset calibration (55
registers).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Item
     - 66 registers
     - 55 registers
   * - Cells, fill excluded
     - 368, of which 21 clock buffers
     - 563, of which 5 clock gates (sg13g2_lgcp_1) and 24 clock buffers
   * - Cell area
     - 5743 um2
     - 7259 um2
   * - Die, core
     - 106.8 um x 106.8 um, 88.6 um x 88.6 um
     - 121.1 um x 121.1 um, 101.4 um x 101.4 um
   * - Utilisation
     - 73% after timing repair
     - 71% after timing repair
   * - Clock tree at the slow corner
     - 0.70 ns latency, 0.34 ns skew
     - 0.87 ns latency, 0.85 ns skew
   * - Signal wire
     - 7.0 mm
     - 12.9 mm

1.1 Flow settings
-----------------

The settings that differ from the platform's defaults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 24 44

   * - Variable
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the flow repairs timing at one corner unless both are loaded
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - margin over the flow's own estimate
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 63%, 0.75
     - the smallest core that the detailed router clears in a few
       iterations
   * - PDN_TCL, CORE_MARGIN
     - flow/pdn.tcl, 8 um
     - a ring of 2.2 um top-metal straps 1 um from the core, in place of
       the platform's 5 um ring in a 17.5 um margin
   * - DONT_BUFFER_PORTS
     - 1
     - the outputs are driven by their registers, with no buffer on any
       port
   * - MAKE_TRACKS
     - flow/make_tracks.tcl
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' grid
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - layer adjustment 0.3 on Metal2 to Metal5
   * - CTS_ARGS
     - clusters of 8, 50 um between buffers, buf_1 only, no dummy loads
     - Liberty's fanout limit of 8 holds on the clock tree too. The slack
       covers the tree's skew, and its power is a large share of the
       block's
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - the platform's decap cells are left out of the fill

The core margin was 17.5 um on every side, almost half the die of a block
this small. The narrow ring connects to the cell rails only through its
top-metal stripes, because via stacks from the rails to a ring 0.6 um
inside the die edge blocked the pins on Metal3. Each register keeps the tie cell
of its own on RESET_B, so no tie net runs across the block. The flow reads
a copy of the SDC in the run folder, with the output loads of section 2.2
appended.

2 Constraints
=============

The clock clk has a period of 31.25 ns (32 MHz, fast mode), with an
uncertainty of 0.25 ns for setup and 0.05 ns for hold. Cell and net delays
are derated by 5% each way (set_timing_derate -early 0.95, -late 1.05), in
the flow and in the timing of the routed design. Inputs are driven by
sg13g2_buf_4, and decision by sg13g2_inv_1, about the size of the latch's
output inverter.

2.1 Ports
---------

The port delays are listed below. A delay to the falling edge makes the
path a half-cycle path from the rising edge. The calibration's ports are
constrained wherever sar_ctrl has them, and check_setup finds any port
left out.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Port
     - Delay (ns)
     - Reason
   * - rst_n, start, lownoise, cal
     - in, max 10.0, min 0.5
     - registers of the user's logic on clk, a third of the period
   * - decision
     - in from the falling edge, max 7.0, min 0.3
     - the comparator evaluates while clk is low, and the latch settles
       within the 6 ns decision-time limit plus 1 ns for latch and wire
   * - comp_en
     - out to the falling edge, max 2.0; out, min -0.3
     - must change only while clk is high (eval = not clk and comp_en). It
       arrives 2 ns before the falling edge, and at least 0.3 ns after the
       rising edge at the macro
   * - up_p, dn_p, up_n, dn_n
     - out to the falling edge, max 13.0; out, min 0
     - the 256-unit step needs 13 ns to settle (dac_step) before the
       comparator evaluates at the falling edge, which leaves 2.6 ns
   * - sample, park
     - out to the falling edge, max 3.0; out, min 0
     - the switches open ahead of the first evaluation
   * - lownoise_reg, trim
     - out, max 10.0, min 0
     - the comparator's mode settles over three tracking cycles, and the
       trim code changes with it
   * - data, valid, cal_busy
     - out, max 10.0, min 0, load 10 fF
     - registers of the user's logic on clk

2.2 Output loads
----------------

The bench computes the load of each output that enters the analog macro
(nyala_sar/flow_loads.py). It reads nyala_sar_analog from
spice/nyala_sar_analog.spice and its cells from the netlist that the
sign-off hands the bench, follows each input net down the hierarchy with
the instances' parameters (the pre-drivers' scale of 1 to 12), and sums the
gate area of the MOS devices on it. The area is multiplied by the oxide
capacitance from toxo and epsroxo of the PSP model (SG13G2_dev, model
parameters, sg13g2_moslv_parm.lib), 15.41 fF/um2 for sg13_lv_nmos and
17.53 fF/um2 for sg13_lv_pmos. Overlap and fringe are not counted, and an
allowance of 8 fF (about 100 um of Metal2) is added for the wire. Each
load is written into the run's SDC as set_load. The bench therefore lists
sar_comp_latch, sar_bootstrap, sar_comparator and sar_cdac, all extracted;
the array's pre-drivers (sar_bp_logic) are flat in its extracted netlist.

The loads are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Output
     - Gates
     - Load (fF)
   * - up and dn, groups 8 and 7 (scale 12)
     - one sar_bp_logic
     - 63.4
   * - up and dn, group 6 (scale 6)
     - one sar_bp_logic
     - 35.7
   * - up and dn, group 5 (scale 2)
     - one sar_bp_logic
     - 17.2
   * - up and dn, groups 0 to 4
     - one sar_bp_logic
     - 12.6
   * - sample
     - two sar_bootstrap
     - 21.1
   * - park
     - two sar_bootstrap
     - 38.8
   * - comp_en
     - sar_comp_latch
     - 11.3
   * - lownoise_reg
     - sar_comparator
     - 17.6

3 Figures
=========

3.1 Timing and route
--------------------

Timing is read in a fresh OpenSTA session at each corner, with one
Liberty view loaded, on 6_final.odb and its extracted 6_final.spef, with
the run's SDC and propagated clocks. The session must report no
unconstrained endpoint in check_setup and no broken slew, capacitance or
fanout limit. The slow view is sg13g2_stdcell_slow_1p08V_125C and the fast
view sg13g2_stdcell_fast_1p32V_m40C, which bound the project's slow
(-20 C) and fast (85 C) corners in temperature. The route figure is the
detailed router's count after its last iteration (5_2_route.json).

3.2 Switching activity
----------------------

The activity comes from a gate-level simulation of the routed netlist
(6_final.v) with the kit's cell models in Icarus
(nyala_sar/flow_activity.py, benches/logic_activity.sv). The bench holds
start high, so conversions run back to back, and drives the ideal model
of the analog macro with the array of the netlist that the sign-off hands
the bench, as logic_bench does. Each conversion converts a code drawn from
a fixed seed, placed at the centre of its step. The simulation has no
delays, so glitches are not counted.

Each mode is simulated on its own. The VCD of the design instance opens a
quarter period after the second conversion begins, away from every edge,
and closes exactly 20 conversions later in fast mode (320 cycles at
32 MHz) and 10 conversions later in low-noise mode (160 cycles at 8 MHz).
Inside the window every code must come out right and no output may be
unknown. OpenSTA reads the VCD with read_vcd before report_power, so every
pin's activity and duty are its transitions and high time over the
window. The session defines the clock at the simulated period, because
read_vcd warns when the two differ, and it must annotate every pin of the
netlist from the VCD. The fast-mode VCD gives the figure at 32 MHz, and
the low-noise VCD gives the figure at 8 MHz separately. Power is the
report_power total at the typical view (sg13g2_stdcell_typ_1p20V_25C)
divided by 1.2 V.

3.3 Register clock energy
-------------------------

The kit's register sg13g2_dfrbpq_1 gives internal power on its clock pin
in six groups with a ``when`` condition, one for each state of D, RESET_B
and Q, and in one unconditioned group. Liberty applies the unconditioned
group only where no condition holds, but OpenSTA adds it at a duty of 1 to
the conditioned ones. nyala_sar/liberty_copy.py therefore writes a copy of
the typical view in the run folder without the unconditioned
internal_power group on every input pin of a flip-flop or latch whose
conditions cover every reachable state. A state under clear with Q high,
or with Q and QN equal, is unreachable. The copy drops the groups of CLK
and D of sg13g2_dfrbpq_1, sg13g2_dfrbpq_2, sg13g2_dfrbp_1 and
sg13g2_dfrbp_2. RESET_B and the latches keep theirs, because their
conditions leave states uncovered, and the clock gates, described by a
state table, are copied as they are.

Each table's energy per clock comes from OpenSTA on one register
(flow/one_register.v, flow/register_power.tcl) with D and Q held low and
then high, a clock slew of 0.06 ns (20 to 80%) and 5 fF on Q. The same
register runs in ngspice on the kit's transistor netlist
(sg13g2_stdcell.spice) with the kit's tt models at 1.2 V and 27 C
(benches/register_energy.sp), clocked at 32 MHz by a linear ramp of
0.1 ns, which is the same slew. The energy drawn from vdd over four cycles
with D and Q low, and over four with them high, gives the internal energy
per cycle. The charge that the clock pin takes while the clock is high,
times vdd, gives the clock pin's energy, which OpenSTA counts as switching
power of the clock net from the pin's capacitance.

The energies are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Energy per clock
     - D and Q low
     - D and Q high
   * - ngspice, internal (from vdd)
     - 19.2 fJ
     - 19.4 fJ
   * - kit's tables (OpenSTA)
     - 52.5 fJ
     - 63.1 fJ
   * - copy's tables (OpenSTA)
     - 21.1 fJ
     - 31.7 fJ
   * - ngspice, clock pin
     - 5.4 fJ
     - 5.4 fJ

The current is reported with the copy's tables only when the ngspice
energy supports them: within 25% of the copy's energy with D and Q low,
and no more than 25% above it with D and Q high. Otherwise the kit's
tables give the current. ngspice agrees with the copy within 9% with D
low. With D high the copy's conditioned group itself reads 64% above
ngspice, so the copy's figure is pessimistic for registers that hold a 1.

3.4 Figures of the runs
-----------------------

The bench prints the figures below. Any log section that cannot be read,
and any figure that is missing or garbled, stops the bench.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - route_violations
     - detailed router's count after its last iteration
   * - setup_slack_ns, hold_slack_ns
     - worst of the slow and fast corners, 5% derate
   * - current_ua
     - fast mode at 32 MHz, typical, simulated activity, the copy's tables
       when ngspice supports them
   * - current_stock_ua
     - the same with the kit's tables
   * - current_low_noise_ua
     - low-noise mode at 8 MHz, the tables of current_ua
   * - logic_current_ua
     - equal to current_ua, the name of the earlier figure
   * - corrected_tables
     - 1 when current_ua uses the copy's tables
   * - register_ngspice_fj, register_stock_fj, register_corrected_fj
     - one register's clock energy with D and Q low, from ngspice and the
       two tables; the same with the suffix _high_fj for D and Q high
   * - register_clock_pin_fj
     - the clock pin's energy in ngspice, D and Q low
   * - die_area_um2, registers
     - die of the routed block, and its flip-flops (edge-triggered cells)

The figures of the last two development runs with the settings of
section 1.1 are listed below. Both ran by hand with the extracted cells
of the CI sign-off run of revision 74801d0. ``signoff sim
signoff/nyala_sar.toml logic_flow`` on the 55-register logic, with the
cells extracted in the working copy, gave the same figures in 4.4 min.
Since then the trim outputs drive the comparator's trim gates, and the
clean-clone run of revision 2329b04, with those loads, gave 37.7 uA (49.4 uA
on the kit's tables), 0.612 ns of setup and 0.120 ns of hold slack.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 66 registers
     - 55 registers
     - Budget
   * - setup_slack_ns (slow, fast)
     - 1.034 (1.034, 1.825)
     - 0.587 (0.587, 1.636)
     - at least 0
   * - hold_slack_ns (slow, fast)
     - 0.142 (0.192, 0.142)
     - 0.115 (0.218, 0.115)
     - at least 0
   * - route_violations
     - 0
     - 0
     - 0
   * - current_ua
     - 80.6
     - 37.9
     - at most 45
   * - current_stock_ua
     - 135.8
     - 49.6
     -
   * - current_low_noise_ua
     - 20.2
     - 9.4
     -
   * - die_area_um2
     - 11,407
     - 14,666
     - at most 16,000
   * - registers
     - 66
     - 55
     - at most 60
   * - Flow time on two cores
     - 1.8 min
     - 3.7 min
     -

With 55 registers the block takes 45.5 uW with the copy's tables: the
registers 18.3 uW, the clock tree and clock gates 16.3 uW and the gates
10.9 uW. At commit 5097495 the bench reported 141.7 uA for the 66
registers from a default activity and the kit's tables, in a die of
24,594 um2. The same routed block gave 154.5 uA from the simulated
activity with the kit's tables, and 98.7 uA with the copy.

4 Traps
=======

The traps below were met on this machine, with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Trap
     - Cause
     - Fix
   * - The root clock buffer drove 16 leaf buffers, twice Liberty's fanout
       limit
     - at CTS_BUF_DISTANCE 100 the block is too small for a buffer on the
       trunk
     - 50 um between buffers, which gives three levels
   * - The clock tree took 44 uW of 116 uW
     - buf_2 and buf_4 in the tree, and dummy loads to balance it
     - buf_1 alone and -dont_use_dummy_load, which brought it to 25 uW
   * - Two spacing violations on Metal3 at the die edge took the detailed
       router 19 iterations
     - via stacks from the cell rails to the narrow ring sat beside the
       clock pin
     - the rails reach the ring through the stripes only
   * - A register's clock energy came out at 52 fJ in OpenSTA
     - OpenSTA adds the unconditioned internal_power group to the
       conditioned ones
     - the Liberty copy of section 3.3, used when ngspice supports it
   * - $isunknown on a wide concatenation reported unknown outputs in every
       cycle, while every bit was known
     - Icarus 13; the result changed with the length of a plusarg string
     - a reduction XOR compared with 1'bx
   * - trim[*] in the SDC stopped OpenSTA (stoi) on a netlist without trim
     - the bus pattern is parsed even with -quiet
     - the pattern trim*
   * - ngspice found no PSP model through the kit's .spiceinit
     - PDK named another kit in this shell
     - the bench sets PDK=ihp-sg13g2 and SPICE_USERINIT_DIR for its run
   * - The detailed router's DRC report is empty when it is clean
     - detailed_route writes only violations
     - the count is read from the router's metrics, which must hold it

The traps of the platform were taken from the sign-off's list (signoff
help closing) and were not met again: CORNERS with both views, the
tracks and the global-routing adjustment and fill without decap cells.
The flow's ``make lvs`` is not run, because it fails as installed.

5 Bench and open items
======================

The bench stanza in signoff/nyala_sar.toml is given below.

.. code-block:: toml

   [[bench]]
   name       = "logic_flow"
   command    = "flow/logic_flow.sh"
   cell       = ["sar_comp_latch", "sar_bootstrap", "sar_comparator", "sar_cdac"]
   no_corners = "the flow times its own slow and fast corners"
   minutes    = 30

``make -C flow flow`` runs the same script outside the sign-off, in
build/flow_work, with the schematic netlists of the cells and the
references that the sign-off sets (SIGNOFF_VREFP, _VREFN and _VCM).

The following items are open.

* The detailed router skips the LEF58_ENCLOSURE rules of Cont and Via1
  that carry no cut class (DRT-0349), so route_violations does not cover
  them. The platform's KLayout deck (``make drc``, run once by hand on the
  last run of the 55-register logic) found 14 errors, all of them density
  rules of the active, poly, metal and top-metal layers over the whole
  block, which the chip's fill must meet. The narrow ring broke no width,
  spacing or enclosure rule.
* The ring's outer strap lies 0.6 um inside the die edge, so the macro
  must keep its own top-metal shapes 2 um clear of the block.
* The extraction has one RC corner, the flow's rules, at both Liberty
  corners. The 5% derate stands in for the RC spread.
* The trim outputs carry no load, because the analog macro's netlist has
  no trim inputs yet. flow_loads.py must take them when it has.
* The tree builder puts a root and two leaf buffers on every gated clock,
  even one of 5 sinks, so 24 buffers serve 55 registers.
* The activity has no glitches, because the simulation has no delays.
