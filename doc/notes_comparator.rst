.. notes_comparator.rst -------------------------------------------------
.. Comparator and latch design notes
.. ------------------------------------------------------------------------

==========================
Comparator design notes
==========================

1 Design
========

sar_comparator is a double-tail dynamic comparator. The first stage is an
NMOS input pair on a clocked NMOS tail, cascoded by two NMOS with their
gates on vdd. While release is low, PMOS devices hold the integration nodes
di_p and di_n at vdd. When eval rises, the tail turns on and the pair's
current flows through the precharge devices. About 1.9 ns later at the
slow corner, release rises, and the pair discharges the integration nodes
at a rate set by the tail current and the integration capacitance. The
tail's kick on the top plates has died out by then, and the cascodes keep
the falling integration nodes off the input pair, so the comparator's trip
does not follow the DAC's state (design notes, section 3.5). release is
made from evalb by a PMOS of 0.15/3 um, which sets the delay, and two
fast inverters, which give it a 0.1 ns edge. The second stage is a cross-coupled latch with a PMOS tail
clocked by evalb. The devices driven by di_p and di_n hold outp and outn low
during reset and release them as the integration nodes fall, so outp rises
when inp is above inn.

The low-noise mode raises the integration capacitance and lowers the tail
current. Each integration node carries a fixed cap_cmim and a second
cap_cmim whose bottom plate is tied to vss by an NMOS switch driven by
lownoise. The switch sits at the bottom plate, so it has its full gate drive
at every level of di. In fast mode two series PMOS (Mequal, gated by
lownoise and eval) short the switched capacitor in reset, so its bottom
plate starts each evaluation at di and follows it down inside the rails
instead of floating below vss. The tail is split into a long, weak device clocked by
eval in both modes and a stronger device clocked by eval_fast, which a NOR
of evalb and lownoise generates inside the cell.

sar_comp_latch makes eval as the NOR of clk and the inverted comp_en, and
buffers it into eval and evalb. A NOR latch holds the decision. outp sets it,
outn clears it, and both outputs low in reset hold it. decision is driven by
an inverter. sar_comp_latch is drawn too (layout/sar_comp_latch.tcl), and
every bench simulates its extracted netlist.

Both cells are xschem schematics drawn with wires, with the reason for
each size beside its device, and are their own sources. sar_comparator is
drawn in Magic by layout/sar_comparator.tcl (section 5), and every bench
simulates its extracted netlist.

2 Device sizes
==============

The main devices of sar_comparator are listed below. Every MOS has its
junction areas and perimeters from a 0.34 um drain extension.

=====================  ========  ========  ==========================================
Device                 W (um)    L (um)    Reason
=====================  ========  ========  ==========================================
Min_p, Min_n           8         1.0       W L = 8 um2 for offset, wide for gm/Id
Mtail_low              0.5       2.0       low-noise current, T_int near 4.5 ns
Mtail_fast             0.5       0.5       added fast-mode current, T_int near 1.2 ns
Min_p, Min_n cascodes  4         0.13      Mcas: hold the pair's drains as di falls
Mpre_p, Mpre_n         2         0.13      hold di within 40 mV of vdd until release
Mrelease_slow_p        0.15      3         release delay, about 1.9 ns at ss
Mreset_p, Mreset_n     2         0.4       second-stage input, di trip near 0.45 V
Mtail_latch            2         0.13      decision in 2.1 ns at the slow corner
Mlatch (N / P)         1 / 2     0.26      latch pair, W and L doubled for offset
Mlow_p, Mlow_n         1         0.13      bottom-plate switch
Mequal (4 PMOS)        0.5       0.13      shorts Clow in the 15 ns fast reset
Cint_p, Cint_n         3         3         fixed integration capacitor, 14 fF
Clow_p, Clow_n         4.4       4.4       low-noise addition, 30 fF
=====================  ========  ========  ==========================================

The cell carries no wire loads of its own. Its wiring comes from the
extraction of its layout (9.57 fF on di_p and 9.58 fF on di_n).

3 Integration capacitance
=========================

C_int was read on the schematic of the first circuit, with 2 fF of wire
load on each integration node and before Mequal was added, from an AC probe
on di_p in the evaluation state, with di_n held at the same level, so it contains the junctions, the overlap
capacitance and the gate of the second-stage device. The table gives C_int
per side at two levels of di.

=========  ===========  ==================  ==================
Corner     Mode         di = 1.0 V (fF)     di = 0.7 V (fF)
=========  ===========  ==================  ==================
typical    fast         36.1                42.6
typical    low-noise    64.9                71.4
slow       fast         37.2                39.5
slow       low-noise    68.8                71.1
fast       fast         35.4                29.1
fast       low-noise    61.3                55.0
=========  ===========  ==================  ==================

4 Results
=========

The benches run the comparator with sar_comp_latch, a 32 MHz clock through
50 ohm with 0.25 ns edges, and inputs through 500 ohm onto 3.2 pF of cap_cmim
per side at a common mode of 0.6 V. The figures below come from the CI
sign-off run of the converter (nyala_sar), with every cell extracted.

=============================  ==========  ==========  ==========  ========
Figure                         typical     slow        fast        Limit
=============================  ==========  ==========  ==========  ========
decision time at 1 mV (ns)                 4.48                    6
offset sigma, 30 samples (mV)  2.33        2.20        2.79        5
noise, low-noise mode (uV)     159         145         179         250
noise, fast mode (uV)          288         276         310         450
low-noise over fast noise      0.553       0.523       0.577       0.8
low-noise over fast window     6.00        6.19        5.79        5
lowest switched plate (V)      -0.027      -0.022      -0.031      -0.1
=============================  ==========  ==========  ==========  ========

The decision time is measured from the clk falling edge at 50% to decision
at vdd/2, with 1 mV beyond the trip point after a decision of the other sign
(50 mV), and the worse of the two signs is reported. The trip point is found
first by the same bisection as the offset bench, without mismatch. It was
2.47 ns before the release delay, which adds about 1.9 ns at the slow
corner and removes the tail's turn-on from the integration. The comparator's
own configuration, with the latch as a schematic, gives 4.40 ns.

Each offset sample draws the kit's MOS mismatch with its own fixed seed (1
to 30). The draw stays the same over the 14 transient runs of one
bisection, which was checked by repeating a run with equal input and
reading the same di difference. On the schematic of the first circuit the
sigmas were 2.51, 2.22 and 2.73 mV.

5 Layout
========

layout/sar_comparator.tcl draws the cell in Magic with the kit's own
device generators and hand-placed wires (``make layout``, which writes
build/layout/sar_comparator.gds). The cell is 733 um2. Its matching is
listed below.

==========================  ================================================
Part                        Arrangement
==========================  ================================================
Input pair                  one diffusion of ten fingers of 2 / 1.0 um, in
                            the order dummy A A B B B B A A dummy, with the
                            tail columns at both ends; dummies on tail
Guard ring                  ptap ring around the pair, tied to vss
Capacitors, second stage    Cint, Clow, Mlow, Mequal, Mpre, Mreset and the
                            latch mirrored about the cell's vertical axis
Cascodes, release chain     cascodes mirrored beside the pair's guard ring;
                            release on its own track to both Mpre gates
Integration-node wiring     9.57 fF on di_p and 9.58 fF on di_n, extracted
Ports                       every port and di_p, di_n, low_p, low_n labelled
                            on metal in the top cell
==========================  ================================================

The remaining asymmetries are about 0.1 fF each: the tail couples 0.92 fF
to inp and 0.79 fF to inn, and the control trunks and the fast-tail gate
sit on one side. The picture below was made by ``make -C layout
layout-png``.

.. image:: sar_comparator_layout.png

The layout passes the kit's KLayout DRC deck and matches the schematic in
LVS (35 devices, 9 ports) as signed off by signoff/sar_comparator.toml.
The project's own script, layout/rule_check.py, measures LU.b and the
wide-metal spacing rules on it as a command bench (own rows layout_lu_b
and layout_wide_metal_space). The kit's deck also holds both rules. In one
run of the deck on small test layouts built for the script, it reported no
violation for a short space between two wide lines and passed an N+ area of
which only part lay within 20 um of a tie, where the script reported both.

6 Problems met
==============

The problems below were met during the design, each with its cause and fix.

==========================================  ==========================================  ==========================================
Problem                                     Cause                                       Fix
==========================================  ==========================================  ==========================================
Timestep too small at the clock's rising    stiff switching of the clocked tails with   maximum step of 19.37 ps in every tran,
edge                                        a free time step                            off the grid of the edges
Fast-mode T_int of 0.5 ns and low-noise     tails too strong, di trip near 0.8 V        weaker tails, Mreset widened to 2 um,
T_int of 2 ns at typical                                                                latch tail reduced to 2 um
Offset sigma of 3.7 mV over 8 samples       input pair of 4 um2                         input pair L raised to 1 um (8 um2)
Worst of 8 offset samples at 5.8 mV         latch pair at minimum size                  latch W and L doubled, which brought that
                                                                                        sample (seed 1) to 2.3 mV
Bisection read stale bounds                 vectors made with let belong to the plot    bounds kept in shell variables
                                            of the last tran
Comparison in .control read as a file       < and > are redirections in the             lt and gt operators
redirection                                 control language
==========================================  ==========================================  ==========================================

7 Open items
============

The low-noise mode has no offset or decision row. Its decision takes 5.0 ns
at the typical corner on the schematic of the first circuit, so a
low-noise bench must read the decision later than the 6 ns after the edge
that the fast-mode benches use.

The trip shift after the MSB step misses its own row at two corner
crossings (Nyala-SAR corner crossings, section 3).
