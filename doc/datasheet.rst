.. datasheet.rst --------------------------------------------------------
.. Nyala-SAR 10-bit SAR ADC datasheet
.. ----------------------------------------------------------------------

=====================================
Nyala-SAR 10-bit SAR ADC datasheet
=====================================

1 Description
=============

Nyala-SAR is a 10-bit differential SAR ADC for image-sensor column readout
on IHP SG13G2, built from sg13_lv devices. It converts at 2 MS/s from a
32 MHz clock in fast mode and at 500 kS/s from an 8 MHz clock in low-noise
mode, with 16 clock cycles per conversion. The input is sampled on the top
plates of a binary capacitor DAC with Vcm-based switching by two
bootstrapped NMOS switches. A double-tail dynamic comparator switches its
integration capacitance and tail current with the mode, so that low-noise
mode integrates about five and a half times longer and its noise falls to
0.54 to 0.59 of the fast mode's (section 5). The conversion control,
sar_ctrl, is synthesisable SystemVerilog and is placed and routed on the
PDK's standard cells. Every analog leaf cell is drawn in Magic and signed
off on its extracted netlist.

2 Pins
======

The pins of the macro with its logic are listed below. Digital pins are
vdd-level CMOS.

==============  =========  ====================================================
Pin             Direction  Description
==============  =========  ====================================================
vinp, vinn      in         input, common mode 0.6 V, each side 0.2 to 1.0 V,
                           from a source of 500 ohm per side (section 4)
vrefp           reference  1.0 V
vrefn           reference  0.2 V
vcm             reference  0.6 V
vdd, vss        supply     1.08 to 1.32 V
clk             in         32 MHz (fast) or 8 MHz (low-noise)
rst_n           in         synchronous reset, active low
start           in         starts a conversion at the next rising edge while
                           idle, back to back while held high
lownoise        in         mode, registered at the first cycle of a conversion
cal             in         offset calibration request, a level, taken where a
                           conversion could begin, ahead of start
cal_busy        out        high until both trim codes are stored; start is
                           ignored meanwhile
data[9:0]       out        offset binary, 512 at zero differential input
valid           out        high for the one cycle in which data is new
==============  =========  ====================================================

sar_ctrl also drives trim[7:0], the comparator's offset trim code of the
mode in use, from registers to the analog macro's trim inputs.

3 Timing diagram
================

The diagram below shows one conversion with start held high. Each rising
edge of clk starts the cycle numbered above it, the comparator decides the
bit shown while clk is low, and that decision is registered at the next
rising edge.

.. code-block:: text

   cycle     0   1   2   3   4   5   6       12  13  14  15  0
   clk       /^\_/^\_/^\_/^\_/^\_/^\_/^\_ .. /^\_/^\_/^\_/^\_/^\_
   sample    /^^^^^^^^^^^^^^^\___________ .. ________________/^^^
   comp_en   ________________/^^^^^^^^^^^ .. ^^^^^^^^\___________
   decides                     9   8   7  ..   1   0
   data      ============================ .. ============X=======
   valid     \___________________________ .. ____________/^^^\___

4 Operation
===========

A conversion takes 16 clock cycles. The comparator evaluates while clk is
low, the logic registers each decision at the next rising edge, and the DAC
moves just after that edge. The cycles are listed below.

=========  ==================================================================
Cycle      Action
=========  ==================================================================
0 to 3     track: sample high, bottom plates at vcm, comparator in reset,
           lownoise registered at the edge that starts cycle 0
4 to 13    the switches open at the edge that starts cycle 4, and bits 9 to
           0 are decided one per cycle, bit 9 on the sampled input alone
14         the last decision is registered, the plates keep their state
15         data is loaded and valid is high
=========  ==================================================================

Every conversion figure in this datasheet holds for an input source of
500 ohm per side, which every conversion bench uses. Between back-to-back
conversions park stays low and cycle 15 returns every group to vcm, so
each track starts with the top plates near the previous conversion's
sample. The source must therefore settle 3.2 pF per side, with the
sampling switch (section 7.1) and its wiring, from the previous input to
the new one within the four track cycles, 125 ns at 32 MHz and 500 ns at
8 MHz. A track after idle or a calibration starts from vcm, where park
has held the top plates.

With start held high, cycle 0 of the next conversion follows cycle 15, so
valid recurs every 16 cycles. A start pulse from idle gives valid 15
rising edges after the edge that takes start. comp_en changes only while
clk is high, so the comparator's clock gate cannot glitch.

The clock frequency and lownoise may change only in cycle 15 or while
idle. The instants that were run on transistors, measured from the rising
edge that starts cycle 15, are 0.5, 8, 15.6, 23 and 30.5 ns for a change
from fast to low-noise mode, and 0.6, 40, 62, 100 and 124.5 ns for a
change back, with the clock handed over while low about 10 ns before the
edge that ends cycle 15. Changes 100 ns and 130 ns into an idle stretch of
five cycles were also run. No wrong or unresolved decision occurred at any
of them, at any corner. In reset and idle the bottom plates rest at vcm,
and a park switch holds each top plate at vcm until track begins, so the
sampling switch never turns on against a top plate that has drifted.

4.1 Offset calibration
----------------------

A calibration finds one 8-bit sign-magnitude trim code for each mode:
trim[7] high raises the comparator's trip point by the weight of the
magnitude trim[6:0], and trim[7] low lowers it. Both codes reset to
8'h80, which adds nothing. sar_ctrl keeps the code of the mode in
lownoise_reg on trim and the other in a second register, and the two are
exchanged at the edge that changes the mode.

A high level on cal is taken at the next edge where a conversion could
begin (while idle, or at the end of cycle 15), ahead of start. cal should
be dropped once cal_busy is seen high, because a request still high when
cal_busy falls starts another calibration. While cal_busy is high, start
is ignored, valid and sample stay low, park stays high, so both top
plates are held at vcm, and every group of the array rests at vcm. Fast
mode is searched first at 32 MHz, then low-noise mode at 8 MHz. The
system clock must follow lownoise_reg, as for conversions. The logic
counts cycles, so a clock changed at another time leaves the decisions at
whatever clock runs. Each mode takes 126 cycles in the steps below, and
each step ends with the majority of its 9 decisions. cal_busy is high for
252 cycles in all (19.7 us).

=========  ==========  =================  ==========================================
Step       Cycles      trim               Action
=========  ==========  =================  ==========================================
0 to 3     0 to 35     8'h80              top plates parked, comparator in reset
4          36 to 44    8'h80              the majority gives the sign
5 to 11    45 to 107   bit 6 to 0 set     the bit is kept when the majority equals
                       on trial           the sign
12         108 to 116  found magnitude m  9 decisions at m
13         117 to 125  m + 1              9 more; m + 1 is kept when the ones of
                                          all 18 exceed 9 and the sign is high, or
                                          fall short of 10 and the sign is low
=========  ==========  =================  ==========================================

A magnitude of 127 is kept as it is, and step 13 still runs, so each
mode takes the same time. The timing of one mode's search is shown below.

.. code-block:: text

   cycle     0 .. 35        36 .. 44    45 .. 107       108 .. 125    126
   cal_busy  /^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^ ..
   park      ^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^ ..
   comp_en   ______________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^ ..
   trim      80             80          trial codes     m, m + 1      next mode
   decides                  sign        bits 6 .. 0     m or m + 1

A reset during a calibration abandons it: both codes return to 8'h80,
cal_busy and lownoise_reg go low and data reads zero. A change of the
lownoise input during a calibration is ignored and is registered by the
next conversion. data reads zero after a calibration until the next
valid, because its register counts the search's steps and decisions.

4.2 Codes
---------

A decision of 1 moves the p side down and the n side up. The code is
offset binary. The top-plate parasitic shrinks the DAC's span against the
sampled input, so the input range is smaller than the 1.6 V full scale and
codes 0 and 1023 are reached about 775 mV from mid-scale (section 5.3). An
end-point correction removes this gain error.

4.3 Offset trim
---------------

The trim hangs two banks of NMOS gate capacitors on the comparator's
integration nodes, bank p on the node of inp and bank n on the node of
inn. Bit k of the magnitude holds 2^k units of 0.15/0.23 um, and trim[7]
selects the bank: a selected unit's bit line is pulled low, so its
channel adds its gate capacitance to the node and slows that side, and
an idle line rests at vdd. 8'h80 and 8'h00 select no unit. Every line is
driven by its own inverter, sized with its bit, and the lines change only
with the code, so the trim adds the same capacitance in every phase and
mode.

The trim's weights are found at every corner by bisection of the
comparator's trip with each magnitude bit alone, in either sign, and at
both extremes. The trip grows a little less than linearly with the
units, and the steps between neighbouring codes follow from linear
weights and one compression factor fitted to those trips. They are
listed below for each mode and corner, with the largest residual offset
of 10,000 seeded calibrations in the model at that corner, whose
untrimmed offsets are drawn with a sigma of 2.33, 2.20 and 2.79 mV at
typical, slow and fast. Range is the trip's move from 8'h80 to 8'hFF (up)
and to 8'h7F (down).

==========  =======  ========  ========  ========  ============  =============  =========
Mode        Corner   Unit      Up        Down      Largest step  Smallest step  Residual
==========  =======  ========  ========  ========  ============  =============  =========
Fast        typical  0.279 mV  29.90 mV  29.88 mV  0.289 mV      0.189 mV       0.230 LSB
Fast        slow     0.210 mV  22.54 mV  22.53 mV  0.209 mV      0.151 mV       0.202 LSB
Fast        fast     0.341 mV  37.76 mV  37.76 mV  0.367 mV      0.242 mV       0.276 LSB
Low-noise   typical  0.144 mV  16.18 mV  16.18 mV  0.152 mV      0.105 mV       0.139 LSB
Low-noise   slow     0.113 mV  12.50 mV  12.50 mV  0.113 mV      0.086 mV       0.119 LSB
Low-noise   fast     0.185 mV  20.06 mV  20.06 mV  0.184 mV      0.136 mV       0.158 LSB
==========  =======  ========  ========  ========  ============  =============  =========

The smallest range is the low-noise mode's at slow and the largest step
the fast mode's at fast, the two ends of the step's spread over mode and
corner. Both hold their limits (at least 12 mV, at most 0.4 mV) with
little to spare: 12.50 mV at slow in low-noise mode and 0.367 mV at fast
in fast mode.

On transistors, the real sar_ctrl in d_cosim calibrates the extracted
comparator, the latch and the sampling switches around lumped arrays,
with an offset planted in series with inp, right after a full-scale
conversion. The trip left at each stored code is then found by
bisection. The two runs are listed below.

=======  ========  ======================  ======================
Corner   Planted   Fast mode               Low-noise mode
=======  ========  ======================  ======================
typical  -4.5 mV   8'h11, 0.095 LSB left   8'h20, 0.015 LSB left
slow     +8.0 mV   8'hA8, 0.089 LSB left   8'hCC, 0.087 LSB left
=======  ========  ======================  ======================

cal_busy was high from 640.9 ns to 20328.4 ns in both runs, and the top
plates stood 0.44 uV (typical) and 2.7 uV (slow) apart when the first
sign decision was made.

5 Characteristics
=================

The characteristics are listed below, each at the corner where it is
worst, with its limit. Corners are typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). The source column says
"extracted" for transistor runs of the drawn cells' extracted netlists
(every analog leaf is drawn; the wiring between leaves in the analog top is
an estimated load), "model" for the real-number model, which reads the
extracted array, and "logic" for the RTL or the routed logic. A corner of
"none" marks a figure that no corner bears on.

===========================================  ==================  ==========  =======  =========
Characteristic                               Limit               Value       Corner   Source
===========================================  ==================  ==========  =======  =========
Resolution                                                       10 bit
Conversion rate, fast mode                                       2 MS/s
Conversion rate, low-noise mode                                  500 kS/s
Input range, differential                    at least 1.55 V     1.5504 V    fast     extracted
Conversion error after end-point correction  at most 1 LSB       0.426 LSB   slow     extracted
Conversion error through a mode change       at most 1 LSB       0.020 LSB   typical  extracted
Supply current, fast mode, analog macro      at most 300 uA      24.3 uA     typical  extracted
Comparator noise, low-noise mode (estimate)  at most 250 uV      154 uV rms  fast     extracted
Comparator noise, fast mode (estimate)       at most 450 uV      263 uV rms  fast     extracted
Low-noise over fast-mode noise               at most 0.8         0.586       fast     extracted
Low-noise over fast-mode window              at least 5          5.38        fast     extracted
Comparator offset sigma, untrimmed           at most 5 mV        2.04 mV     fast     extracted
Decision time at 1 mV, fast mode             at most 6 ns        4.87 ns     slow     extracted
Trip shift on the arrays after the MSB step  at most 0.05 LSB    0.032 LSB   slow     extracted
Trip shift with every group switched         at most 0.05 LSB    0.015 LSB   slow     extracted
Lowest switched-capacitor plate voltage      at least -0.1 V     -0.024 V    fast     extracted
DAC error 13 ns after the 256-unit step      at most 0.1 LSB     0.049 LSB   slow     extracted
Switch gate-source voltage                   at most 1.65 V      1.335 V     fast     extracted
Switch gate-drain voltage                    at most 1.65 V      1.482 V     fast     extracted
Trim range, each mode and direction          at least 12 mV      12.50 mV    slow     extracted
Largest trim step, either mode               at most 0.4 mV      0.367 mV    fast     extracted
Smallest trim step, either mode              at least 0          0.086 mV    slow     extracted
Residual offset, 10,000 calibrations a mode  at most 0.5 LSB     0.276 LSB   fast     model
Residual offset, transistor calibration      at most 0.5 LSB     0.095 LSB   typical  extracted
Noise, trim at 8'h7F and 8'hFF, low-noise    at most 250 uV      157 uV rms  fast     extracted
Noise, trim at 8'h7F and 8'hFF, fast mode    at most 450 uV      280 uV rms  fast     extracted
Noise ratio, trim at 8'h7F and 8'hFF         at most 0.8         0.616       fast     extracted
Window ratio, trim at 8'h7F and 8'hFF        at least 5          5.25        fast     extracted
Decision time, trim at 8'h7F and 8'hFF       at most 6 ns        5.08 ns     slow     extracted
Plate voltage, trim at 8'h7F and 8'hFF       at least -0.1 V     -0.024 V    fast     extracted
Trip shifts, trim at 8'h7F and 8'hFF         at most 0.05 LSB    0.021 LSB   fast     extracted
DNL, worst of 200 mismatch instances         within 0.5 LSB      0.282 LSB   none     model
INL, worst of 200 mismatch instances                             0.333 LSB   none     model
DNL of the extracted array, no mismatch      at most 0.1 LSB     0.021 LSB   none     model
Model codes against transistor codes         within 1 LSB        1 LSB       all      model
ENOB, low-noise mode, -0.5 dBFS (stretch)    at least 9.3 bit    9.83 bit    fast     model
ENOB, fast mode, -0.5 dBFS                                       9.69 bit    fast     model
SFDR, low-noise mode                                             83.2 dB     typical  model
CDF fit width against the noise given        within 5%           0.7%        all      model
CDF fit V50 against the offset given         within 5% of width  0.2%        all      model
Logic bench failures                         0                   0           none     logic
Unknown outputs after reset                  0                   0           none     logic
Route violations                             0                   0           none     logic
Setup slack, slow and fast, 5% derate        at least 0          0.612 ns    slow     logic
Hold slack, slow and fast, 5% derate         at least 0          0.120 ns    fast     logic
Logic current at 32 MHz, simulated activity  at most 45 uA       37.7 uA     typical  logic
Logic die                                    at most 16,000 um2  14,666 um2  none     logic
Logic registers, with both trim codes        at most 60          55          none     logic
===========================================  ==================  ==========  =======  =========

The comparator noise is an estimate from .noise. ngspice has no periodic
noise analysis, so the input-referred spectrum of the integrating first
stage is weighted by the integration window, from the release of the
precharge to the second stage's trip (1.08 ns in fast mode and 5.82 ns in
low-noise mode at the fast corner), and integrated from 1 kHz up. Of the
totals above, the part below the conversion rate is 27 uV in fast mode and
22 uV in low-noise mode.

The rows with the trim at 8'h7F and 8'hFF run at the corner that was
worst for each with the trim at both extremes in a run that covered all
three (ff, and ss for the decision time), and the trip shifts run with an
input offset planted that the trim cancels, as a calibrated comparator
has (design notes, section 7.7). The trim's figures are given in section
4.3.

The model's DNL is found from the transition levels that its own weights
give, over 200 instances whose units are drawn from the kit's cap_cmim
matching (1% over the square root of the area in um2, 0.5% for the 2 x 2 um
unit) with fixed seeds. The units and each group's wiring to the top plate
are read from the extracted array, and the wiring gets no mismatch. It does not depend on the corner, because the
corner scales every unit alike. The agreement row runs the eight inputs of
the conversion rows through the whole converter on transistors and through
the model at the same corner, noise off, with the model's top-plate gain,
sampling pedestal and trip point taken from block runs at that corner. The
codes agree at all eight inputs at the typical corner and at seven at the
slow and fast corners, where the model's code at -309 mV is 1 LSB higher.
The model leaves out DAC settling, kickback and the voltage dependence of
the top-plate parasitic, which is enough to move a code whose input lands
close to a transition.

The spectra are taken on one mismatch instance, with the comparator's noise
in each mode from its .noise estimate at the same corner, over 4096
conversions of a coherent sine in bin 127. The CDF fit takes the first
decision of 40000 conversions in each mode around the trip point.

The IP has no feedback amplifier and no self-biased block: the
comparator's tails and every bias are clocked switches or supplies, so no
stability or start-up row applies. The first conversion after power-up is
scored with the others in the conversion rows, and so shows the
bootstrapped switch's start-up.

.. image:: model_linearity.png

.. image:: model_spectra.png

.. image:: comparator_noise.png

5.1 Logic verification
----------------------

The logic bench runs sar_ctrl around the noiseless ideal model in Icarus
and compares exact codes at code centres. It converts every code from 0
to 1023 back to back in both modes, after a list of special codes (every
single-bit code and its complement among them). It checks in every cycle
the exact values of sample, park, comp_en, valid, lownoise_reg, data and
every up and dn bit against a cycle model of the sequence, and it checks
that valid recurs exactly every 16 cycles with start held high, that a
start pulse from idle gives valid 15 edges later, that comp_en is high for
exactly 10 evaluations per conversion and changes only while clk is high,
and that up and dn are never both high on a group. It applies start pulses
of 1 to 3 cycles after gaps of 1 to 9 cycles, resets in cycles 2, 6, 9, 13
and 15, and six mode and clock changes in cycle 15 and four while idle, in
both directions. It calibrates 28 times, around model comparators with
ideal trim weights whose offsets span the trim range in both signs and
modes (near zero, near the ends of the range and beyond them), six of
them with noise. A model of the search, fed the comparator's decisions,
gives the expected trim in every cycle, and with noise off the stored
codes must also equal those computed from the offsets and the weights.
It checks at least 32 parked cycles with every group at vcm before each
search, 90 evaluations per mode and at most 1024 cycles of cal_busy, and
it covers cal raised during a conversion, cal with start, cal held high,
a lownoise change and clock changes during a calibration, resets at five
points of it, and conversions right after it with the offset cancelled.
The reset test starts sar_ctrl from unknown inputs and state and counts
every unknown output bit after reset, over four conversions and one
calibration.

5.2 Runs
--------

Every value in sections 4.3, 5 and 6 comes from one run of ``.ci/run``
on a clean clone of revision 2329b04, whose circuits, benches and
configurations this revision holds unchanged. It runs ``signoff run`` on
each configuration in signoff/: the converter (nyala_sar) and each drawn
cell. Its wall time is recorded in the README. The offset sigma is taken
over 30 seeded mismatch samples at each corner. The plots in this
datasheet were drawn by ``make plots`` from the output of the same run.
The block notes and design notes list the development runs behind each
design choice.

5.3 Input range
---------------

The input range is measured on the top plates: each sample near one end
of the range is held, every group is switched towards the middle, and the
two full steps, times 512/511, are divided by the gain from the input to
the held top plates. The range and the gain error against the 1.6 V full
scale at each corner are listed below.

=========  ==========  ==========  =============
Corner     Range       Gain error  Sampling gain
=========  ==========  ==========  =============
typical    1.5540 V    -2.88%      0.99873
slow       1.5569 V    -2.69%      0.99906
fast       1.5504 V    -3.10%      0.99829
=========  ==========  ==========  =============

6 Power
=======

The supply current of each part in fast mode at the typical corner is
listed below. The analog macro's figure is the mean current from vdd over
eight conversions on transistors, references and logic excluded. The
logic's figure comes from OpenSTA's power report of the routed sar_ctrl at
the typical Liberty corner (1.2 V, 25 C), with the switching activity of a
gate-level simulation of the routed netlist over 20 back-to-back fast
conversions at 32 MHz, read as a VCD. Both come from the clean-clone CI
run of the commit that this datasheet describes.

======================  =======  ===================================================
Part                    Current  Source
======================  =======  ===================================================
Analog macro, vdd       24.3 uA  extracted, convert_fast
Logic, vdd              37.7 uA  logic, routed netlist with simulated activity
Total                   62.0 uA
======================  =======  ===================================================

The register tables decide the logic's figure. The kit's tables for its
register (sg13g2_dfrbpq_1) hold state-dependent internal-power groups and
one unconditioned default group, which OpenSTA adds on top. An ngspice run
of that register on the kit's own transistor netlist at 1.2 V and 27 C,
clocked at 32 MHz with D held, gives the clock energy per cycle compared
below, and the flow counts the copy of the tables without the default
group only when the run supports it (within 25%). The row's figure is the
copy's, and the stock tables give 49.4 uA.

==========================  ========  ==============  ==============
Register clock energy       ngspice   stock tables    copy
==========================  ========  ==============  ==============
D held low                  19.2 fJ   52.5 fJ         21.1 fJ
D held high                 19.4 fJ   63.1 fJ         31.8 fJ
==========================  ========  ==============  ==============

In low-noise mode at 8 MHz the logic draws 9.4 uA (12.3 uA by the stock
tables), from a simulation of 10 low-noise conversions.

The energy per conversion in fast mode is 38.5 pJ: 29.1 uW from the
analog macro, 45.2 uW from the logic and 2.65 uW drawn from vrefp (the
charge that vrefn takes back is not credited), at 2 MS/s. With the
model's fast-mode ENOB of 9.72 bit at typical (model_spectrum, -0.5 dBFS
sine), the Walden figure of merit P / (2^ENOB fs) is 46 fJ per conversion
step. The trim draws no static current: its gates hold their levels
between calibrations.

The references must deliver the mean currents below in fast mode (2 MS/s),
averaged over the eight conversions of the conversion row at the typical
corner. Each conversion draws the charge shown, which a reference buffer
must supply within the DAC steps of cycles 4 to 13 and the return to vcm in
cycles 0 to 3. The charge depends on the code, so these means hold for
inputs spread over the range.

=========  ============  =====================
Reference  Mean current  Charge per conversion
=========  ============  =====================
vrefp      2.64 uA       1.32 pC
vrefn      -2.52 uA      -1.26 pC
vcm        -0.07 uA      -0.035 pC
=========  ============  =====================

A positive current flows out of the reference into the macro.

7 Blocks
========

7.1 Sampling switch
-------------------

sar_bootstrap is the classic capacitor-boost switch, an NMOS of 3/0.13 um
boosted by a 0.6 pF cap_cmim, which loses 3.6% of the boost to the 22 fF
of gate load. Its on resistance at ss, 1.08 V, -20 C is 272
to 351 ohm over the input range. Its gate-source and gate-drain voltages
stay within the kit's 1.65 V rating in back-to-back conversions, after
reset and after an idle, at ff, 1.32 V, 85 C.

7.2 Capacitor DAC and drivers
-----------------------------

Each side has 511 unit cap_cmim of 2.0 x 2.0 um (6.32 fF) in binary groups
of 256 to 1, and one dummy unit at vcm, 3.2 pF in all. Every group has one
pre-driver (sar_bp_logic), which makes the vrefp, vrefn and vcm enables
from up and dn, and as many unit output stages (sar_bp_switch) as its
scale: 12 for groups 8 and 7, 6 for group 6, 2 for group 5 and 1 for the
others. A unit stage connects the bottom plate to vrefp through a PMOS, to
vrefn through an NMOS, and to vcm through a transmission gate of L = 0.5 um
(NMOS) and 0.3 um (PMOS), which has the lowest on resistance at the slow,
cold corner. The resting groups' vcm gates set the settling of the
256-unit step, so groups 7 and 6 carry more stages than their own steps
need.

7.3 Comparator
--------------

sar_comparator is a double-tail comparator with an 8/1.0 um NMOS input
pair, cascoded by 4/0.13 um NMOS with their gates on vdd. In low-noise mode
a switched 3.6 um cap_cmim is added to each integration node and the
fast-mode tail (0.7/0.5 um) is turned off. The offset trim (section 4.3)
hangs two banks of NMOS gate capacitors on the integration nodes, and
their bit lines are static during a conversion, so the drawn trim and its
wiring (about 42 fF per node, 23 fF of it to the bank lines) are part of
the integration capacitance in both modes. The precharge devices hold the integration
nodes at vdd until release, made from evalb by a slow stage and two fast
inverters, rises about 1.9 ns after the tail turns on at ss, 1.08 V,
-20 C. The tail's kick on the top plates dies out in that time, and the
cascodes keep the falling integration nodes off the input pair, so the
comparator's trip does not follow the DAC's state. In fast mode two series
PMOS short the switched capacitor during reset, so its bottom plate never
falls below vss. sar_comp_latch gates the comparator clock with comp_en
and holds each decision in a NOR latch.

7.4 Conversion logic
--------------------

sar_ctrl holds the cycle counter, one up and one down register for each
group (dn_p equals up_n and up_p equals dn_n, so each register drives two
ports), the last decision, the output register, the mode, cal_busy and the
two trim codes, 55 registers in all. The SAR result is read from the
down registers. Five of the kit's latch-based clock gates (sg13g2_lgcp_1)
gate the three banks of DAC registers, the output register and the mode
and code bank, so each bank is clocked only in the cycles where it can
change, and every output is still a register output. It is placed and
routed by the PDK's stock OpenROAD flow (flow/) with slow and fast Liberty
corners and a 5% derate, on a die of 14,666 um2 with a narrow power ring
of its own. comp_en
is constrained as a half-cycle path to the falling edge, and the up and dn
bits must arrive 13 ns before the falling edge so the DAC settles. The
loads on its outputs are the gate areas that each drives in the analog
macro's netlist. The logic flow notes give the settings and constraints.

7.5 Real-number model
---------------------

nyala_sar_model (model/) is a real-number SystemVerilog model of the analog
macro that runs around the real sar_ctrl in Icarus. It holds each unit
capacitor of the array's netlist, the top-plate parasitic that sets the DAC
gain, the sampling pedestal and its change with the input, and the
comparator's trip point and input-referred noise in each mode. Its top
plates follow charge conservation from the instant the switch opens, and
its comparator decides only while clk is low and comp_en is high, as the
clock gate does, and holds the decision otherwise.

8 Layout
========

Every analog leaf cell is drawn by one Magic script in layout/ with the
kit's device generators, is clean in the kit's DRC deck, matches its
schematic in LVS, and is simulated from its extracted netlist
(capacitance only) in every bench. Their LU.b and wide-metal spacing are
measured by the project's own script, with no violation. The cells are
listed below.

==============  ===========  ====================================================
Cell            Area         Layout
==============  ===========  ====================================================
sar_bootstrap   759 um2      switch and park switch on one substrate-tie rail,
                             the boost capacitor above, the boosted gate net on
                             one short track away from vin and top
sar_comp_latch  200 um2      one row of PMOS over NMOS columns, eval and evalb on
                             adjacent tracks of equal length
sar_comparator  1,422 um2    input pair as one diffusion of ten fingers with end
                             dummies and a guard ring, cascodes, capacitors and
                             second stage mirrored about the cell's axis; the
                             trim's unit banks, their line inverters and select
                             gates below, bank p and bank n mirror images
sar_cdac        17,197 um2   511 units and the vcm dummy in a common-centroid
                             floorplan with a ring of dummy units, the top plate
                             on TopMetal1, shielded bottom-plate lines, one
                             pre-driver and the unit output stages of each group
                             at the array's edge
==============  ===========  ====================================================

The extracted array's top plate has 68 fF of wiring to everything but the
groups (2.0% of the array), and each group's bottom-plate wiring adds
0.38 fF per unit to its weight. The DNL of those capacitances with no
mismatch is 0.021 LSB.

.. image:: sar_comparator_layout.png

.. image:: sar_cdac_layout.png

The routed logic block has no route violation in the router's own check,
which leaves out the LEF58 enclosure rules of Cont and Via1. The flow's
KLayout DRC is not part of the sign-off. Run once by hand on an earlier
result of the same configuration, it reported 15 density errors over the
block, because no metal fill is added.

9 Not verified yet
==================

The following items are open.

- The sign-off tool takes no bench that reads a layout rather than a
  netlist, so the own LU.b and wide-metal spacing rows stand open there,
  and ``make rules`` in CI runs them instead.
- The analog top is not drawn: the wiring between the leaves is an
  estimated load, and the macro is not assembled.
- The model leaves out DAC settling, kickback and the voltage dependence of
  the top-plate parasitic, and its linearity takes capacitor mismatch
  alone.
- The input range meets its 1.55 V with 0.4 mV to spare at the fast
  corner.
- The trim meets its range and step rows with little to spare (12.50 mV
  against 12 mV in low-noise mode at slow, 0.367 mV against 0.4 mV in
  fast mode at fast). Seven magnitude bits leave no room for both.
- The trip shift after the MSB step at slow read 0.032, 0.042, 0.050 and
  0.040 LSB in four clean-clone runs of the same circuit, against 0.05 LSB
  and up from 0.025 LSB before the trim (design notes, section 7.8).
- The comparator is extracted with its parallel fingers merged by the
  project's own step (design notes, section 7.1); signoff matches that
  netlist against the schematic.
- The input range misses its 1.55 V at two corner crossings with the
  passives at bcs (1.5496 V at ff, 1.08 V, 85 C and 1.5498 V at ss,
  1.08 V, -20 C), where the full conversion was not run.
- The logic block has no metal fill, and its KLayout DRC is not run in CI.

10 Documents
============

The design review, the design notes with the failures met and their
fixes, the block notes, the logic flow notes and the corner crossings are
kept beside this datasheet.
