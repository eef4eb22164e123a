.. design_notes.rst -----------------------------------------------------
.. Design failures met, with cause and fix
.. ----------------------------------------------------------------------

=========================
Nyala-SAR design notes
=========================

Each failure met while building Nyala-SAR is kept here with its cause and
fix. Block notes with their runs are in notes_comparator.rst,
notes_sampling.rst and notes_noise.rst.

1 Logic in d_cosim
==================

1.1 Simulation hangs at the first DAC step
------------------------------------------

The first logic co-simulation (sar_ctrl behind d_cosim, Icarus) ran to
234 ns and then hung with ngspice spinning in the Icarus shim's step
function. The wrapper then had one 51-bit output port. The shim keeps one
32-bit word for each port and builds its bit mask as a shift by the port's
width less one, so a port wider than 32 bits has changes that the mask
never reaches, and its loop over the changed bits never ends. The first
change above bit 31 of the list (dn_n8 at the first DAC step) set it off.

The outputs are now split over two ports of 22 and 29 bits in list order,
and the same run converts through 1.2 us. The input stays one vector,
because Icarus keeps the declared port order.

2 Conversion benches
====================

2.1 Full-converter transient too slow
-------------------------------------

The first run of convert_fast at the typical corner took 21 minutes of one
core for 4.1 us. With no maximum step, ngspice caps the step at the print
step (0.05 ns). The first 300 ns of the same deck took 86 s with that cap,
41 s with a 0.2 ns cap and 54 s with a 0.5 ns cap, because larger steps are
rejected at every clock edge. The top-plate voltage at 290 ns agreed within
0.2 uV in all three. The conversion benches now cap the step at 0.2 ns.
KLU took 120 s on the same span and is not used.

2.2 Top-plate residue not read
------------------------------

The records of the first full run had no residue: the measure of
v(xadc.top_p,xadc.top_n) failed, because ngspice's meas does not take the
two-node form of a hierarchical net. The difference is now formed with let
before the measures.

2.3 No operating point at power-up
----------------------------------

Every conversion bench started with "gmin stepping failed" and "source
stepping failed", so ngspice fell back to a transient operating point. The
supply started at 0 V while the references stood at their final values,
so vrefp forward-biased the well of every driver's output PMOS (source at
vrefp, well at vdd). The references now rise with vdd over the same 2 ns,
and the operating point converges at once at the typical and fast
corners. At the slow corner (-20 C) it still failed with every source at
0 V, where the unpowered macro leaves most nodes without a path, and a
shunt of 1e12 ohm on every node did not help. The conversion benches now
start the transient from 0 V on every node (uic), which is the state at
power-up, and compute no operating point.

2.4 Low-noise conversion stopped at the mode change
---------------------------------------------------

convert_low_noise stopped with "timestep too small" (2.5e-22 s, trouble
with node vcm#branch) at 8973.6 ns, the end of the lownoise ramp placed
20 ns into cycle 15 of the sixth conversion. The bench's change was first
moved to 2 ns after the edge that starts cycle 15. The cause was found
later in the simulator's time grid (section 3.1), and the bench now
changes the mode 20 ns into cycle 15 again.

3 Comparator in the converter
=============================

3.1 Timestep too small at a clock corner
----------------------------------------

The comparator with its latch stopped with "timestep too small" (2.5e-23
s, trouble with node vss#branch) at the clock corner 109.25 ns, after
lownoise had fallen 1.1 ns after a rising edge. The last accepted time
points were 20 ps apart and ended a few ULPs short of the clock corner.
ngspice then tried a step of that remainder, where capacitor currents
(C/h) swamp the branch currents of the supply sources, and Newton did not
converge. The mode change plays no part. In a sweep of 40 lownoise
instants at typical with the step capped at 20 ps, the 15 instants whose
ramp ended on a multiple of 20 ps stopped and the others ran through; with
a cap of 19.37 ps none of the 40 stopped. The low-noise conversion's stop
at 8973.6 ns is the same case, a ramp end on a multiple of its 0.2 ns cap.
A second trigger was met in mode_change: the corners of two sources at
equal nominal times (the 8 MHz and 32 MHz oscillators) computed a few ULPs
apart.

Every bench now caps its step at a value that shares no grid with its
edges (19.37 ps, 0.1937 ns, 0.2437 ns, 0.4937 ns, 4.937 ps), and the
clock generators of the mode-change benches keep their corners 0.125 ns
apart. No tolerance was changed.

3.2 Kickback turned differential by the DAC state
--------------------------------------------------

After the MSB decision, an input 0.11 LSB above the 255/256 transition
converted to 255. At the evaluation edge the tail node falls and the input
pair draws about 18 fC of common-mode charge from each top plate (a dip of
5 mV). The top plate whose group 8 is held at vrefp by its driver's PMOS
dipped further than the one held at vrefn by the NMOS, so 0.8 mV of
differential transient reached the first stage within 0.5 ns, with the
sign set by the previous decision.

comparator_context measures the effect as the shift of the comparator's
trip point on the real arrays and drivers, with group 8 up on one side and
down on the other, from its trip with every group at vcm. The attempts
below were run with an early form of that deck (the same sequence and
two-point trip) on the schematic at reltol 1e-5. The worst of the two
directions is given in LSB.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Attempt
     - typical
     - slow
     - fast
   * - Drivers as designed (vrefp PMOS 1 um per scale unit)
     - 0.164
     -
     -
   * - Two NMOS dummies on each input, S/D on eval, 2 to 8 um
     - 0.19 to 0.28 (reltol 1e-4)
     -
     -
   * - Input pair at L = 0.5 um
     - 0.167 (reltol 1e-4)
     -
     -
   * - Group 8 plates on an ideal 10 ohm source, one run
     - about 0.02 (reltol 1e-4)
     -
     -
   * - vrefp PMOS 2.5 um per scale unit
     - 0.042
     - 0.038
     - 0.023
   * - vrefp PMOS 2.75 um per scale unit
     - 0.037
     - 0.042
     - 0.016
   * - vrefp PMOS 3.5 um per scale unit
     - 0.015
     - 0.058
     - 0.009
   * - vrefp PMOS 2.75 um, group 8 at scale 24
     - 0.099
     - 0.133
     -

The ideal source shows that the drivers set the effect. Widening the
vrefp PMOS balances the two plates, but the NMOS gate drive (vdd - vrefn)
follows the supply while the PMOS drive (vrefp) does not, so the balance
moves with the corner and no single width zeroes it everywhere. A wider
whole driver made it worse, so the balance is not of on resistance alone.
The PMOS is 2.5 um per scale unit, near the best worst case over the three
corners, with 15% margin at typical.

3.3 Offsets below 0.2 mV need a tighter reltol
----------------------------------------------

At reltol 1e-4 the mismatch-free comparator showed trip points of +0.035
mV at typical and up to -0.14 mV at fast, and the two-point trip of
comparator_context scattered by 0.2 mV. At reltol 1e-5 the same comparator
trips within 0.003 mV of zero. The systematic +0.275 mV at the slow corner
noted in the comparator design notes (section 7) is of the same size and is taken to be the
same effect. comparator_context sets reltol 1e-5 for itself.

3.4 A negative entry read as a subtraction
------------------------------------------

compose in ngspice's control language reads its list of values as
expressions, so "a -b" becomes one entry a - b. The context deck first lost
half its measurements that way. It now reads its shell list element by
element ($results[n]).

3.5 Trip follows the DAC state with every group switched
--------------------------------------------------------

With the driver balance of section 3.2, the after-MSB state held, but with
every group switched (the state that the end codes of each conversion pass
through) the trip moved by 0.137 LSB at the slow corner (schematic,
-0.21 mV with the p side up and +0.21 mV with it down). The top-plate
waveforms showed two parts. The tail's turn-on drew about 2 mV of common
mode from each top plate within 0.3 ns, and the falling integration nodes
then drew about 1 mV more through the input pair's gate-drain capacitance
during the window. The bottom plates lag the top plates through their
drivers, which differ between a plate held at vrefp and one held at vrefn,
so a top-plate differential of 100 to 200 uV was present all through the
integration. The shift follows the common-mode charge that reaches the top
plates inside the window, so the fix acts on that charge, not on the
drivers.

The attempts below were run with comparator_context (both states) on the
schematic at the slow corner, reltol 1e-5, with the array's estimated wire
loads of that time. Figures are the worst of the two directions in LSB.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Attempt
     - after MSB
     - every group
   * - As signed off
     - 0.032
     - 0.137
   * - Precharge released 0.6 ns after eval (long-channel inverter)
     - 0.026
     - 0.107
   * - Precharge released 1.5 ns after eval
     - 0.009
     - 0.050
   * - Input pair cascoded (4 um), no delay
     - 0.058
     - 0.091
   * - Cascode and release 1.5 ns after eval
     - 0.021
     - 0.003

The delay moves the tail's kick out of the window, and the cascode keeps
the falling integration nodes off the input pair's drains, so neither
part reaches the top plates while the first stage integrates. Either
alone leaves one part. The release made from eval rose over 1 ns, so the
precharge devices let go gradually and the window had no clear start. The
release is now made from evalb by a slow stage (a PMOS pull-up of 0.15 um
width, whose length sets the delay) followed by two fast inverters, which
give a 0.1 ns edge. The precharge devices are 2 um wide, so they hold di_p
and di_n within 40 mV of vdd against the pair's current until the release.
Section 3.8 gives the length chosen.

A schematic run of this form showed 0.11 LSB after the MSB step. That run
used the array schematic without its estimated wire loads, which had just
been removed for the drawn array. With no capacitance on the bottom-plate
lines, the plate held by the vrefn NMOS bounced 5.5 mV at the tail's edge
against 2.3 mV on the other side, and the difference had not died out by
the release. The extracted array has the real capacitance of those lines,
and every figure since is taken on the extracted cells.

3.6 Noise estimate with a full-current start
--------------------------------------------

With the delayed release, integration starts with the tail current already
flowing, and the fast-mode window at the fast corner fell from about
1.15 ns to 0.68 ns, so the fast-mode estimate rose from 207 uV to 309 uV
there and from 158 uV to 272 uV at the slow corner (extracted, single
runs with `signoff sim`). The window
before included the tail's turn-on, during which gm is lower than at
mid-window, where the spectrum is taken, so the earlier estimate was low.
The first-order figure 4kT gamma / ((gm/Id) C_int dV) gives about 340 uV
for 35 fF, gm/Id of 10 and 0.35 V, in line with the new estimate. The
window now starts at the release, because the precharge devices hold the
integration nodes until then.

3.7 Settling read as a trip shift
---------------------------------

With every leaf extracted, comparator_context gave 0.136 LSB after the MSB
step at the slow corner (+0.20 mV with the p side up, -0.19 mV down) while
the extreme state gave 0.030 LSB. The bench stepped group 8 at the rising
edge before the measured evaluation and read the residue 1.6 ns before
that evaluation, as the converter's timing has it. On the drawn array the
top-plate difference was still moving by about 50 uV/ns at that instant
(dac_step_settling was then 0.091 LSB), and with the delayed release the
first stage integrates some 3 ns after the reading, so the settling that
happened in between was counted as a shift of the trip. The extreme state,
which switches every group right after sampling, had 46 ns to settle and
showed no such error. The bench now sets both states right after sampling
and measures the second evaluation, so each figure is the kickback's
alone. Settling is held apart by dac_step_settling, and the conversion
rows hold the two together.

3.8 Length of the release delay
-------------------------------

With the DAC settled before the measured evaluation (section 3.7), the
after-MSB state still moved the trip at the slow corner. The resting
groups' bottom plates, held at vcm by their weak long-channel gates, are
dragged by the tail's kick and recover with a time constant of about
0.9 ns at ss, 1.08 V, -20 C, and group 8 on vrefp on one side and vrefn on
the other turns that into a top-plate difference of about 120 uV at a
release 1.3 ns after the edge. A longer delay lets more of it die out, and
adds to the decision time. The runs below are comparator_context on the
extracted cells at the slow corner, and comparator_decision in the
comparator's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Slow stage PMOS length
     - after MSB (LSB)
     - every group (LSB)
     - decision time (ns)
   * - 2 um (1.2 ns at ss)
     - 0.067
     - 0.031
     - 3.50
   * - 3.5 um (2.2 ns at ss)
     - 0.015
     - 0.022
     - 4.90
   * - 3 um (1.9 ns at ss)
     - 0.025
     - 0.022
     - 4.40

At 3.5 um the decision time reached 6.05 ns at the ss, 1.08 V, 85 C
crossing, over the 6 ns of the slow corner's row, so the design uses 3 um,
which holds both trip-shift rows with half their limit to spare.

4 Model and logic
=================

4.1 The logic's path not expanded in a block run
------------------------------------------------

The first model_agreement run stopped with no conversion record. Its
converter deck runs inside a command bench, through a wrapper deck that
includes the bench's header and netlist, and ngspice left $ROOT in the
d_cosim path of the included sar_ctrl_cosim.spice unexpanded, so the
logic never loaded ("Unable to open input file"). signoff expands $ROOT
in the files that a deck bench includes, but a command bench gets no such
help. The deck runner now reads in every included file that names $ROOT,
with the path expanded, and a test covers it.

4.2 String keys in Icarus
-------------------------

The model's parameter reader first chose the parameter with a case
statement on its string key, and Icarus 13 stopped with "%cmp/u operand
width mismatch" at every key. The reader now compares the key with an
if-else chain, which Icarus handles.

4.3 Noise fit too close to its row
----------------------------------

The first CDF fit of the model's decisions used 25 levels over +-3 sigma
and 400 decisions at each, and its fitted width was 4.0% from the noise
given (row at most 5%) in both modes at the typical corner. Two hundred
binomial draws of that design through the same fit gave a standard error
of 1.8% on the width and a worst error of 5.2%, so the row would have been
missed by chance. The bench now takes 1600 decisions at each of 25 levels
over +-2.5 sigma, where the same draws gave 0.8% and 2.4% at worst.

4.4 Model codes off by one at the ends of the range
---------------------------------------------------

The first model took its top-plate parasitic from the group-8 step and its
pedestal at vcm, and its codes at +-720 mV were 1 LSB further from
mid-scale than the transistors' at the slow and fast corners. A front-end
run that samples near the end of the range showed that the pedestal
changes with the input, by -1.1 to -3.0 mV/V below vcm and -0.4 to
-0.8 mV/V above it over the three corners, which narrows the sampled
difference by 0.08% to 0.19%. The model now takes the pedestal at vcm and at
that input, and the parasitic from a step of the whole array over the
same path. The codes that still differ by 1 LSB (-102 mV at every corner,
+-720 mV at the slow corner) are inputs that landed within 0.07 LSB of a
transition in the transistor run, where the model's omissions (settling,
kickback, the parasitic's voltage dependence) decide the code.

4.5 DNL bench printed the same at every corner
----------------------------------------------

The first CI run with model_linearity stopped the sign-off with an error:
the bench read no corner and printed the same DNL at each, which the
sign-off refuses. The corner scales every unit capacitor alike, so the
bench now says so as its reason to run at no corner.

4.6 Logic not loaded in a clone below a capitalised folder
----------------------------------------------------------

A clean-clone CI run in a folder whose name held capital letters hung in
model_agreement: ngspice lower-cases a .model line except a file="..."
value, so the expanded d_cosim path in sar_ctrl_cosim.spice named a folder
that does not exist ("Unable to open input file"), and the Icarus shim,
left with no ports, waited without end. The deck benches were not hit,
because signoff copies the program beside the deck. The deck runner now
does the same: it copies each d_cosim program into the run folder, names
it there by a relative path, and stops with an error when the program is
missing. Tests cover the copy, a missing program and a capitalised name;
model_agreement was run once at the typical corner from a copy of the tree
below /work/citest/CaseCheck and printed 1 LSB, as before.

5 Sign-off run time
===================

5.1 CI over 30 minutes on a slower machine
------------------------------------------

A clean-clone CI run of revision f3c45ed passed but took 1843 s on 8
cores, over the 30 minutes that CI may take. Earlier clean-clone runs of
the same benches had taken 1390 s and 1047 s; the machine was slower this
time, and comparator_noise alone at the typical corner took 115 s. The
sign-off's rows took 1549 s, ended by convert_low_noise (892 s), which
signoff started only after 11 minutes, because it starts the runs in the
order of the rows, locked rows first. The planted comparator fault took
229 s, two rounds of comparator_noise.

Three changes, none to a tolerance:

- comparator_noise ends its window transient at 76 ns instead of 125 ns.
  Both windows end by 68 ns at every corner and nothing after them was
  read. At the typical corner it then took 69 s instead of 115 s, and
  printed the same figures to the last digit.
- convert_low_noise converts one low-noise conversion between fast ones
  (two fast, one low-noise, five fast) over 5.6 us instead of 7.1 us,
  still changing the mode 20 ns into cycle 15 both ways. Alone at the
  typical corner it took 640 s and printed 0.4947 LSB, as before.
- Its row is the first of the own rows, so that it starts before the
  other own rows' runs.

The clean-clone CI run of revision 3135716, which holds these changes,
took 1450 s: 1298 s for the rows and 109 s for the planted faults, with
every printed figure equal to that of the 1843-s run.

5.2 CI over 30 minutes with the calibration
-------------------------------------------

The clean-clone CI runs with the calibration took 3797 s (revision
673e1b5, with other simulations on the same cores for part of it) and
3261 s (revision 2329b04) on 8 cores. The sign-off keeps every core
busy, so its time follows the work: summed over the run folders of the run of
012aa9f, the simulations took 21,440 s, of which the converter's
existing benches took about 15,000 s (model_agreement 3587 s,
convert_fast 3135 s, the offset samples 2218 s, comparator_context
2149 s) and the calibration's about 6,900 s (calibration 2110 s on up to
four cores at once, calibration_search 1514 s, the trimmed context 1555
s, and the rows with the trim at its extremes). The existing benches
alone fill most of 30 minutes.

Four changes cut the calibration's share without touching a tolerance:
the offset deck starts its evaluation 2 ns in, from the reset operating
point (section 7.5); each trim bisection is narrowed about its expected
trip, so it takes about a quarter fewer transients; the rows with the
trim at both extremes run at the corner that was worst for each in a run
of all three; and the trimmed context runs at ff alone. The calibration
bench then took 22 core-minutes at ff against 38 before (development
runs). The target of 30 minutes is not met.

6 Drawn leaves
==============

6.1 Array top-plate joins beside the outer columns
--------------------------------------------------

The first drawing of sar_cdac joined the row straps of the top plate
0.8 um from the outer unit columns. Magic's fringe reach is 8 um, so each
outer unit took 0.06 fF more coupling to the top plate, and the
mismatch-free DNL of group 8 was 0.28 LSB. The straps now run 8.5 um past
the outer columns before they join, and the Metal5 under that run-out is
cut to a 1 um strip, because a full band there raised the top plate's
parasitic from 68 fF to 99 fF. The mismatch-free DNL is 0.021 LSB.

6.2 Neighbouring bottom plates coupled
--------------------------------------

At a 0.3 um gap between columns of different groups, b7 coupled 202 fF to
b8, and the 256-unit step settled only to 0.27 LSB at the slow corner,
because every resting group was dragged along with the moving one. The
columns are 1 um apart and interleaved two by two, which brought the
coupling to 46 fF and the step to 0.091 LSB.

6.3 Repeated drivers tripled the transient time
-----------------------------------------------

Drawing each driver scale as repeated whole drivers, pre-drivers included,
gave 496 MOS per array side, and every converter transient ran about three
times slower than with one driver per group. Only the output stage needs
to repeat, so sar_bp_driver was split into sar_bp_logic (one per group,
sized for its scale) and sar_bp_switch (the four output devices, one per
scale unit). The array side has 324 MOS, and dac_step runs 1.65 times
faster. The resting plates, dragged along through their vcm gates,
set the settling, so groups 7 and 6 carry 12 and 6 unit stages (8 and 4
before), which brought dac_step_settling from 0.075 to 0.049 LSB at the
slow corner. Raising group 7 alone made b6 the slowest and gave 0.082 LSB.

6.4 Layout rules met in drawing
-------------------------------

The kit's DRC and LVS found these in the first drawings, each fixed in
the script: a Metal2 pad missing at a via1 (M2.c1) and an n-well edge too
close to its tap (NW.e) in sar_bootstrap; bare vias (M2.c1, V2.c1), Metal1
notches between strips and supply columns (M1.b) and a tap 0.30 um from a
channel in sar_comparator; a lone via1 with no Metal2 line in a one-slice
NOR of sar_cdac (M2.d). In sar_comparator a Metal3 vdd line of the release
chain touched a vss via stack, which Magic's own DRC passes, and LVS
found the short.

6.5 Array reader refused the ring dummies
-----------------------------------------

The model's reader of the array took every cap_cmim as a unit on the top
plate and stopped on the ring dummies (both plates on vss), so five model
tests failed once the array schematic held the ring. It now skips a
cap_cmim whose two plates are one net, reads each group's wiring to the
top plate from the extracted netlist, and still fails on a unit on an
unknown net or a garbled line.

7 Offset calibration
====================

7.1 Trim fingers merged for simulation
--------------------------------------

The trim puts 127 unit gate capacitors (0.15/0.23 um) on each integration
node, and Magic extracts every finger as a device of its own: the drawn
comparator extracts to 429 devices. With an earlier drawing of the trim
in that form, a run of comparator_noise at typical took over 7 minutes of
one core against 47 s without the trim, and every bench that simulates
the comparator slowed down alike. The build therefore extracts the
comparator as the sign-off's LVS does and merges parallel fingers of one
model, size and terminals into one device with m equal to their count
(`make merged`, nyala_sar/extracted.py). Each merged device carries the
fingers' summed junction areas and perimeters, shared equally, and
pre_layout=0, since its junctions are extracted. signoff takes the result
through the cell's extracted key and matches it against the schematic.
The merged comparator has 146 devices.

Magic's own merge was tried first and dropped: it keeps the first
finger's junction areas, and the kit's extraction gives a shared
diffusion wholly to one finger, so a merged 64-unit bit carried 64 times
its source area. On the comparator before the trim, a development run of
comparator_decision at slow gave 4.4054 ns with the merged netlist and
4.4036 ns with signoff's own extraction.

7.2 Bit lines driven unequally
------------------------------

The first trim drove each bit line from a NAND of the bank's sign and
the bit. An idle line then had one PMOS on or two, by the sign. The
integration swing kicks the lines through the units, and the line with
the weaker pull-up settled more slowly, so the sign alone moved the trip
by 2.9 mV in fast mode at tt on the schematic (-1.45 mV at 8'h80 against
+1.49 mV at 8'h00) and by 0.22 mV in low-noise mode. With the NAND PMOS
ten times wider the difference fell to 0.29 mV, which confirmed the cause.
Every line is now driven by an inverter from a NOR of the inverted sign
and the inverted bit, so a line sees one transistor in either state. The
schematic then gave -0.0016 mV at 8'h80.

7.3 The 64-unit line settled slowest
------------------------------------

With minimum line inverters the line of bit 6 settled its kick more
slowly than the small lines, so its units counted for less: on the
schematic at tt in fast mode, bit 6 alone moved the trip 27.0 mV against
31.4 mV for bits 5 to 0 together, and the step from 8'hBF to 8'hC0 had
the wrong sign. The line inverter of bit k is now 2^k minimum devices, so
every line settles alike. The same runs then gave 28.48 mV at 8'hBF and
28.87 mV at 8'hC0, a step of +0.39 mV.

7.4 Trim weights as linear ones
-------------------------------

The trip grows less than linearly with the capacitance that the trim
adds, and a bit measured alone already carries its own share of that
compression. Summing such weights and compressing the sum once more gave
steps of the wrong sign at the major carries, which the circuit does not
have. nyala_sar/trim.py therefore fits linear weights and one
compression factor per sign: each weight is chosen so that its bit alone
gives back its measured trip, and the factor so that all bits give the
extreme's. The model takes them in the same form.

7.5 Bisection from the reset operating point
--------------------------------------------

The trim weights take 36 bisections of 16 halvings per corner, most of
the calibration bench's time. The operating point at the start of the
offset deck is the comparator's reset, so its first evaluation edge now
comes 2 ns in. Development runs at tt in both modes, at 8'h80 and
8'hC0, gave the same trips to 3 uV with resets of 15.625 ns and 62.5 ns,
which took up to 1.8 times as long.

Each trim bisection is also narrowed about the trip that the unit count
predicts from bit 0, with 35% of it and 0.4 mV to spare, and halved to
3.2 uV or finer, which takes about a quarter fewer transients than the
full +/-102.4 mV. A window that misses the trip is run again in full. A
step cap of 60 ps in low-noise mode, in proportion to its longer
integration, gave the same trips at tt in half the time, but stopped on
a too-small time step at ff, so both modes keep 19.37 ps.

7.6 The transistor search
-------------------------

The transistor search of the real sar_ctrl around the switches, the
comparator and the latch took about 8 minutes of one core at typical on
the schematic netlists, and the two bisections at the stored codes about
3 minutes more. It runs at the sign-off's reltol of 1e-4 and needs no
tighter tolerance, because the residual is found afterwards by bisection
at the stored codes.

7.7 Trip shifts at the trim's extremes
--------------------------------------

comparator_context run with the trim at 8'h7F and 8'hFF gave trip shifts
of up to 0.56 LSB after the MSB step and 0.68 LSB with every group
switched at ff (the clean-clone run of revision 673e1b5), against 0.025
LSB at 8'h80. The deck finds each state's trip by interpolating between
two residues near zero, and with the trim at an extreme the trip sat
about 36 mV away, where the first stage is far from linear, and the top
plates stood 36 mV apart at the decision. A comparator whose calibration
stores an extreme code has an untrimmed offset of about that size and the
other sign, so its trip sits near zero. The trimmed rows now run
comparator_context_trimmed, which finds the trip at the code by bisection
and plants it in series with inp, so the trim cancels it. A development
run at ff then gave 0.022 LSB after the MSB step and 0.017 LSB with every
group switched.

7.8 Trip shift after the MSB step, close to its row
---------------------------------------------------

With the trim drawn, the trip shift after the MSB step at slow read
0.0416 LSB (clean-clone run of revision 673e1b5) against 0.025 LSB before
the trim (revision 74801d0) and a row of 0.05 LSB. The trim and its
wiring add about 42 fF to each integration node in place of the 30 fF of
Cint, so the window is longer and the tail's kick on the top plates lasts
longer into it. When the trimmed context bench first added its planted
offset as a 0 V source in the shared deck, the row read 0.0502 LSB (the
run of revision 012aa9f), and with the deck as in 673e1b5 again it read
0.0324 LSB (the run of revision 2329b04). A later clean-clone run of
revision a8bd4f8, which changed documents alone, read 0.0398 LSB. The
circuit was the same in all four, and the other transistor figures moved
too, by a few microvolts, so the extracted netlists or the runs' numerics
differ from run to run; the cause was not isolated. The row stands met
in the quoted run, with a spread of about 0.018 LSB between runs as its
only margin, and the datasheet lists it among the open items.
