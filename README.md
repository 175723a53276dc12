# esstilt

esstilt is a 32-tap FIR current-steering DAC with start-up P/N balance
calibration, in SKY130 at 1.8 V (1.71 V to 1.89 V, 0 C to 85 C). It converts a
2 MHz single-bit sigma-delta stream into a differential voltage of 1.6 V
peak-to-peak full scale for the vertical-axis micromirror driver of a
laser-scanning imaging chip. Each tap bit steers one cascoded P/N generator
pair of 2 uA, and two identical benches of 32 pairs work in double
return-to-zero (DRZ): bench 1 delivers while CLK is high and bench 2 while it is
low, each with non-overlapping phases, and the idle bench stays powered and
sinks into VCM. A two-stage fully differential TIA with res_high_po feedback
resistors that track the reference resistor turns the current into voltage. At
start-up a successive-approximation search trims the N-side bias until the P and
N currents of a pair are equal.

## 1. Block diagram

```
 CLK, BS, RST_N --> logic (rtl/, SystemVerilog) --> TAP1[31:0] TAP2[31:0] TRIM[4:0] TRIMH CAL CMPCLK DONE
                      ^ CMP
 CLK, CAL --> phase_gen --> PH1 PH1B PH2 PH2B CALD CALDB
 VREF --> bias (R_REF) --> VBP VCP VBN VCN --> gen_array x2 --> P[k], N[k]
             ^ trim_dac (TRIM, TRIMH)                |
 TAP1[k], TAP2[k] --> steer x64 <--------------------+  A, B, VCM
                         |
                     A, B --> tia (R_F || C_F, CMFB) --> OUTP, OUTN --> comparator --> CMP
 vcm --> VCM (idle-bench sink, CMFB reference)
```

Each leaf is one hand-written SPICE subcircuit in circuits/, and
circuits/esstilt.sp holds only their instances and estimated wire loads. The
generator array is also drawn (layout/gen_array.tcl), and its extraction
replaces the schematic in every whole-circuit bench.

## 2. Results

The table below gives the specification's limits, the project's own rows and
the figures of the benches named beside them, from one whole `signoff run` of
each configuration (the clean-clone CI run of commit 4c4e55d). The rows down
to the drain margin come from transistor-level circuits with the generator
arrays extracted from their layout (capacitance only) and the other blocks as
schematics with estimated wire loads. The rows marked *model* come from the
real-number model (model/esstilt_model.sv), run on parameters that block runs
of those transistors gave at the same corner.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| DC level error at 1/8, 1/2, 7/8 (% FS) | at most 1 | 0.119, 0.010, 0.145 | 0.191, 0.028, 0.264 | 0.082, 0.003, 0.093 | system |
| Step 1/8 to 7/8 settling (us) | at most 40 | 20 | 21.5 | 19 | system, density 7 |
| Supply current at 1/2 (mA) | at most 1.1 at tt | 0.563 | 0.499 | 0.659 | system, density 4 |
| Output noise 10 Hz to 50 kHz, full scale (uV rms) | at most 150 | 53.3 | 52.3 | 55.7 | noise, .noise estimate |
| Output noise, midscale (uV rms) | reported | 17.3 | 18.0 | 16.6 | noise, .noise estimate |
| Noise of the extracted array alone, full scale (uV rms) | at most 150 | 14.3 | 14.7 | 13.8 | gen_array configuration, .noise estimate |
| P/N imbalance after the search (% of bench current) | at most 3 | 0.315 | 0.385 | 0.076 | calib |
| P/N imbalance, worst of 20 mismatch samples (%) | at most 3 | 0.722 | | | calib, samples |
| P/N imbalance after a reset at negative full scale (%) | at most 3 (own row) | | 0.384 | | calib_reset |
| P/N imbalance with the found code held at 0 C and 85 C (%) | at most 3 (own row) | 0.650 | 0.823 | 0.852 | calib_hold |
| P/N imbalance at code 16 before the search (%) | reported | 0.059 | 0.112 | 0.165 | calib |
| Final trim code | reported | 15.5 | 15.5 | 15.5 | calib, system |
| Comparator offset, sigma of 30 samples (mV) | at most 2 | 1.07 | | | comparator, samples |
| TIA differential margin, lower of zero and full scale (deg) | at least 55 | 94.2 | 96.1 | 89.8 | tia_loop |
| CMFB margin, lower of zero and full scale (deg) | at least 55 | 75.6 | 79.7 | 69.6 | tia_loop |
| V-I loop margin (deg) | at least 55 | 71.0 | 68.6 | 74.6 | bias_loop |
| Start-up, from the start of a 10 us ramp (us) | at most 20 | 11.4 | 12.4 | 10.7 | startup |
| Phase gap at the farthest cell, shortest and longest (ns) | 1.5 to 3 (own rows) | 2.05, 2.19 | 2.73, 2.88 | 1.62, 1.71 | phase_gap |
| Smallest generator drain margin, Vds - Vdsat (mV) | reported | 96.1 | 90.9 | 109.0 | system |
| Model against transistors at 1/8, 1/2, 7/8 (% FS) | at most 0.5 | 0.100, 0.000, 0.101 | 0.087, 0.003, 0.098 | 0.002, 0.001, 0.004 | system, *model* and transistors |
| P/N imbalance after the model's search, nominal die (%) | at most 3 (own row) | 0.192 | 0.138 | 0.077 | model_search, *model*, CI of b2bc964 |
| P/N imbalance, worst of 1,000 mismatch draws (%) | at most 3 | 1.31 | 1.27 | 1.06 | model, *model* |
| Second harmonic, 1 kHz half-scale sine (dBc) | at most -70 (stretch) | -97.1 | -97.1 | -97.0 | model, *model* |
| Tilt noise through the 700 Hz, Q = 100 mirror, full scale (mdeg rms) | recorded | 2.66 | 2.61 | 2.76 | model, *model* density |
| Output noise 10 Hz to 50 kHz, full scale (uV rms) | reported | 52.5 | 51.4 | 55.1 | model, *model* density |
| Logic bench failures, of 1,249 checks | 0 | 0 | | | logic, no corner, *model* around the logic |
| Output bits unknown after reset | 0 | 0 | | | logic, reset test, no corner |
| Detailed-route violations of the logic | 0 | 0 | | | flow, no corner |
| Worst setup or hold slack of the logic, slow, slow_hot and fast Liberty, 5% derate (ns) | at least 0 | 0.761, 0.727, 0.225 | | | flow, no corner, slow_hot from the CI of b2bc964 |

Every row of the specification is met at all three corners and in the 20
mismatch samples, and so are the project's own rows. The supply current is a
row at tt alone, and the other two corners are given for reference. The logic
and flow rows run once with no corner and stand in the tt column. The flow's
slack is the worse of setup and hold at each of the kit's slow (-40 C),
slow_hot (100 C) and fast Liberty corners. signoff marks the rows of the models configuration "met on
the schematic", because every block but gen_array is still a schematic.
`signoff run signoff/esstilt.toml` and `signoff run signoff/gen_array.toml`
both end SIGNOFF PASS, and every planted fault is caught. The model's search
ends on 16.5 where the transistors end on 15.5 at tt and slow_cold, since the
pre-trim imbalance there (0.06% and 0.11%) leaves the first decision within a
fraction of a step of the threshold, and that step is most of the 0.1% of
full scale between the two at 1/8 and 7/8. The model's second harmonic shows
only the modulator and the model's noise, since the model holds no
nonlinearity of the TIA, and it lies at the floor of its transform (a pure
sine reads -97.6 dBc, doc/datasheet.rst, sections 4.1 and 7). The mismatch
samples at slow_cold and fast_hot were last run by `make crossings` of
c774d7b (worst 0.962% and 1.145%, doc/crossings.rst), before the array was
redrawn.

The CI run took 3,560 s of wall time and 19,186 s of CPU on a machine of 8
cores, seven simulations at a time beside the array's configuration. The
clean-clone CI run of 08759fe, which changes only `make system` and the
documents, gave the same figures and verdicts in 3,963 s and 20,445 s. The
CI run of 37f22fc, which took 4,913 s and 29,104 s on a machine of the same
kind, had no logic or flow rows yet, and every figure that it has equals the
one above. The same ngspice runs took about a quarter less CPU in the run
of 4c4e55d, so the difference lies in the machine and not in the project
(doc/speed.rst, section 11). The clean-clone CI run of 29e2177, which
changes only `make system`, a message of the logic bench and documents,
again gave every figure and verdict of the table, in 3,947 s of wall time and
21,143 s of CPU (doc/speed.rst, section 12). The clean-clone CI run of
b2bc964, which aims the model fault at the short model_search bench and
leaves the noise analyses and the activation run out of the system bench's
agreement record, gave every transistor figure of the table again, moved the
model agreement by at most 0.0001% of full scale, and took 2,436 s of wall
time and 15,212 s of CPU (doc/speed.rst, section 13). The specification's aim of
30 minutes for CI is not met, and signoff/pending says so. The flow took 97 s
beside the long transistor runs, and the logic bench 1 s. The system bench
takes the search with the plain step control and loosens it only after the
last decision; doc/speed.rst gives the CPU of every bench, the memory of the
runs and the CPU of each CI run.

## 3. Use

Two commands do the work on a fresh machine of this kind (Debian with the
sky130A kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME, ngspice 45,
Icarus Verilog 13, Yosys, OpenROAD, Magic, netgen, KLayout, patch and
signoff on PATH, and Debian's tcllib for the model bench's transforms). The
table below gives the two.

| What | Command |
|---|---|
| Main job: whole-circuit system bench at tt, densities 1/8, 1/2 and 7/8 | `make system` |
| Tests | `make test` |

`make system` runs the system bench at tt through `signoff sim`, three runs
side by side (1/8, 1/2 and 7/8, the densities that the rows name), and
prints every row, and make takes signoff sim's exit status. On a fresh
clone of b2bc964, on an 8-core machine with nothing else running, every row
was met and it ended with status 0 after 1,197 s of wall time with the
build. The transients took 982 s, 978 s and 1,170 s of ngspice CPU, and the
runs need about 8 GB of memory together (2.6 GB a run). A row left without its figure made
signoff sim exit non-zero (doc/failures.rst, entry 34), and a missed row has
not been tried.
`make` builds the logic for the benches and draws the generator array into
build/layout (`make layout`). `make signoff` runs the whole sign-off of both
configurations,
`make slice` times the search and 20 switching clocks at each corner with the
bench's own step control and with the plain one side by side, and
`make crossings` runs the short benches at the corner crossings
(doc/crossings.rst), `make flow` takes the logic through the stock OpenROAD
flow into build/flow, and `make plots` draws the datasheet's curves from a
whole sign-off's run folders (gnuplot). CI runs `bash .ci/run`, which installs the Debian
packages it needs, builds, runs the tests and the whole sign-off of both
configurations in signoff/ side by side, and prints its wall and CPU time.

Two sets of files are generated and committed with their generators: the
synthetic records of tests/cases by tests/cases/make_cases.tcl, and the
datasheet's curves (doc/*.png but the layout) by `make plots`
(scripts/plots.tcl, gnuplot) from a whole sign-off's run folders.
doc/gen_array_layout.png is drawn by layout/plot.py from the built layout.

## 4. Sign-off

The project needs signoff, the sign-off command of this machine
(`signoff help`). `signoff run signoff/esstilt.toml` runs every bench at the
corners of the locked limits in signoff/esstilt.limits.toml, an exact copy of
the specification's lock, and holds each figure to its limit.
`signoff run signoff/gen_array.toml` judges the drawn array alone: zero DRC
errors, an LVS match and the noise row on a bench of the extracted array
alone (benches/array_noise.sp), under the locked limits of
signoff/gen_array.limits.toml. Each configuration carries planted faults
([[fault]] entries with their patches in tests/faults/) that the run must
catch: a small Miller capacitor of the TIA, trim switches driven from the
wrong inverter (caught on the short model_search bench) and a search that keeps its bit on the wrong comparator level
in the models configuration, and a floating dummy gate in the array's. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending with its
reason, which CI prints.

## 5. Repository

The table below gives what each folder holds.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf, and the top level esstilt.sp |
| rtl/ | tap register and start-up search, and the d_cosim wrapper |
| flow/ | the logic's script, settings and constraints for the stock OpenROAD flow |
| model/ | real-number SystemVerilog model of the analog part and its Icarus programs |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | Tcl measurements, deck writing and the make targets |
| layout/ | Magic script of the generator array and its plot |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | Tcl and Icarus tests, their cases, and patches for planted faults |
| doc/ | datasheet, design review table, design failures, crossings and run times |
