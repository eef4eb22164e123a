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
rows for these benches. In every run sar_comparator is the extracted
layout and the other cells are schematics. The full conversions and the
30-sample offset run were not run at the crossings.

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

The run on revision "Comparator drawn in Magic and extracted in every
bench" ended SIGNOFF FAIL, with one row missed at two corners. Every
figure is listed below.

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
     - 1.127
     - 1.102
     - 1.339
     - 1.126
     - 1.346
     - V
   * - switch_vgd (at most 1.65)
     - 1.254
     - 1.249
     - 1.456
     - 1.232
     - 1.481
     - V
   * - dac_step_settling (at most 0.1)
     - 0.0003
     - 0.0016
     - 0.0015
     - 0.0031
     - 0.0006
     - LSB
   * - decision_time (at most 6)
     - 2.90
     - 2.03
     - 1.44
     - 2.39
     - 1.86
     - ns
   * - noise_low_noise (at most 250)
     - 155.3
     - 161.5
     - 114.3
     - 123.0
     - 145.9
     - uV rms
   * - noise_fast (at most 450)
     - 209.3
     - 212.2
     - 156.7
     - 160.9
     - 203.1
     - uV rms
   * - noise_ratio (at most 0.8)
     - 0.742
     - 0.761
     - 0.730
     - 0.764
     - 0.718
     -
   * - switched_plate_min (at least -0.1)
     - -0.009
     - -0.006
     - -0.008
     - -0.012
     - -0.005
     - V
   * - residue_shift (at most 0.05)
     - 0.039
     - **0.097**
     - **0.064**
     - 0.029
     - 0.018
     - LSB
   * - mode_change_decisions (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - count

3 The missed row
================

residue_shift, the comparator's trip shift on the arrays after the MSB
step, is missed at ff, 1.08 V, 85 C (0.097 LSB) and at ff, 1.32 V, -20 C
(0.064 LSB). The vrefp PMOS of each driver is sized so that a top plate
held at vrefp sees the comparator's common-mode kickback as a plate held
at vrefn does. The NMOS gate drive (vdd - vrefn) follows the supply and
the PMOS drive (vrefp) does not, so at 1.08 V the PMOS side is the stiffer
one and at 1.32 V and -20 C the NMOS side is. The trip shifts have
opposite signs at the two corners, so no single PMOS width meets the row
at both. The design's figures are from the crossing run; two further
attempts were run on the schematic at reltol 1e-5 with the bench's early
form (design notes, section 3.2).

==========================================================  ===========  ========
Attempt                                                     ff_low_hot   ff_cold
==========================================================  ===========  ========
vrefp PMOS 2.5 um per scale unit, the design, extracted     0.097        0.064
vrefn NMOS gate driven from vrefp, vrefp PMOS 1.25 um       0.142
Input pair W 4 um (half), vrefp PMOS 2.5 um                 0.075        0.046
==========================================================  ===========  ========

The row stands as a listed miss at the crossings in signoff/pending. A
conversion at these corners has not been run, so its code error there is
not known.
