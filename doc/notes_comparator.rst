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
current. Each integration node carries a cap_cmim (Clow) whose bottom plate
is tied to vss by an NMOS switch driven by lownoise. The switch sits at the
bottom plate, so it has its full gate drive at every level of di. In fast
mode two series PMOS (Mequal, gated by lownoise and eval) short the
switched capacitor in reset, so its bottom plate starts each evaluation at
di and follows it down inside the rails instead of floating below vss. The
tail is split into a long, weak device clocked by eval in both modes and a
stronger device clocked by eval_fast, which a NOR of evalb and lownoise
generates inside the cell.

sar_comp_latch makes eval as the NOR of clk and the inverted comp_en, and
buffers it into eval and evalb. A NOR latch holds the decision. outp sets it,
outn clears it, and both outputs low in reset hold it. decision is driven by
an inverter. sar_comp_latch is drawn too (layout/sar_comp_latch.tcl), and
every bench simulates its extracted netlist.

The offset trim, sar_comp_trim, hangs a bank of NMOS gate capacitors on
each integration node under a sign-magnitude code. Its bit lines change
only with the code, so its units are part of the integration capacitance
in both modes. Its code and weights are given in the Nyala-SAR datasheet,
section 4.3.

Both cells are xschem schematics drawn with wires, with the reason for
each size beside its device, and are their own sources. The trim's
schematic is regular and is typed out by xschem/make_comp_trim.py.
sar_comparator is drawn in Magic by layout/sar_comparator.tcl (section 5),
and every bench simulates its extracted netlist with the parallel fingers
merged (design notes, section 7.1).

2 Device sizes
==============

The main devices of sar_comparator are listed below. Every MOS has its
junction areas and perimeters from a 0.34 um drain extension.

=====================  =========  ========  ==========================================
Device                 W (um)     L (um)    Reason
=====================  =========  ========  ==========================================
Min_p, Min_n           8          1.0       W L = 8 um2 for offset, wide for gm/Id
Mtail_low              0.5        2.0       long, sets the low-noise current
Mtail_fast             0.7        0.5       adds the fast-mode current, widened for
                                            the trim's load on di
Mcas_p, Mcas_n         4          0.13      hold the pair's drains as di falls
Mpre_p, Mpre_n         2          0.13      hold di within 40 mV of vdd until release
Mrelease_slow_p        0.15       3         release delay, about 1.9 ns at ss
Mreset_p, Mreset_n     2          0.4       second-stage input, di trip near 0.45 V
Mtail_latch            2          0.13      decision in 2.1 ns at the slow corner
Mlatch (N / P)         1 / 2      0.26      latch pair, W and L doubled for offset
Mlow_p, Mlow_n         1          0.13      bottom-plate switch, full Vgs at any di
Mequal (4 PMOS)        0.5        0.13      shorts Clow in the 15 ns fast reset
Clow_p, Clow_n         3.6        3.6       low-noise addition, noise ratio near 0.6
Munit (trim)           0.15       0.23      trim unit, 2^k in bit k, about 0.3 mV at
                                            tt in fast mode
Mline (trim, N and P)  0.3 x 2^k  0.13      line inverter of bit k, so every line
                                            settles its kick alike
Trim select gates      0.3        0.13      NORs and code inverters at minimum, as
                                            the lines are static in a conversion
=====================  =========  ========  ==========================================

The cell carries no wire loads of its own, and its wiring comes from the
extraction of its layout.

3 Integration capacitance
=========================

Each integration node carries the drains of its cascode, its precharge
device and one Mequal, the gate of its second-stage device, the gates of
its trim bank and, in low-noise mode, Clow through Mlow. The trim and its
wiring add about 42 fF to each node, 23 fF of it to the bank lines
(Nyala-SAR datasheet, section 7.3). No C_int figure of the drawn circuit
has been read by an AC probe. Its effect shows in the integration windows
that comparator_noise measures on the extracted comparator, 1.08 ns in
fast mode and 5.82 ns in low-noise mode at the fast corner in the run of
section 4, whose ratio is the window row there.

4 Results
=========

The benches run the comparator with sar_comp_latch, a 32 MHz clock through
50 ohm with 0.25 ns edges, and inputs through 500 ohm onto 3.2 pF of cap_cmim
per side at a common mode of 0.6 V, with the trim at 8'h80. The figures
below come from the sign-off run of the converter (nyala_sar) that the
datasheet quotes, ``.ci/run`` on a clean clone of revision 2329b04, with
every cell extracted.

=============================  ==========  ==========  ==========  ========
Figure                         typical     slow        fast        Limit
=============================  ==========  ==========  ==========  ========
decision time at 1 mV (ns)                 4.87                    6
offset sigma, 30 samples (mV)  1.78        1.71        2.04        5
noise, low-noise mode (uV)     139         129         154         250
noise, fast mode (uV)          245         238         263         450
low-noise over fast noise      0.568       0.542       0.586       0.8
low-noise over fast window     5.45        5.52        5.38        5
lowest switched plate (V)      -0.022      -0.018      -0.024      -0.1
=============================  ==========  ==========  ==========  ========

The noise figures are estimates from .noise, totals from 1 kHz up
(Comparator noise estimate, section 1). The same rows with the trim at
8'h7F and 8'hFF, run at the corner that was worst for each, are given in
the Nyala-SAR datasheet, section 5.

The decision time is measured from the clk falling edge at 50% to decision
at vdd/2, with 1 mV beyond the trip point after a decision of the other sign
(50 mV), and the worse of the two signs is reported. The trip point is found
first by the same bisection as the offset bench, without mismatch. The
release delay takes about 1.9 ns of it at the slow corner and keeps the
tail's turn-on out of the integration. The comparator's own configuration,
with the latch as a schematic, gives 4.79 ns in the same run.

Each offset sample draws the kit's MOS mismatch with a fixed seed of its
own, and the draw stays the same over the 14 transient runs of one
bisection.

5 Layout
========

layout/sar_comparator.tcl draws the cell in Magic with the kit's own
device generators and hand-placed wires (``make layout``, which writes
build/layout/sar_comparator.gds). The cell is 1,422 um2, with the trim
below the capacitors. Its matching is listed below.

==========================  ================================================
Part                        Arrangement
==========================  ================================================
Input pair                  one diffusion of ten fingers of 2 / 1.0 um, in
                            the order dummy A A B B B B A A dummy, with the
                            tail columns at both ends; dummies on tail
Guard ring                  ptap ring around the pair, tied to vss
Capacitors, second stage    Clow, Mlow, Mequal, Mpre, Mreset and the latch
                            mirrored about the cell's vertical axis
Cascodes, release chain     cascodes mirrored beside the pair's guard ring;
                            release on its own track to both Mpre gates
Offset trim                 bank p and bank n mirror images about the axis,
                            in rows of unit fingers (bits 3 to 0 share the
                            first row, bits 4 to 6 fill whole rows), the
                            line inverters, select NORs and bit inverters
                            below them
Integration-node wiring     substrate shields between the integration and
                            control trunks, drawn on both sides
Ports                       every port, the trim inputs among them, and
                            di_p, di_n, low_p, low_n labelled on metal in
                            the top cell
==========================  ================================================

The picture below was made by ``make -C layout layout-png``.

.. image:: sar_comparator_layout.png

The layout passes the kit's KLayout DRC deck and matches the schematic in
LVS, as signed off by signoff/sar_comparator.toml. The project's own
script, layout/rule_check.py, measures LU.b and the wide-metal spacing
rules on it (own rows layout_lu_b and layout_wide_metal_space). The
sign-off tool takes no bench that reads a layout, so those rows stand open
in signoff/pending and ``make rules`` runs the script in CI. The kit's
deck also holds both rules. In one run of the deck on small test layouts
built for the script, it reported no violation for a short space between
two wide lines and passed an N+ area of which only part lay within 20 um
of a tie, where the script reported both.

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

The low-noise mode has no row of its own for the untrimmed offset or the
decision time. The trim-weight bisections read its decision 20 ns after
the evaluation edge at 8 MHz, against 6 ns in the fast-mode benches.

The trip shift after the MSB step at slow, extracted, moves between
clean-clone runs of the same circuit, and one run read it over its
0.05 LSB. The readings and what is known of the cause are in the design
notes, section 7.8.
