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
(flow/constraint.sdc), two small Tcl files for the routing tracks and the
global router, and the OpenSTA session that times the routed design
(flow/final_timing.tcl). flow/logic_flow.sh runs all of it as the command
bench logic_flow of the sign-off.

The routed block is summarised below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Cells, fill excluded
     - 425, of which 66 registers (sg13g2_dfrbpq_1) and 21 clock buffers
   * - Cell area
     - 6271 um2
   * - Die, core
     - 156.8 um x 156.8 um, 119 um x 119 um
   * - Utilisation
     - 44% after timing repair
   * - Clock tree
     - 3 buffers deep, 0.53 ns latency and 0.30 ns skew at the slow corner
   * - Signal wire
     - 8.3 mm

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
     - 35%, 0.60
     - a small core that routes in a few iterations
   * - MAKE_TRACKS
     - flow/make_tracks.tcl
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' grid
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - layer adjustment 0.3 on Metal2 to Metal5
   * - CTS_CLUSTER_SIZE
     - 8
     - Liberty's fanout limit of 8 holds on the clock tree too
   * - CTS_BUF_DISTANCE
     - 50 um
     - buffers the trunk, so the root drives no more than 8
   * - CTS_BUF_LIST
     - sg13g2_buf_2, sg13g2_buf_4
     - the default buf_8 leaves took 60% more clock power
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - the platform's decap cells are left out of the fill

The flow reads a copy of the SDC in the run folder, with the output loads
of section 2.2 appended.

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
path a half-cycle path from the rising edge.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Port
     - Delay (ns)
     - Reason
   * - rst_n, start, lownoise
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
   * - lownoise_reg
     - out, max 10.0, min 0
     - the comparator's mode settles over three tracking cycles
   * - data, valid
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

Timing is read in a fresh OpenSTA session at each corner, with one
Liberty view loaded, on 6_final.odb and its extracted 6_final.spef, with
the run's SDC and propagated clocks. The session must report no
unconstrained endpoint in check_setup. The slow view is
sg13g2_stdcell_slow_1p08V_125C and the fast view
sg13g2_stdcell_fast_1p32V_m40C, which bound the project's slow (-20 C)
and fast (85 C) corners in temperature. The route figure is the detailed
router's count after its last iteration (5_2_route.json). Power is the
report_power total of the routed design at the typical view
(sg13g2_stdcell_typ_1p20V_25C) divided by 1.2 V. Its switching activity
describes conversions back to back in fast mode. start and rst_n stay
high and lownoise low, decision toggles 0.31 times a cycle (a fresh bit in
10 of 16 cycles), and every other pin except the clock toggles 0.08 times
a cycle, the registers' mean over one conversion.

The figures below come from the logic_flow bench of the CI sign-off run
recorded in the README, which gave the same values as the development run
of the bench at the typical corner (60 s on two cores).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Slow
     - Fast
     - Bench
   * - setup_slack_ns
     - 1.132
     - 1.857
     - 1.132
   * - hold_slack_ns
     - 0.258
     - 0.134
     - 0.134
   * - route_violations
     -
     -
     - 0
   * - logic_current_ua
     -
     -
     - 141.1 (typical)

The worst setup path is the half-cycle path to up_p[8], which arrives
1.24 ns after the rising edge against 2.38 ns. The 66 registers take
114.8 uW of the 169.4 uW, almost all of it the internal power of their
clock pins, the clock tree 45.2 uW and the gates 9.3 uW. No slew,
capacitance or fanout limit is broken at either corner.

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
     - CTS_BUF_DISTANCE 50, which gives three levels
   * - The clock tree took 73 uW
     - the tree builder picked buf_8 for the leaves
     - CTS_BUF_LIST of buf_2 and buf_4, which brought it to 45 uW
   * - With the inputs' activity alone the cycle counter never toggles
     - OpenSTA propagates no activity around a register's own loop
     - a global activity of 0.08 for every pin that is not a clock or an
       input
   * - The detailed router's DRC report is empty when it is clean
     - detailed_route writes only violations
     - the count is read from the router's metrics, which must hold it

The traps of the platform were taken from the sign-off's list (signoff
help closing) and were not met again: CORNERS with both views, the
tracks and the global-routing adjustment, the clock-tree cluster size and
fill without decap cells. The flow's ``make lvs`` is not run, because it
fails as installed.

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
build/flow_work, with the schematic netlists of the cells.

The following items are open.

* The detailed router skips the LEF58_ENCLOSURE rules of Cont and Via1
  that carry no cut class (DRT-0349), so route_violations does not cover
  them. The platform's KLayout deck (``make drc``, run once by hand on an
  earlier run of this configuration) found 15 errors, all of them density
  rules of the active, poly, metal and top-metal layers over the whole
  block, which the chip's fill must meet.
* The extraction has one RC corner, the flow's rules, at both Liberty
  corners. The 5% derate stands in for the RC spread.
