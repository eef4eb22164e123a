.. notes_sampling.rst ---------------------------------------------------
.. Sampling switch, bottom-plate driver and capacitor array
.. ----------------------------------------------------------------------

====================================================
Sampling switch, bottom-plate driver and array notes
====================================================

1 Design
========

1.1 Sampling switch (sar_bootstrap)
-----------------------------------

The switch is the classic capacitor-boost NMOS switch. In hold, CB is
charged to vdd by MCHG with its bottom held at vss by MBOT, and the switch
gate is held at vss by MOFF through the cascode MPROT. In track, MKICK pulls
the gate of MTOP low, MTOP connects the top of CB to the switch gate, and
MIN lifts the bottom of CB to vin, so the gate sits one boost voltage above
the input. MGP then holds the MTOP gate at the CB bottom, which keeps MTOP
at vdd. The wells of MTOP and MCHG sit on the top of CB, the highest node of
the circuit, so no junction opens while it rises above vdd. The park switch
MPARK ties the top plate to vcm while park is high.

The devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Device
     - W / L (um)
     - Role
   * - MSW
     - 3 / 0.13
     - switch, vin to top
   * - CB
     - cap_cmim 20 x 20
     - boost capacitor, 0.6 pF
   * - MCHG
     - 2 / 0.13 (PMOS)
     - charges CB to vdd in hold, well on the CB top
   * - MBOT
     - 2 / 0.13
     - CB bottom to vss in hold
   * - MIN
     - 1 / 0.13
     - CB bottom to vin in track
   * - MTOP
     - 2 / 0.13 (PMOS)
     - CB top to the switch gate, well on the CB top
   * - MKICK, MGP
     - 0.5 / 0.13
     - MTOP gate to the CB bottom in track
   * - MPGU
     - 1 / 0.13 (PMOS)
     - MTOP gate to vdd in hold
   * - MPROT, MOFF
     - 1 / 0.13
     - gate discharge, MPROT a cascode at vdd
   * - MINVP, MINVN
     - 1, 0.5 / 0.13
     - sample inverter
   * - MPARK
     - 2 / 0.5
     - top plate to vcm while park is high

1.2 Bottom-plate drivers (sar_bp_logic, sar_bp_switch)
------------------------------------------------------

Each group has one pre-driver, sar_bp_logic, from vdd, which makes the
gate signals of the output stage from up and dn (the vcm enable is
not (up or dn)), and as many unit output stages, sar_bp_switch, as its
scale. A unit stage is an output pair with the PMOS source at vrefp and
the NMOS source at vrefn, and a transmission gate to vcm. The pre-driver's
widths are multiplied by its scale, so it drives that many stages as fast
as one stage is driven at scale 1. In a unit stage the output PMOS is
2.5 um, the output NMOS 0.5 um, and the vcm gate 1 um NMOS at L = 0.5 um in
parallel with 1 um PMOS at L = 0.3 um. The output PMOS is 2.5 times the
width that its on resistance needs. It was sized so that the comparator's
kickback saw the same impedance on a top plate held at vrefp as on one held
at vrefn (design notes, section 3.2); the comparator's delayed release has
since taken that role (section 3.5 of the same notes).

The vcm gate lengths come from a sweep at ss, 1.08 V, -20 C with the source
at vcm and the gate at vdd or vss. The on resistance of a 10 um wide device
is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - L (um)
     - 0.13
     - 0.3
     - 0.5
     - 1.0
   * - NMOS (kohm)
     - 33.5
     - 2.24
     - 1.74
     - 2.11
   * - PMOS (kohm)
     - 6.19
     - 4.96
     - 6.41
     - 10.7

The threshold falls with length, but past about 0.5 um (NMOS) and 0.3 um
(PMOS) the longer channel costs more than the lower threshold gains. At
L = 10 um the figures are 11.6 kohm and 93.8 kohm.

1.3 Capacitor array (sar_cdac)
------------------------------

spice/make_cdac.py types out one side. Group k has 2^k unit cap_cmim of
2.0 um x 2.0 um (6.32 fF each), each its own instance, one pre-driver and
as many unit output stages as its scale. A dummy unit has its bottom at
vcm, and the ring of dummy units around the drawn array has both plates on
vss. The scales per group are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10 10

   * - Group
     - 8
     - 7
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
     - 0
   * - scale
     - 12
     - 12
     - 6
     - 2
     - 1
     - 1
     - 1
     - 1
     - 1

The array is drawn (layout/sar_cdac.tcl), so its wiring comes from the
extraction: 68 fF from the top plate to everything but the groups, and
about 0.38 fF per unit from each group's bottom-plate line to the top
plate. The estimated wire loads that the schematic carried before the
drawing (0.08 fF/um on each bottom plate, 40 fF on the top plate) are
gone.

2 Results
=========

The figures below are from the schematic, with signoff sim on the benches
dac_step and bootstrap_stress.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Row
   * - dac_step.settle_lsb
     - 0.1 LSB
     - 0.0003
     - 0.0167
     - 0.0005
     - slow
   * - dac_step.step_lsb
     -
     - 251.8
     - 251.8
     - 251.8
     -
   * - bootstrap_stress.vgs_max_v
     - 1.65 V
     - 1.252
     - not run
     - 1.369
     - fast
   * - bootstrap_stress.vgd_max_v
     - 1.65 V
     - 1.372
     - not run
     - 1.506
     - fast

The largest gate-drain voltage comes from the back-to-back sequence, in
which the plates return to vcm on the edge that starts track. After reset
and after a 2 us idle it is 1.417 V at the fast corner. Inside the boost
circuit no device sees more than 1.352 V at the fast corner (MIN gate to
CB bottom).

The switch was also run on its own at the slow corner with its source at
vin and its top 10 mV below, after 200 ns of hold. The on resistance and the
boost droop (vdd minus gate-source voltage) are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - vin (V)
     - 0.2
     - 0.6
     - 1.0
   * - on resistance (ohm)
     - 272
     - 311
     - 351
   * - droop (mV)
     - 4.4
     - 5.1
     - 5.9

At the fast corner the droop at the end of the 1.0 V track is 9.4 mV, from
the stress bench.

3 Design failures and fixes
===========================

3.1 Subcircuit parameter lost by xschem
---------------------------------------

With top_is_subckt set, xschem writes no parameters on the .subckt line of
the cell being netlisted, so ngspice rejected every driver instance with
scale (0 formal but 1 actual params). The symbol's format string now holds
the token @scale=1 before @symname, which xschem copies onto the .subckt
line, and extra="scale" keeps it from being written twice when the cell is
netlisted as a child of another schematic.

3.2 Boost droop
---------------

With CB at 36 um x 36 um (1.95 pF) the droop at the fast corner was 15 mV,
because the switch gate and the CB top carry about 22 fF. CB at 46 um x
46 um (3.2 pF) brought it to 9.4 mV, but took as much capacitor area as
one side of the array. CB is now 20 um x 20 um (0.6 pF), sized to its
load: the boost at ff, 1.32 V, 85 C is 1.272 V, 3.6% below vdd, and the
switch's largest gate-source and gate-drain voltages fall to 1.338 V and
1.473 V (bootstrap_stress, signoff sim at the fast corner). The droop
figures in section 2 are those of the 3.2 pF capacitor.

3.3 DAC step loop
-----------------

With scales 6 and 3 on groups 7 and 6, settle_lsb was 0.050 at the slow
corner and the resting bottoms decayed with a time constant of 1.6 ns. The
top-plate step kicks every resting bottom about 0.22 V above vcm (group 7
reached 0.82 V), and the vcm gates conduct less at that swing than the
small-signal sweep in 1.2 suggests. Scales 8 and 4 give 0.0167 LSB.

4 Park switch
=============

A copy of bootstrap_stress was run once at the fast corner with park held
low, the input at 1.0 V, and the top plate set to -0.2 V by .ic before
track (it was at -0.196 V at the track edge). The largest gate-drain
voltage was 1.616 V, against 1.417 V with the park switch after reset or
idle. The park switch therefore keeps about 0.2 V of oxide margin that would
otherwise be lost.

5 Not run
=========

bootstrap_stress was not run at the slow corner, and neither bench was run
at the crossings (ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -20 C). No
mismatch run was made. The wire loads are estimates, not extracted.
