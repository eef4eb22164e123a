.. notes_noise.rst ------------------------------------------------------
.. Comparator noise estimate: method, runs and failures
.. ----------------------------------------------------------------------

==============================
Comparator noise estimate
==============================

1 Method
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator noise is an estimate from .noise over the
integration window. The bench benches/comparator_noise.sp holds every
step, and nyala_sar/noise.py integrates the spectra as its post script.

1. A DC sweep on a held copy of the comparator finds the trip point of the
   second stage (section 2).
2. A transient at the same corner, with the comparator clocked by its own
   sar_comp_latch through a 50 ohm clock source with 0.25 ns edges and a
   1 mV input at 0.6 V common mode, gives the integration window of each
   mode and the integration-node voltages halfway through it.
3. .noise runs on a second copy whose clock gate is held at evaluation
   (clk low, comp_en high). Each integration node is held at the
   mid-window voltage by a source behind 1 MH, which is open at every
   noise frequency, so the first stage integrates freely. The output is
   v(di_p, di_n), and the input-referred spectrum is taken from 1 kHz to
   100 GHz at 40 points a decade, with the Sparse 1.3 solver.
4. The one-sided input-referred PSD S(f) is weighted by a boxcar of length
   T_int and integrated:

   .. math::

      \sigma^2 = \int S(f)\,\mathrm{sinc}^2(\pi f T_{int})\,df

   The part from 1 kHz to the conversion rate is printed as drift, the
   part from the conversion rate to 100 GHz as band, and the noise figure
   is their root-sum-square, the total from 1 kHz up, because an image
   sensor sees the slow part as row noise. The ratio of the low-noise to
   the fast-mode total is printed as noise_ratio.

The source resistors of the held copy are noiseless (noisy=0). They stand
for the array's top plates, whose kT/C is budgeted apart.

2 Window definition
===================

The window runs from the evaluation edge (eval crossing vdd/2 at the
comparator pin) to the mean of di_p and di_n falling through the trip
point. The second stage is a cross-coupled latch whose outputs are held
low by two NMOS devices gated by di_p and di_n. The trip point is the
common di level at which the second stage, given di_p 1 mV below di_n in a
falling DC sweep, has its outputs 10 mV apart. That differential gain of
10 is reached a few millivolts above the level at which the latch's loop
gain reaches one and it regenerates. Fast mode is read on its second
evaluation and low-noise mode on its first, each after a settled reset.

The printed figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Unit
     - Content
   * - fast_uv, low_noise_uv
     - uV rms
     - total from 1 kHz to 100 GHz, the figures of the noise rows
   * - fast_band_uv, low_noise_band_uv
     - uV rms
     - noise from the conversion rate (2 MHz, 500 kHz) to 100 GHz
   * - noise_ratio
     -
     - low_noise_uv over fast_uv
   * - fast_drift_uv, low_noise_drift_uv
     - uV rms
     - noise from 1 kHz to the conversion rate
   * - fast_window_ns, low_noise_window_ns
     - ns
     - T_int
   * - fast_di_v, low_noise_di_v
     - V
     - mean integration-node voltage held in .noise

3 Results
=========

The runs below are of the schematic of the first circuit, before the
comparator was drawn and before the figures became totals from 1 kHz
(sar_comparator with the input pair at 8 um / 1 um, tails 0.5 um / 2 um
and 0.5 um / 0.5 um). The figures of the extracted comparator are in the
comparator design notes, section 4. The runs were made with
`signoff sim signoff/nyala_sar.toml comparator_noise --corner
typical,slow,fast --out build/work_C/signoff`. The table gives each
corner's figures.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Trip (V)
     - Fast T_int (ns)
     - Fast di (V)
     - Fast (uV)
     - Fast drift (uV)
     - Low-noise T_int (ns)
     - Low-noise di (V)
     - Low-noise (uV)
   * - typical
     - 0.683
     - 0.872
     - 1.082
     - 199.3
     - 24.2
     - 3.94
     - 0.983
     - 138.1
   * - slow
     - 0.652
     - 0.945
     - 0.990
     - 175.5
     - 22.2
     - 4.13
     - 0.902
     - 121.5
   * - fast
     - 0.757
     - 0.854
     - 1.200
     - 231.2
     - 26.6
     - 3.80
     - 1.089
     - 163.0

Low-noise drift is 19.3, 17.7 and 21.2 uV at typical, slow and fast. The
fast corner is the worst in both modes, at 231 uV against 450 uV and
163 uV against 250 uV.

4 Checks
========

The integral is tested in tests/test_noise.py. A white PSD of 4kTR over a
window T gives 4kTR/(2T) to 0.2%, less the tail above 100 GHz where the
spectrum stops. A 1/f PSD gives K ln(f_rate / 1 kHz) as drift, and a
missing, empty or garbled spectrum or window line raises.

The input referral was checked in one run of a copy of the bench at the
typical corner. With the 500 ohm source resistor of the fast copy made
noisy, the input-referred PSD rose by 4kTR to within 1e-6 at every
frequency from 1 kHz to 10 GHz. This check is not part of the bench.

5 Failures met
==============

5.1 No data from .noise
-----------------------

With a save list left from the transient, .noise stopped with "no data
saved for Noise analysis". A `delete all` before the first .noise clears
the list.

5.2 Transient stalls on the hold inductors
-------------------------------------------

With the 1 MH hold inductors in the circuit, the transient failed at its
first step (timestep too small at 50 fs). The inductors are set to 1 nH
for the transient and back to 1 MH for .noise.

5.3 Trip sweep on the unstable branch
-------------------------------------

The first trip point was the level at which the outputs were vdd/2
apart. After the input pair was lengthened to 1 um, the sweep at the
typical corner stayed on the balanced branch past the fold, the outputs
never separated by more than 27 mV, and the measure failed. At other runs
the sweep latched the other way despite the 1 mV skew. The threshold is
now a 10 mV spread on either side, which the sweep reaches before the
fold on both branches.

5.4 Window longer than the transient
------------------------------------

After the tails were weakened the low-noise window (about 3.8 ns) ended
after the first 66 ns transient, and the measure failed. The transient
now runs to 125 ns, the end of the first low-noise evaluation.

5.5 Measure results lost between plots
--------------------------------------

Vectors made by let or meas belong to the plot of their analysis, so the
DC trip point was not visible in the transient. Each result is copied to
a control variable (set name = "$&name") as soon as it is measured.

6 Open items
============

- The hold paths reach the integration nodes by their hierarchical names
  (xhcmp_f.di_p). An extracted netlist must keep di_p and di_n as labelled
  nets of the comparator's top cell.
- The transient drives the inputs through 500 ohm, not the array's
  3.2 pF top plates, so kickback on the inputs is not that of the
  converter.
- The boxcar weight assumes a constant integrating current over T_int. The
  held voltage at mid-window is the only account taken of the current's
  change through the window.
