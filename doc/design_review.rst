.. design_review.rst ----------------------------------------------------
.. Design review of the Nyala-SAR plan
.. ----------------------------------------------------------------------

==========================
Nyala-SAR design review
==========================

1 Scope
=======

The plan was read against the specification by reviewers who had no part
in it and who received only the requirements and the plan. They worked
concrete cases through it by reading and arithmetic and ran no
simulation. A second reading of the plan added three cases (R1 to R3).
Every finding below is folded into the plan, and none eases a limit.

2 Findings
==========

The table gives each failing case, its severity, the fix, and the bench or
run that covers it. Figures are from the schematic in the CI sign-off run.
Model figures come from the real-number model in the same run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The vcm gates were sized only to return the bottom plates during
       track, but every DAC step settles through them, because the moving
       group's charge returns through the top plate into the groups that
       rest at vcm. At ss, 1.08 V, -20 C a short-channel vcm gate has no
       drive (NMOS Vgs 0.48 V against a threshold of 0.50 V), so the
       bit-8 step was left 91 LSB short at the next decision.
     - serious
     - Moving driver plus resting vcm gates at 1.8 kohm or less for the
       256-unit step at the slow corner, and the array's vcm gates at
       2.5 kohm or less in the sampling path. The vcm gates use long
       channels, whose threshold is far lower.
     - dac_step at the slow corner (own row dac_step_settling, 0.017
       LSB); the conversion row at the slow corner (0.415 LSB)
   * - 2
     - Integer codes scored against a line through integer end codes
       leave a perfect converter with a DAC gain of 1.01 to 1.05 up to
       0.98 LSB of error, and the circuit nothing of the 1 LSB.
     - serious
     - The end-point line goes through the end inputs' positions on the
       transfer, read from the code and the top-plate residue after the
       last DAC step (see R2), and the integer codes are scored against
       it, so quantization takes at most 0.5 LSB.
     - tests of nyala_sar.endpoint with known answers; convert_fast
   * - 3
     - A model built only from the netlist's capacitors, noise and offset
       misses the DAC gain set by the top-plate device capacitance (2 to
       23 LSB at +-460 LSB) and adds a sampled offset to every code.
     - serious
     - The model takes the top-plate gain and the sampling pedestal from a
       short transistor run at the same corner, and for agreement the
       offset of the mismatch-free comparator, with noise off.
     - model_agreement at every corner
   * - 4
     - With the clock held at evaluation, the integration nodes discharge
       to the tail and the input pair sits in triode, so .noise has no
       valid operating point and its noise is inflated by orders of
       magnitude. Held at reset, the gain is zero.
     - serious
     - Clock held at evaluation and the integration nodes held at
       mid-window through a DC-only path, so .noise sees the integrator.
       The PSD is weighted by the integration window from a transient at
       the same corner.
     - comparator_noise at every corner; tests of nyala_sar.noise with a
       white 4kTR spectrum of known answer; one run of a copy of the bench
       with a noisy source resistor, which added exactly 4kTR to the
       input-referred spectrum
   * - 5
     - A fast-mode integration capacitance of 12 fF gives 474 uV at ff,
       85 C, where a strong tail leaves the pair near gm/Id = 11.
     - serious
     - Integration capacitance sized at that corner with the node
       parasitics counted, about 30 fF per side in fast mode and 60 fF in
       low-noise mode.
     - comparator_noise at the fast corner (227 uV in fast mode)
   * - 6
     - Returning the bottom plates in cycle 14 put the previous sample back
       on the top plate, so a step from 0.2 V to 1.0 V gave the switch a
       gate-drain voltage of about 1.99 V at turn-on at 1.32 V.
     - serious
     - The converted state is kept until track begins, and the plates
       return to vcm in cycles 0 to 3.
     - bootstrap_stress at the fast corner (own rows switch_vgs and
       switch_vgd)
   * - 7
     - With start held high, a conversion that waits for an idle edge takes
       17 cycles (1.88 MS/s at 32 MHz).
     - minor
     - Cycle 0 follows cycle 15 directly while start is high.
     - the valid period in convert_fast, where the bench fails on a valid
       pulse more than 2 ns from its 16-cycle slot; logic_bench, which
       checks a valid period of exactly 16 cycles
   * - 8
     - With back-to-back conversions there was no safe moment to change
       clock and mode, and a low-noise conversion clocked at 32 MHz may not
       resolve within its half period.
     - minor
     - Clock and lownoise change only in cycle 15 or while idle.
     - convert_low_noise (own row conversion_low_noise); logic_bench, with
       mode and clock changed in cycle 15 and while idle
   * - 9
     - A decision-time input of 1 mV can be undone by an extracted
       systematic offset of about 1.4 mV.
     - minor
     - 1 mV is applied beyond the comparator's own trip point, found by
       bisection on the same instance.
     - comparator_decision (2.15 ns at the slow corner)
   * - 10
     - A histogram DNL with model noise on needs 16 to 57 million
       conversions per corner to resolve 0.5 LSB.
     - minor
     - DNL on the noiseless model, from the transition levels that its
       weights give.
     - model_linearity
   * - 11
     - Two full-converter benches at three corners may run past the
       default time limit of a run.
     - minor
     - minutes = 60 on the full-converter benches, planted faults on
       short benches only, CI wall time recorded.
     - CI wall time in the README
   * - 12
     - At L = 0.13 um the kit's length mismatch adds about 2 mV of offset to
       the input pair.
     - minor
     - Input pair L of 0.4 um or more.
     - comparator_offset (sigma 2.2 to 2.7 mV over 30 samples at each
       corner, with an input pair of 8/1.0 um)
   * - R1
     - After a reset or a long idle the top plate can sit far from vcm
       (leakage takes it to the held input, and cycle 0 pushes it beyond),
       so a full-scale input at the next turn-on gives the switch a
       gate-drain voltage near 2 V at ff, 1.32 V.
     - serious
     - In reset and idle the bottom plates rest at vcm and a small park
       switch holds each top plate at vcm; it opens as track begins.
     - bootstrap_stress, whose sequences include a conversion after reset
       and after a long idle. At the fast corner on the schematic the worst
       gate-drain voltage is 1.506 V (back to back) and 1.417 V after reset
       or idle. A copy of the bench run once with park held low and the top
       plate at -0.2 V gave 1.616 V, so this switch stays inside the rating
       even without park, but with 0.03 V to spare.
   * - R2
     - Code plus residue is not the position on the transfer: bit 0 moves
       no capacitor, so the residue is measured from the threshold between
       an even code and the next odd one, and the line can lie 0.5 LSB
       off.
     - serious
     - The position is the code with bit 0 cleared, plus 0.5, plus the
       residue in LSB.
     - tests of nyala_sar.endpoint on an ideal converter with odd and even
       end codes
   * - R3
     - The two end inputs were never scored, and a wrong end code is
       hidden by its residue, which keeps the reconstructed position
       right.
     - serious
     - All eight integer codes, the two ends included, are scored against
       the line through the end positions.
     - tests of nyala_sar.endpoint with a wrong end code

3 Review of the first whole circuit
===================================

The first whole circuit, with all four analog blocks on the schematic and
the logic in d_cosim, was read as a netlist and run as short benches, and
the plan for the remaining work was read by a reviewer who had no part in
it. Cases L1, L2 and L12 were run on the schematic; the others come from
reading and arithmetic. The table below gives each case with its fix and
the bench or row that covers it. Rows named "own" are the project's own
rows in signoff/nyala_sar.toml; their figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - In fast mode the bottom plates of the switched capacitors (low_p,
       low_n) floated and every evaluation pulled them below vss, to
       -0.25 V and to -0.51 V at the first fast evaluation after low-noise
       ones. The Mlow drain junction then conducted and part of Clow
       returned in fast mode.
     - serious
     - Two series PMOS (Mequal, gates lownoise and eval) short each Clow in
       fast-mode reset, so its plate starts each evaluation at di and
       follows it down within the rails.
     - switched_plates at every corner (own row switched_plate_min, at
       least -0.1 V)
   * - L2
     - Simulation stopped with "timestep too small" at a clock corner after
       a lownoise ramp, in the comparator bench and in the low-noise
       conversion bench.
     - serious
     - Cause found in the simulator's time grid, not in the circuit (design
       notes, section 3.1). Every bench caps its step at a value that
       shares no grid with its edges, and no two source corners coincide.
     - mode_change at every corner; convert_low_noise with its changes 20
       ns into cycle 15
   * - L3
     - Nothing guarded the mode switch: fast mode alone met the low-noise
       limit, and a mode switch of the wrong polarity moved no row.
     - serious
     - Own row: low-noise noise at most 0.8 times fast-mode noise, each the
       total from 1 kHz up. The comparator's planted circuit fault is
       aimed at it.
     - comparator_noise (own row noise_ratio); fault comparator_clow_half
   * - L4
     - The comparator's analog configuration would hold its row only on
       the schematic if it listed the latch, which has no layout.
     - serious
     - signoff/sar_comparator.toml lists sar_comparator alone, and
       comparator_decision.sp includes the latch's netlist itself.
     - decision_time in sar_comparator.toml, on the extracted comparator
   * - L5
     - CI would pass 30 minutes once the model, logic and faults land.
     - serious
     - Faults on short benches; the low-noise conversion bench shortened to
       one low-noise conversion between fast ones, and the noise bench's
       window transient ended after its last window (design notes, section
       5.1). model_linearity finds DNL from the
       transition levels of the model's own weights, with no conversion
       and no transistor run. Each model bench simulates only the blocks
       that its figure needs.
     - CI wall time in the README
   * - L6
     - A logic fault that drops comp_en one cycle early moves the circuit's
       code by 1 LSB but not a model that decides at every edge.
     - serious
     - The model evaluates only while clk is low and comp_en is high, as
       the clock gate does, and holds its decision otherwise. logic_bench
       compares exact codes on the noiseless ideal model at code centres.
     - logic_bench; the planted fault logic_comp_en_early
   * - L7
     - A mode-change bench that drives the comparator pin with comp_en high
       does not reproduce the converter's sequence.
     - serious
     - mode_change runs sar_ctrl through its d_cosim bridges, the
       comparator and the latch, and sweeps the lownoise input instant
       across cycle 15 in both directions and through idle.
     - mode_change (own rows: no wrong or unresolved decision, 13
       conversions, 12 mode changes)
   * - L8
     - The crossing corners would be run whole by CI if their
       configuration sat in signoff/.
     - minor
     - The crossings live in benches/crossings.toml and run from
       ``make crossings``.
     - Nyala-SAR corner crossings
   * - L9
     - sar_comparator and sar_comp_latch were typed out by Python, so the
       schematics were not their own sources.
     - minor
     - Both drawn in xschem with wires and a size reason beside each
       device; the writer and cell scripts are deleted.
     - netlists equal device for device to those of the scripts, plus the
       Mequal devices of L1
   * - L10
     - The boost capacitor was 3.2 pF for about 22 fF of gate load.
     - minor
     - CB is 20 x 20 um (0.6 pF), a boost loss of 3.5%.
     - own rows switch_vgs and switch_vgd at the fast corner; the
       conversion rows
   * - L11
     - The noise figures left out the part below the conversion rate,
       which an image sensor sees as row noise.
     - minor
     - noise_low_noise and noise_fast are the totals from 1 kHz up; drift
       and band are printed apart.
     - comparator_noise
   * - L12
     - After the MSB decision a code 0.11 LSB above the 255/256 transition
       returned 255. The common-mode kickback of the tail's edge became
       differential because the two top plates saw unequal driver
       impedances.
     - serious
     - The vrefp PMOS of each driver is 2.5 times wider, which balances the
       kickback seen on a plate held at vrefp against one held at vrefn
       (design notes, section 3.2). The balance moved with the supply, and
       L13 replaced it as the fix.
     - comparator_context at every corner (own row residue_shift, at most
       0.05 LSB); the conversion rows

4 Review of the signed-off converter
====================================

The converter signed off with the comparator drawn was run again on a
clean clone and read as netlists, extracted netlist and bench records, and
the plan for drawing the other leaves, the offset calibration and the
logic's power was read by a reviewer who had no part in it. L13 and L14
were run on the schematic with the comparator extracted. L15 and S2 to S5
are built in the logic, its flow and the model, and S1 in the comparator,
drawn with its trim. Every row named below ran in the clean-clone run
that the datasheet quotes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L13
     - With every group switched, the state that the end codes of each
       conversion pass through, the comparator's trip moved by 0.115 LSB
       at the slow corner, and the after-MSB state missed at two
       crossings. The tail's turn-on and the falling integration nodes
       drew common-mode charge from the top plates inside the integration
       window, and the unequal bottom-plate drivers turned it
       differential.
     - serious
     - The input pair is cascoded, so the falling integration nodes no
       longer reach its gates, and the precharge is released about 1.9 ns
       after the tail turns on, when the tail's kick has died out
       (design notes, section 3.5). The drivers are not rebalanced.
     - comparator_context at every corner (own rows residue_shift and
       extreme_shift, at most 0.05 LSB); the crossings; the conversion
       rows
   * - L14
     - The input range is 1.5625 V, not 1.6 V, because the top-plate
       parasitic shrinks the DAC's span against the sampled input, and
       the datasheet placed the end codes inside their ideal values.
     - serious
     - The datasheet states the range and the gain error measured at
       each corner. The drawn array keeps its top-plate wiring at 2.0% of
       the array.
     - input_range at every corner (own row input_range, at least 1.55 V)
   * - L16
     - The noise ratio of 0.73 to 0.76 followed the ratio of the
       integration capacitances, with little margin on the 0.8 row.
     - minor
     - With the delayed release the fast mode integrates from full
       current (design notes, section 3.6). With the trim the integration
       capacitors Cint were removed, Clow set to 3.6 um and the fast
       tail to 0.7 um, for a ratio near 0.6 with the low-noise decision
       inside its half period.
     - comparator_noise at every corner (own rows noise_ratio, at most
       0.8, and window_ratio), and with the trim at both extremes
   * - S6
     - A per-group rule of 0.1 unit of top-plate coupling per 128 units
       allows 0.2 LSB of DNL at the MSB carry and rejects harmless
       attofarads on group 0.
     - minor
     - The DNL computed from the extracted array (units, their wiring to
       the top plate and the routing, no mismatch) governs.
     - model_linearity (own row dnl_nominal, at most 0.1 LSB)
   * - L15
     - The flow's 141 uA for the logic rested on default switching
       activity and on register tables whose unconditioned default
       group OpenSTA adds on top (54 fJ per register and clock against
       22 fJ), and 18 of the 66 registers were copies.
     - serious (power)
     - One register per distinct DAC bit, the result taken from the DAC
       bits, the kit's latch clock gate on the DAC, data, mode and code
       banks, and a clock tree and core sized to the cells. The current
       comes from the routed netlist's simulated activity, and the
       tables are those that an ngspice run of the kit register supports
       (notes on the flow, section on power).
     - logic_flow (own rows logic_current, at most 45 uA, logic_die_area
       and logic_registers)
   * - S1
     - One trim element's step spreads about three times over mode and
       corner, and the smallest cap_cmim gives 2.8 to 5.3 mV a step.
     - serious
     - A sign-magnitude trim of two banks of NMOS gate capacitors
       (0.15/0.23 um units) on the integration nodes, binary by unit
       count, each bit line driven by an inverter of 2^k minimum devices,
       so every node is driven in both modes and every line settles
       alike (design notes, sections 7.2 and 7.3). The comparator's rows
       are run again with the trim at 8'h7F and 8'hFF.
     - calibration at every corner (own rows trim_range, trim_step_max
       and trim_step_min in each mode); the trim-extreme rows of noise,
       decision time, switched plates and both trip shifts
   * - S2
     - Two 8-bit codes and the calibration state take the logic past its
       register and die budgets.
     - serious
     - 55 registers with both codes (the data register counts the
       search's steps and decisions), five clock gates, the code banks
       gated.
     - logic_flow (own rows logic_registers, logic_die_area,
       logic_current)
   * - S3
     - A sign-only search truncates to a full step, and one decision per
       bit lets noise decide the code.
     - serious
     - Each decision is the majority of 9, and the search ends with a
       choice between the found magnitude and the next, from the ones
       counted over 9 decisions at each.
     - logic_bench (codes against the search's model and against the
       weights and offsets); calibration at every corner (own rows
       calibration_residual, 10,000 seeded searches per mode, at most
       0.5 LSB); calibration_search (own rows, at most 0.5 LSB)
   * - S4
     - A transistor search at every corner and sample takes CI past 30
       minutes.
     - serious
     - The calibration's records run in the model; on transistors, the
       trim weights by bisection and two seeded searches.
     - CI wall time in README
   * - S5
     - A calibration right after a conversion starts with the top plates
       far from vcm, and only the park switch pulls them back.
     - serious
     - sar_ctrl waits 36 cycles parked, with every group at vcm, before
       each mode's search.
     - logic_bench (at least 32 parked cycles before each search);
       calibration_search at slow right after a full-scale conversion
       (own row calibration_search_fast and _low_noise)
   * - S7
     - No input source was named, yet each track starts from the previous
       sample.
     - minor
     - The datasheet states the benches' 500 ohm per side and the 3.2 pF
       per side to settle in four track cycles.
     - convert_fast, convert_low_noise (500 ohm only)
