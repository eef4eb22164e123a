# Nyala-SAR

Nyala-SAR is a 10-bit differential SAR ADC for the column readout of an
image sensor, on IHP SG13G2 with sg13_lv devices only. It converts at
2 MS/s from a 32 MHz clock in fast mode and at 500 kS/s from an 8 MHz clock
in low-noise mode, 16 clock cycles per conversion. Full scale is 1.6 V
differential (1 LSB = 1.5625 mV) from references of 0.2 V and 1.0 V, on a
supply of 1.08 to 1.32 V over -20 to 85 C. The top-plate parasitic shrinks
the measured input range to 1.550 to 1.557 V over the corners.

The input is sampled on the top plates of a binary capacitor DAC by two
bootstrapped NMOS switches, and the DAC uses Vcm-based switching. A
double-tail dynamic comparator makes each decision. In low-noise mode its
integration capacitance is raised and its tail current lowered, so the
first stage integrates for longer and its input-referred noise falls. Its
input pair is cascoded, and the integration starts about 2 ns after the
tail turns on, so the comparator's trip does not follow the DAC's state.
The conversion control is a synchronous SystemVerilog state machine with
clock-gated register banks. It also runs the comparator's offset
calibration: on cal it finds one sign-magnitude trim code per mode, and
the comparator's trim (two banks of binary-weighted gate capacitors on
its integration nodes) takes the code of the mode in use.

```
 vinp ─[Rsrc]─┬─ sar_bootstrap ──┬── top_p ──────────────┐
              │                  └─ sar_cdac (p side) ◄──┼── up_p/dn_p[8:0]
              │                                         ┌┴──────────────┐   ┌────────────┐
              │                                         │ sar_comparator│──►│sar_comp_   │── decision ──►┐
              │                                         │  (mode switch)│   │latch       │               │
 vinn ─[Rsrc]─┴─ sar_bootstrap ──┬── top_n ─────────────┤               │◄──│clock gate, │◄── comp_en    │
                                 └─ sar_cdac (n side) ◄─┴───────────────┘   │SR latch    │               │
                                                                            └────────────┘               │
 clk, cal ──► sar_ctrl (SystemVerilog) ── sample, park, comp_en, lownoise, trim[7:0], up/dn[8:0] x2, data[9:0], valid, cal_busy ◄──┘
```

Rsrc is the source resistance, 500 ohm per side in every conversion bench,
and the source must settle the array within the track cycles (Nyala-SAR
datasheet, section 4).

## Results

The figures below come from the sign-off run made by `.ci/run` on a clean
clone of revision 2329b04 (`signoff run` on each configuration in
signoff/).
Every analog leaf cell is drawn in Magic: sar_bootstrap, sar_comp_latch, sar_comparator and
sar_cdac (one DAC side with its drivers, placed twice). Every bench
simulates their extracted netlists (capacitance only), and only the wiring
between the leaves in the analog top is an estimated load. A figure is
labelled "extracted" where it comes from transistor runs of the extracted
cells, "model" where it comes from the real-number model, which reads the
extracted array, and "logic" where it comes from the RTL or the routed
logic.

The results of the specification's rows are listed below. Where a row holds
at several corners, the value is the worst, and the others follow in
parentheses.

| Figure | Specification | Value | Corner | Source |
|---|---|---|---|---|
| conversion error after end-point correction, fast mode | at most 1 LSB | 0.109 LSB | typical | extracted |
| conversion error after end-point correction, fast mode | at most 1 LSB | 0.426 LSB (0.109 typical, 0.405 fast) | slow | extracted |
| supply current, fast mode, references excluded | at most 300 uA | 24.3 uA analog macro, 37.7 uA logic, 62.0 uA in all | typical | extracted; logic from the routed netlist's simulated activity |
| comparator noise, low-noise mode (estimate from .noise, total from 1 kHz) | at most 250 uV rms | 154 uV (139 typical, 129 slow) | fast | extracted |
| comparator noise, fast mode (estimate from .noise, total from 1 kHz) | at most 450 uV rms | 263 uV (245 typical, 238 slow) | fast | extracted |
| comparator offset sigma, untrimmed, 30 samples | at most 5 mV | 2.04 mV (1.78 typical, 1.71 slow) | fast | extracted |
| decision time at 1 mV, fast mode | at most 6 ns | 4.87 ns | slow | extracted |
| DNL, worst of 200 capacitor-mismatch instances | within 0.5 LSB | 0.282 LSB | none | model of the extracted array |
| model codes against transistor codes, eight inputs | within 1 LSB | 1 LSB at slow and fast, 0 at typical | all | model and extracted |
| ENOB, low-noise mode, -0.5 dBFS sine (stretch) | at least 9.3 bit | 9.83 bit (9.85 typical, 9.86 slow) | fast | model |
| logic bench failures | 0 | 0 | none | logic |
| unknown outputs after reset | 0 | 0 | none | logic |
| route violations of sar_ctrl | 0 | 0 | none | logic |
| setup and hold slack, slow and fast, 5% derate | at least 0 | 0.612 ns setup (slow), 0.120 ns hold (fast) | | logic |

The project adds rows of its own for failures that no row of the
specification reaches.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| conversion error through a fast, low-noise, fast mode change | at most 1 LSB | 0.020 LSB | typical | extracted |
| DAC error 13 ns after the 256-unit step | at most 0.1 LSB | 0.049 LSB | slow | extracted |
| sampling switch gate-source voltage | at most 1.65 V | 1.335 V | fast | extracted |
| sampling switch gate-drain voltage, back to back, after reset and after idle | at most 1.65 V | 1.482 V | fast | extracted |
| low-noise over fast-mode comparator noise | at most 0.8 | 0.586 (0.568 typical, 0.542 slow) | fast | extracted |
| low-noise over fast-mode integration window | at least 5 | 5.38 (5.45 typical, 5.52 slow) | fast | extracted |
| comparator trip shift on the arrays after the MSB step | at most 0.05 LSB | 0.032 LSB (0.005 typical, 0.004 fast) | slow | extracted |
| comparator trip shift on the arrays with every group switched | at most 0.05 LSB | 0.015 LSB (0.011 typical, 0.014 fast) | slow | extracted |
| input range, differential | at least 1.55 V | 1.5504 V (1.5540 typical, 1.5569 slow) | fast | extracted |
| lowest voltage on a switched-capacitor plate | at least -0.1 V | -0.024 V (-0.022 typical, -0.018 slow) | fast | extracted |
| wrong or unresolved decisions through 12 mode changes in 13 conversions | 0 | 0 at every corner | all | extracted |
| DNL of the extracted array with no mismatch | at most 0.1 LSB | 0.021 LSB | none | model of the extracted array |
| CDF fit of the model's decisions: width against the noise given | within 5% | 0.4% fast mode, 0.7% low-noise mode | all | model |
| CDF fit of the model's decisions: V50 against the offset given | within 5% of the width | 0.03% fast mode, 0.2% low-noise mode | all | model |
| layout of every drawn cell: LU.b and wide-metal spacing, own script | 0 | 0 and 0 | | layout, `make rules` in CI |
| logic current at 32 MHz, back-to-back fast conversions, simulated activity | at most 45 uA | 37.7 uA (49.4 uA on the stock register tables) | typical | logic |
| die of the routed logic | at most 16,000 um2 | 14,666 um2 | | logic |
| registers of the routed logic, with both trim codes | at most 60 | 55 | | logic |
| comparator trim range, each mode, up and down from 8'h80 | at least 12 mV | 12.50 mV, low-noise mode (22.53 fast mode) | slow | extracted |
| largest step between neighbouring trim codes | at most 0.4 mV | 0.367 mV, fast mode (0.184 low-noise mode) | fast | extracted |
| smallest step between neighbouring trim codes, so none has the wrong sign | at least 0 | 0.086 mV, low-noise mode (0.151 fast mode) | slow | extracted |
| largest residual offset of 10,000 seeded calibrations a mode | at most 0.5 LSB | 0.276 LSB fast mode, 0.158 LSB low-noise mode | fast | model, with the trim weights of that corner |
| residual offset of the real sar_ctrl's calibration on transistors | at most 0.5 LSB | 0.095 LSB fast mode, 0.087 LSB low-noise mode (typical and slow) | | extracted |
| calibration length | at most 1024 cycles | 252 cycles (19.7 us) | | model |
| comparator rows with the trim at 8'h7F and 8'hFF: noise, ratios, decision time, plates, trip shifts | as the rows above | all met: 280 and 157 uV, 0.616, 5.25, 5.08 ns, -0.024 V, 0.021 LSB | fast, slow for the decision | extracted |

Each drawn cell also has a configuration of its own, which holds the kit's
DRC, LVS and one row on that cell alone, extracted. Each ended SIGNOFF PASS.

| Cell | Area | Own row | Value | Corner |
|---|---|---|---|---|
| sar_bootstrap | 759 um2 | gate-drain voltage of the switch, at most 1.65 V | 1.487 V | fast |
| sar_comp_latch | 200 um2 | clock gate and latch share of the decision, at most 1.0 ns | 0.855 ns | slow |
| sar_comparator | 1,422 um2 | decision time at 1 mV, at most 6 ns | 4.79 ns | slow |
| sar_cdac | 17,197 um2 | DAC error 13 ns after the 256-unit step, at most 0.1 LSB | 0.049 LSB | slow |

The input range is the DAC's full span on the top plates, 1024 LSB of the
DAC's own step over the sampling gain, so the converter's gain error is
-2.9% at typical, -2.7% at slow and -3.1% at fast. Codes 0 and 1023 are
reached about 775 mV from mid-scale, and the end-point correction removes
the gain error.

Six planted faults, in seven fault entries, are caught in CI: the switched
integration capacitor Clow drawn with half its side (the window ratio falls below 5), a missing
via in the comparator's layout (LVS fails), one unit of group 3 drawn on
group 2's bottom-plate line in the array's layout (LVS of sar_cdac fails,
and the model's DNL of the extracted array rises past 0.5 LSB), the array
generator typing every group one unit short (LVS of sar_cdac fails), and
comp_en dropped one cycle early in sar_ctrl, and the calibration taking the
trim's magnitude bits in reverse order (the logic bench fails in both). The
corner crossings (ss at 1.08 V and 85 C, ff at 1.08 V and 85 C, ff at
1.32 V and -20 C, and passives against transistors) ran with
`make crossings`: every row held there except the input range, 1.5496 V at
ff, 1.08 V, 85 C and 1.5498 V at ss, 1.08 V, -20 C with the passives at
bcs, which is listed in signoff/pending (Nyala-SAR corner crossings, in
doc/).

The analog macro's current excludes the logic, which runs in d_cosim, whose
bridges draw nothing from vdd. The logic's current comes from OpenSTA's
power report of the routed sar_ctrl at 32 MHz with the switching activity
of a gate-level simulation of back-to-back conversions, on the register
tables that an ngspice run of the kit's register supports (49.4 uA on the
stock tables). The datasheet
(doc/datasheet.rst) gives the reference currents, the model's spectra and
the plots.

Rows that are not met yet, and the rows that the sign-off tool cannot
judge, are listed in [signoff/pending](signoff/pending), which CI prints on
every run.

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`), ngspice 45 with its Icarus Verilog co-simulation library,
Icarus Verilog 13, xschem, Magic, Netgen, OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`) with Yosys, OpenROAD and KLayout,
Python 3.11 with the klayout module, and `signoff`, the sign-off tool.
signoff judges what the project builds and is not part of it. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending.

The main job builds every netlist, every drawn cell's layout, the
comparator's extraction with its parallel fingers merged, and the logic
from source, installs the Python packages of requirements.txt and runs the
whole sign-off, one configuration after the other:

    make signoff

The tests of the project's own code (end-point fit, CDF fit, noise
integration, layout rules, the model and its block runs, spectra, the
trim weights, the calibration search's reader, the merged extraction,
the logic benches' runner and the flow's loads and report reader) run
with:

    make test

The project's own LU.b and wide-metal spacing measurement of every drawn
cell runs with `make rules`, the corner crossings, outside
CI, with `make crossings`, and the datasheet's plots, from the last
sign-off run's output, with `make plots`.

`.ci/run` builds everything, runs `signoff run` on each configuration in
signoff/, then `make rules` and `make test`, on a fresh machine after
installing make if it is missing. It fails unless each verdict is SIGNOFF
PASS or SIGNOFF OPEN and both targets pass. The last run ended with
nyala_sar SIGNOFF OPEN, open only on the two layout-rule rows that the tool
cannot judge, and sar_bootstrap, sar_cdac, sar_comp_latch and
sar_comparator SIGNOFF PASS. It ran in a clean clone of revision 2329b04
with an empty HOME, and the tables quote it. It took 3261 s (54
minutes), over the 30 minutes that CI may take: the offset calibration
added the trim weights by bisection at every corner (36 bisections a
corner), the two transistor searches (about 10 minutes of one core each)
and the comparator's rows with the trim at both extremes, about 6,900 s
of simulation in a run of 21,440 s in all (design notes, section 5.2).

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and symbols (sar_bootstrap, sar_bp_logic, sar_bp_switch, sar_comparator, sar_comp_latch), drawn by hand, and the comparator's trim (sar_comp_trim, typed out by make_comp_trim.py) |
| layout/ | one Magic script per drawn cell (sar_bootstrap, sar_cdac, sar_comp_latch, sar_comparator), the plot script and the own rule script |
| spice/ | the capacitor array (typed out by make_cdac.py), the analog macro and the logic's d_cosim wrapper |
| rtl/ | sar_ctrl, the conversion control, and its co-simulation wrapper |
| model/ | nyala_sar_model, the real-number model of the analog macro |
| benches/ | ngspice testbenches, the SystemVerilog benches of the model and the logic, and the crossings configuration |
| flow/ | the OpenROAD flow of sar_ctrl: configuration, constraints and its script |
| nyala_sar/ | Python measurements and command benches: end-point fit, noise integration, CDF fit, the model's parameters and benches, spectra, block runs, the trim weights and the calibration benches, the logic's runner, the SPICE netlist reader, the merged extraction, the flow's loads and report |
| tests/ | tests of the Python code and the rule script; cases/ holds their inputs, faults/ the planted faults |
| doc/ | datasheet and its plots, design review, design notes, block notes |
| signoff/ | sign-off configurations (the converter and each drawn cell), the locked limits and the pending list |
