.. notes_calibration.rst ------------------------------------------------
.. Comparator offset calibration and register plan of sar_ctrl
.. ----------------------------------------------------------------------

=========================
Offset calibration notes
=========================

1 Design
========

The comparator takes an 8-bit sign-magnitude trim code, trim[7:0]. With
trim[7] high the magnitude trim[6:0] raises the comparator's trip point
(the differential input at which decision goes high), and with trim[7] low
it lowers it. Code 8'h80 adds nothing. The step differs between the two
modes, so sar_ctrl holds one code per mode and finds both in one
calibration, fast mode first and low-noise mode second. Each mode's search
runs with the top plates parked at vcm and every group at vcm, so the
comparator sees no input and its decisions give the sign of its own trip.

The ports added to sar_ctrl are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - cal
     - in
     - calibration request, a level, taken where a conversion could begin
   * - cal_busy
     - out
     - high from the edge that takes cal until both codes are stored
   * - trim[7:0]
     - out
     - trim code of the mode in lownoise_reg, to the comparator, reset to
       8'h80

2 Calibration sequence
======================

cal is sampled at every edge where a conversion could begin (while idle,
and at the edge that ends cycle 15), ahead of start. At that edge
cal_busy rises, lownoise_reg goes low and trim returns to 8'h80. While
cal_busy is high, start is ignored, valid and sample stay low, park stays
high and up and dn stay low on every group.

Each mode takes 14 steps of 9 cycles, 126 cycles in all, as listed below.
comp_en is high from step 4 to the end of the mode, and each clock cycle
makes one decision. A step ends with the majority of its 9 decisions, and
the code for the next step is on trim from the edge that ends it.

.. list-table::
   :header-rows: 1
   :widths: 12 16 20 52

   * - Step
     - Cycles
     - trim
     - Action
   * - 0 to 3
     - 0 to 35
     - 8'h80
     - top plates parked, comparator in reset
   * - 4
     - 36 to 44
     - 8'h80
     - the majority gives the sign
   * - 5 to 11
     - 45 to 107
     - bits 6 to 0 on trial
     - the bit is kept when the majority equals the sign
   * - 12
     - 108 to 116
     - found magnitude m
     - nine decisions at m
   * - 13
     - 117 to 125
     - m + 1
     - nine decisions at m + 1, then m + 1 is stored when more than 9 of
       the 18 decisions of steps 12 and 13 are high and the sign is 1, or
       9 or fewer are high and the sign is 0, and m otherwise
   * - 14
     - 117 to 125
     - m
     - replaces step 13 when m is 127, and m is stored

A sign-only search truncates to a full step, so the last two steps choose
between m and m + 1 from the 18 decisions. With noise the count weighs the
two codes' distance from the trip. Noiseless and with monotonic weights,
the stored code leaves the trip within one step below zero unless the
offset lies beyond the range.

The edge that ends the fast mode's step 13 stores the fast code, sets
lownoise_reg and returns trim to 8'h80 for the low-noise search. The edge
that ends the low-noise step 13 stores that code and drops cal_busy, with
lownoise_reg still high and trim carrying the low-noise code. The next
edge can take start or cal again. The calibration's time is given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - Cycles
     - Clock
     - Time
   * - fast mode
     - 126
     - 32 MHz
     - 3.94 us
   * - low-noise mode
     - 126
     - 8 MHz
     - 15.75 us
   * - cal_busy high
     - 252
     - 
     - 19.69 us

The 252 cycles are 15.75 conversion slots of 16 cycles, against the
limit of 64 slots (1024 cycles). A calibration right after a full-scale
conversion starts with the top plates far from vcm, and only the park
switch pulls them back. Steps 0 to 3 give it 36 cycles, 1.1 us at 32 MHz
against the 0.8 us it needs at the slow corner.

2.1 Clock and mode
------------------

The system's clock must follow lownoise_reg through a calibration, as it
does for conversions: 32 MHz until lownoise_reg rises, and 8 MHz by the
first low-noise decision, 36 cycles later. The logic counts cycles, so a
clock changed at another time leaves the decisions at the clock that runs
and the codes found at it. The lownoise input is not read during a
calibration. The next conversion registers it as usual, and lownoise_reg
and trim then follow that conversion's mode.

2.2 Reset and repeated requests
-------------------------------

rst_n low during a calibration abandons it. Every register returns to its
reset value, both codes to 8'h80, cal_busy and lownoise_reg low. cal is
a level, so cal still high at the edge that drops cal_busy, or when reset
ends, starts another calibration at the next edge. It should be dropped
once cal_busy is seen high.

3 Registers
===========

One register holds each distinct DAC bit: dn_p and up_n come from the down
bank, up_p and dn_n from the up bank. The conversion result is the down
bank plus the last decision, which is loaded into data in cycle 14. park
is high exactly when no conversion runs, so it serves as the idle flag.
During a calibration the cycle counter counts the cycles of a step, and
the data register holds the step number (data[8:5]) and the count of high
decisions (data[4:0]). Both return to zero at the end of each mode, so
data reads zero from the end of a calibration until the next valid.

The trim output is a register holding the active mode's code, and a second
bank holds the other mode's. The two are exchanged at the edge that changes
lownoise_reg, so trim carries the code of the mode in lownoise_reg with no
multiplexer after the registers.

The register banks and their clocks are listed below. Each gated bank has
one sg13g2_lgcp_1, placed by hand under SYNTHESIS, and every output stays
a register output. Yosys counts 55 registers (sg13g2_dfrbpq_1) and 5 clock
gates after synthesis on the platform, against 66 registers before.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Bank
     - Bits
     - Clocked
   * - cycle, sample, park, comp_en, valid
     - 8
     - every edge
   * - up and down of groups 8 to 6
     - 6
     - cycles 4 to 6 and 15 of a conversion, reset
   * - up and down of groups 5 to 3
     - 6
     - cycles 7 to 9 and 15, reset
   * - up and down of groups 2 to 0, last decision
     - 7
     - cycles 10 to 13 and 15, reset
   * - data, also the step and decision count
     - 10
     - cycle 14, every cycle of a calibration, reset
   * - lownoise_reg, cal_busy, trim, other code
     - 18
     - a mode change at a conversion's start, a calibration's start, the
       end of each step, reset

4 Model
=======

nyala_sar_model takes trim[7:0] and park. The trip point in each mode is

.. code-block:: text

   trip = offset + sum_k t_k raise_k            trim[7] = 1
   trip = offset - zero - sum_k t_k lower_k     trim[7] = 0

with t_k the magnitude bits. The model's park switch holds both top
plates at vcm at once, so the model does not show the wait that the
circuit needs. The weights are read from the parameter file under the keys
below (V). A file without them leaves the trim without effect.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Key
     - Value
   * - trim_raise_fast K, trim_raise_low_noise K
     - rise of the trip for magnitude bit K (0 to 6) under sign 1
   * - trim_lower_fast K, trim_lower_low_noise K
     - fall of the trip for magnitude bit K under sign 0
   * - trim_zero_fast, trim_zero_low_noise
     - fall of the trip at magnitude 0 under sign 0

5 Verification
==============

logic_bench gives the model an ideal binary trim of 0.2 mV per step in
fast mode and 0.1 mV in low-noise mode (ranges of -25.4 to +25.6 mV and
-12.7 to +12.8 mV) and sets the offsets of each calibration itself. A
cycle model of the search, run on the decisions that the comparator makes,
gives the trim code expected in every cycle, and with noise off the codes
stored must also equal those computed from the offsets and weights. A
stored code must leave at most one step, or be 8'hff or 8'h7f for an
offset beyond the range.

The bench calibrates 12 offset pairs of both signs, near zero, near the
ends of the range and beyond them, each followed by a conversion in each
mode whose code must show the trim applied, and six pairs with comparator
noise on, so that steps decided by 5 to 4 occur. It converts 12 codes in
each mode after a calibration against offsets of several LSB. It raises
cal in cycle 6 of a conversion, raises cal and start together, holds cal
through the end of a calibration, toggles lownoise four times during one,
holds the clock fast through one and changes it in the fast search of
another, and resets in five places of a calibration with cal held high or
low. In every cycle it checks cal_busy, trim, comp_en, park, sample and
every group, that the search starts after at least 32 cycles parked with
every group at vcm, that each mode makes 90 evaluations, and that
cal_busy is high for at most 1024 cycles. logic_reset runs a calibration
and a conversion that brings out the other mode's code, and counts every
unknown output bit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Conversions
     - Calibrations
     - Failures
   * - logic_bench
     - 2205
     - 28
     - 0
   * - logic_bench, fault logic_cal_bits_reversed
     - 2205
     - 28
     - 5713
   * - logic_reset
     - 4
     - 1
     - 0 unknown output bits of 20400
