# Nyala-SAR

Nyala-SAR is a 10-bit differential SAR ADC for the column readout of an
image sensor, on IHP SG13G2 with sg13_lv devices only. It converts at
2 MS/s from a 32 MHz clock in fast mode and at 500 kS/s from an 8 MHz clock
in low-noise mode, 16 clock cycles per conversion. Full scale is 1.6 V
differential (1 LSB = 1.5625 mV) from references of 0.2 V and 1.0 V, on a
supply of 1.08 to 1.32 V over -20 to 85 C.

The input is sampled on the top plates of a binary capacitor DAC by two
bootstrapped NMOS switches, and the DAC uses Vcm-based switching. A
double-tail dynamic comparator makes each decision. In low-noise mode its
integration capacitance is raised and its tail current lowered, so the
first stage integrates for longer and its input-referred noise falls. The
conversion control is a synchronous SystemVerilog state machine.

```
 vinp ─[Rsrc]─┬─ sar_bootstrap ──┬── top_p ──────────────┐
              │                  └─ sar_cdac (p side) ◄──┼── up_p/dn_p[8:0]
              │                                         ┌┴──────────────┐   ┌────────────┐
              │                                         │ sar_comparator│──►│sar_comp_   │── decision ──►┐
              │                                         │  (mode switch)│   │latch       │               │
 vinn ─[Rsrc]─┴─ sar_bootstrap ──┬── top_n ─────────────┤               │◄──│clock gate, │◄── comp_en    │
                                 └─ sar_cdac (n side) ◄─┴───────────────┘   │SR latch    │               │
                                                                            └────────────┘               │
 clk ──► sar_ctrl (SystemVerilog) ── sample, park, comp_en, lownoise, up/dn[8:0] x2, data[9:0], valid ◄──┘
```

## Results

The figures below come from the sign-off run of this revision
(`signoff run signoff/nyala_sar.toml` and `signoff run
signoff/sar_comparator.toml`, made by `.ci/run` on a clean clone).
sar_comparator is drawn in Magic, and every bench simulates its extracted
netlist (capacitance only). The other cells are simulated from their
schematic netlists with estimated wire loads. A figure is labelled
"extracted" where it is the comparator's alone, "schematic" where the
other blocks take part, "model" where it comes from the real-number model
and "logic" where it comes from the RTL or the routed logic.

The results of the specification's rows are listed below. Where a row holds
at several corners, the value is the worst, and the others follow in
parentheses.

| Figure | Specification | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion error after end-point correction, fast mode | at most 1 LSB | 0.495 LSB | typical | schematic, comparator extracted | CI sign-off |
| conversion error after end-point correction, fast mode | at most 1 LSB | 0.569 LSB (0.495 typical, 0.486 fast) | slow | schematic, comparator extracted | CI sign-off |
| supply current, fast mode, references excluded | at most 300 uA | 12.6 uA analog macro, 141 uA logic, 154 uA in all | typical | schematic, comparator extracted; logic from the flow's power report | CI sign-off |
| comparator noise, low-noise mode (estimate from .noise, total from 1 kHz) | at most 250 uV rms | 153 uV (132 typical, 118 slow) | fast | extracted | CI sign-off |
| comparator noise, fast mode (estimate from .noise, total from 1 kHz) | at most 450 uV rms | 207 uV (180 typical, 158 slow) | fast | extracted | CI sign-off |
| comparator offset sigma, 30 samples | at most 5 mV | 2.74 mV (2.61 typical, 2.62 slow) | fast | extracted | CI sign-off |
| decision time at 1 mV, fast mode | at most 6 ns | 2.47 ns | slow | extracted | CI sign-off, both configurations |
| DNL, worst of 200 capacitor-mismatch instances | within 0.5 LSB | 0.277 LSB (INL 0.310 LSB) | none | model | CI sign-off |
| model codes against transistor codes, eight inputs | within 1 LSB | 1 LSB at each corner | all | model and schematic | CI sign-off |
| ENOB, low-noise mode, -0.5 dBFS sine (stretch) | at least 9.3 bit | 9.83 bit (9.85 typical, 9.86 slow) | fast | model | CI sign-off |
| logic bench failures | 0 | 0 | none | logic | CI sign-off |
| unknown outputs after reset | 0 | 0 | none | logic | CI sign-off |
| route violations of sar_ctrl | 0 | 0 | none | logic | CI sign-off |
| setup and hold slack, slow and fast, 5% derate | at least 0 | 1.132 ns setup (slow), 0.134 ns hold (fast) | | logic | CI sign-off |

The project adds rows of its own for failures that no row of the
specification reaches.

| Figure | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| DAC error 13 ns after the 256-unit step | at most 0.1 LSB | 0.015 LSB | slow | schematic | CI sign-off |
| sampling switch gate-source voltage | at most 1.65 V | 1.339 V | fast | schematic | CI sign-off |
| sampling switch gate-drain voltage, back to back, after reset and after idle | at most 1.65 V | 1.473 V | fast | schematic | CI sign-off |
| conversion error through a fast, low-noise, fast mode change | at most 1 LSB | 0.495 LSB | typical | schematic, comparator extracted | CI sign-off |
| low-noise over fast-mode comparator noise | at most 0.8 | 0.744 (0.735 typical, 0.739 fast) | slow | extracted | CI sign-off |
| comparator trip shift on the arrays after the MSB step | at most 0.05 LSB | 0.034 LSB (0.025 slow, 0.019 fast) | typical | schematic, comparator extracted | CI sign-off |
| lowest voltage on a switched-capacitor plate | at least -0.1 V | -0.011 V (-0.009 typical, -0.005 fast) | slow | extracted | CI sign-off |
| wrong or unresolved decisions through 12 mode changes in 13 conversions | 0 | 0 at every corner | all | schematic, comparator extracted | CI sign-off |
| CDF fit of the model's decisions: width against the noise given | within 5% | 0.4% fast mode, 0.7% low-noise mode | all | model | CI sign-off |
| CDF fit of the model's decisions: V50 against the offset given | within 5% of the width | 0.03% fast mode, 0.2% low-noise mode | all | model | CI sign-off |
| comparator layout: LU.b and wide-metal spacing, own script | 0 | 0 and 0 | | layout | `make rules` in CI |
| comparator layout: DRC, LVS | clean, match | clean, 27 devices and 9 ports match | | layout | CI sign-off |

Four planted faults are caught in CI: Clow drawn with half its side (the
noise ratio rises above 0.8), a missing via in the comparator's layout (LVS
fails), the array generator typing every group one unit short (the model's
DNL rises to 7.4 LSB), and comp_en dropped one cycle early in sar_ctrl (the
logic bench fails). The corner crossings (ss and ff at 1.08 V and 85 C, ff
at 1.32 V and -20 C, and passives against transistors) ran once with
`make crossings`. Every row held there except the trip shift after the
MSB step, 0.097 LSB at ff, 1.08 V, 85 C and 0.064 LSB at ff, 1.32 V,
-20 C, which is listed in signoff/pending (Nyala-SAR corner crossings, in doc/).

"CI sign-off" is the run by `.ci/run` on a clean clone of this revision,
whose figures are in build/signoff/nyala_sar/spec/values.csv. The analog
macro's current excludes the logic, which runs in d_cosim, whose bridges
draw nothing from vdd. The logic's current comes from the flow's power
report of the routed sar_ctrl at 32 MHz. The datasheet (doc/datasheet.rst)
gives the reference currents, the model's spectra and the plots.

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

The main job builds every netlist, the comparator's layout and the logic
from source, installs the Python packages of requirements.txt and runs the
whole sign-off:

    make signoff

The tests of the project's own code (end-point fit, CDF fit, noise
integration, layout rules, the model and its block runs, spectra, the
logic benches' runner and the flow's report reader) run with:

    make test

The project's own LU.b and wide-metal spacing measurement of the
comparator's layout runs with `make rules`, the corner crossings, outside
CI, with `make crossings`, and the datasheet's plots, from the last
sign-off run's output, with `make plots`.

`.ci/run` builds everything, runs `signoff run` on each configuration in
signoff/, then `make rules` and `make test`, on a fresh machine after
installing make if it is missing. It fails unless each verdict is SIGNOFF
PASS or SIGNOFF OPEN and both targets pass. The last run ended with
nyala_sar SIGNOFF OPEN, open only on the two layout-rule rows that the
tool cannot judge, and sar_comparator SIGNOFF PASS. It took
1432 s (24 minutes) on 8 cores, in a clean clone of revision 46d7397.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and symbols (sar_bootstrap, sar_bp_driver, sar_comparator, sar_comp_latch), drawn by hand |
| layout/ | the comparator's Magic script, the plot of its layout and the own rule script |
| spice/ | the capacitor array (typed out by make_cdac.py), the analog macro and the logic's d_cosim wrapper |
| rtl/ | sar_ctrl, the conversion control, and its co-simulation wrapper |
| model/ | nyala_sar_model, the real-number model of the analog macro |
| benches/ | ngspice testbenches, the SystemVerilog benches of the model and the logic, and the crossings configuration |
| flow/ | the OpenROAD flow of sar_ctrl: configuration, constraints and its script |
| nyala_sar/ | Python measurements and command benches: end-point fit, noise integration, CDF fit, the model's parameters and benches, spectra, block runs, the logic's runner, the SPICE netlist reader, the flow's loads and report |
| tests/ | tests of the Python code and the rule script; cases/ holds their inputs, faults/ the planted faults |
| doc/ | datasheet and its plots, design review, design notes, block notes |
| signoff/ | sign-off configurations (converter and drawn comparator), the locked limits and the pending list |
