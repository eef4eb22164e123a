.. crossings.rst --------------------------------------------------------
.. Corner crossings of the block benches
.. ----------------------------------------------------------------------

==========================
Nyala-SAR corner crossings
==========================

1 Runs
======

Sign-off holds every row at three corners: typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). The crossings that the
specification's ranges also allow were run once, outside CI, with each
block's shortest bench, by::

    make crossings

which runs ``signoff run benches/crossings.toml`` and writes its output to
build/crossings.txt. The configuration repeats the limits of the sign-off
rows for these benches. Every analog leaf cell is drawn, and every run
simulates its extracted netlist. The full conversions and the 30-sample
offset run were not run at the crossings.

The corners are listed below. The last two hold the transistors at one
extreme and the passives (resistors, cap_cmim, HBTs) at the other.

==============  =======  ======  =======  ========
Corner          Process  vdd     Temp.    Passives
==============  =======  ======  =======  ========
ss_hot          ss       1.08 V  85 C     wcs
ff_low_hot      ff       1.08 V  85 C     bcs
ff_cold         ff       1.32 V  -20 C    bcs
ss_bcs          ss       1.08 V  -20 C    bcs
ff_wcs          ff       1.32 V  85 C     wcs
==============  =======  ======  =======  ========

2 Results
=========

The run on the revision that adds this table (comparator release delay of
1.9 ns at ss, 1.08 V, -20 C) ended SIGNOFF FAIL, with one row missed at
two corners. Every figure is listed below, misses in bold.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 12 12 12

   * - Row (limit)
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
     - Unit
   * - switch_vgs (at most 1.65)
     - 1.118
     - 1.095
     - 1.332
     - 1.114
     - 1.342
     - V
   * - switch_vgd (at most 1.65)
     - 1.264
     - 1.258
     - 1.465
     - 1.238
     - 1.491
     - V
   * - dac_step_settling (at most 0.1)
     - 0.0079
     - 0.0015
     - 0.0015
     - 0.0235
     - 0.0007
     - LSB
   * - decision_time (at most 6)
     - 5.40
     - 3.58
     - 2.31
     - 4.42
     - 2.99
     - ns
   * - noise_low_noise (at most 250)
     - 183.8
     - 195.4
     - 140.8
     - 154.5
     - 168.3
     - uV rms
   * - noise_fast (at most 450)
     - 341.4
     - 358.9
     - 245.5
     - 290.5
     - 297.6
     - uV rms
   * - noise_ratio (at most 0.8)
     - 0.538
     - 0.544
     - 0.574
     - 0.532
     - 0.566
     - 
   * - window_ratio (at least 5)
     - 6.50
     - 6.19
     - 5.60
     - 5.88
     - 6.11
     - 
   * - switched_plate_min (at least -0.1)
     - -0.023
     - -0.025
     - -0.031
     - -0.022
     - -0.031
     - V
   * - residue_shift (at most 0.05)
     - 0.008
     - 0.015
     - 0.009
     - 0.022
     - 0.011
     - LSB
   * - extreme_shift (at most 0.05)
     - 0.021
     - 0.020
     - 0.012
     - 0.024
     - 0.016
     - LSB
   * - input_range (at least 1.55)
     - 1.5568
     - **1.5496**
     - 1.5506
     - **1.5498**
     - 1.5575
     - V
   * - mode_change_decisions (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - count

An earlier run of the same configuration, with a release delay of 2.2 ns
at the slow corner, gave 6.05 ns of decision time at ss_hot, over the
6 ns of the slow corner's row, and the delay was shortened to 1.9 ns
(design notes, section 3.8). The trip shift after the MSB step, which
missed at ff_low_hot (0.097 LSB) and ff_cold (0.064 LSB) before the
comparator's release delay and cascodes, now holds at every crossing in
both states.

3 The missed row
================

input_range, the converter's input range, is 1.5496 V at ff, 1.08 V, 85 C
and 1.5498 V at ss, 1.08 V, -20 C, both with the passives at bcs, against
its 1.55 V. The range is 1.6 V times the array's share of the top-plate
capacitance. At bcs the cap_cmim units are 10% below typical while the
top plate's parasitic (the array's wiring of 68 fF, the comparator's input
pair, the switches' junctions and the estimated wire of the analog top) is
not, so the share is smallest there. No attempt to mend it has been run:
the drawn array's top-plate wiring is the largest part, and thinning it
moves the array's own DNL and shielding. The row stands as a listed miss
at the crossings in signoff/pending. The sign-off corners hold it (1.5505 V
at fast, the least).
