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
 CLK, BS, RST_N --> logic (rtl/, SystemVerilog) --> TAP1[31:0] TAP2[31:0] TRIM[4:0] TRIMH CAL CMPCLK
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

The table below gives the specification's limits and the figures of the
benches named beside them, from one whole `signoff run signoff/esstilt.toml`
(the clean-clone CI run of commit f1cc701). Every figure comes from
transistor-level circuits with the generator arrays extracted from their
layout (capacitance only) and the other blocks as schematics with estimated
wire loads. The real-number model is not
built, so no figure comes from a model.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| DC level error at 1/8, 1/2, 7/8 (% FS) | at most 1 | 0.117, 0.011, 0.137 | 0.179, 0.026, 0.258 | 0.083, 0.005, 0.096 | system |
| Step 1/8 to 7/8 settling (us) | at most 40 | 20 | 21.5 | 19 | system, density 7 |
| Supply current at 1/2 (mA) | at most 1.1 at tt | 0.562 | 0.498 | 0.656 | system, density 4 |
| Output noise 10 Hz to 50 kHz, full scale (uV rms) | at most 150 | 53.3 | 52.3 | 55.7 | noise, .noise estimate |
| Output noise, midscale (uV rms) | reported | 17.3 | 18.0 | 16.6 | noise, .noise estimate |
| P/N imbalance after the search (% of bench current) | at most 3 | 0.315 | 0.385 | 0.076 | calib |
| P/N imbalance, worst of 20 mismatch samples (%) | at most 3 | 0.968 | 0.962 (crossings run) | 1.145 (crossings run) | calib, samples |
| P/N imbalance after a reset at negative full scale (%) | at most 3 (own row) | | 0.384 | | calib_reset |
| P/N imbalance at code 16 before the search (%) | reported | 0.059 | 0.112 | 0.165 | calib |
| Final trim code | reported | 15.5 | 15.5 | 15.5 | calib |
| Comparator offset, sigma of 30 samples (mV) | at most 2 | 1.07 | | | comparator, samples |
| TIA differential margin, lower of zero and full scale (deg) | at least 55 | 96.1 | 101.3 | 88.7 | tia_loop |
| CMFB margin, lower of zero and full scale (deg) | at least 55 | 76.5 | 81.6 | 69.5 | tia_loop |
| V-I loop margin (deg) | at least 55 | 71.0 | 68.6 | 74.6 | bias_loop |
| Start-up, from the start of a 10 us ramp (us) | at most 20 | 11.4 | 12.4 | 10.7 | startup |
| Smallest generator drain margin, Vds - Vdsat (mV) | reported | 96.2 | 90.7 | 109.1 | system |
| Phase gap at the farthest cell (ns) | 1.5 to 3 (design review) | 1.72 to 2.34 | 2.19 to 2.98 | 1.29 to 1.85 (unmet) | system |
| Model against transistors (% FS) | at most 0.5 | not built | not built | not built | |

Every row of the specification that the transistors carry is met at all three
corners and in the 20 mismatch samples. The supply current is a row at tt
alone, and the other two corners are given for reference. signoff marks these
rows "met on the schematic", because every block but gen_array is still a
schematic. The samples at slow_cold and fast_hot come from `make crossings`
of c774d7b (doc/crossings.rst). The phase gap that the system runs read at
fast_hot misses the window of the design review and stands unmet in
signoff/pending after three attempts (doc/design_review.rst, finding B3); the
gap deck, at a 0.1 ns step limit, holds the window there. `signoff run
signoff/gen_array.toml` passes DRC, LVS, extraction and its planted fault, and
its noise row reads 53.3, 52.3 and 55.7 uV rms with the array extracted. signoff leaves that row open because the other blocks of the
noise bench are not drawn, which the specification does not ask for, so it
stands in signoff/pending as a limit of the tool.

The CI run took 6,464 s of wall time and 35,583 s of CPU on a machine of 8
cores with seven simulations at a time. ngspice CPU of the nine system runs
was 2,416 s to 3,472 s each (27,179 s in all), with device bypass on. Earlier
machines ran the system runs of commit 0e4711a in 1,621 s to 2,152 s each; doc/speed.rst gives the
CPU of every bench, the memory of the runs and the CPU of each CI run.

## 3. Use

Two commands do the work on a fresh machine of this kind (Debian with the
sky130A kit under PDK_ROOT, ngspice 45, Icarus Verilog 13, Magic, netgen,
KLayout and signoff on PATH):

| What | Command |
|---|---|
| Main job: whole-circuit system bench at tt, densities 1/8, 1/2 and 7/8 | `make system` |
| Tests | `make test` |

`make` builds the logic for the benches and draws the generator array into
build/layout (`make layout`). `make signoff` runs the whole sign-off of both
configurations,
`make slice` times the search and 20 switching clocks at tt and slow_cold, and
`make crossings` runs the short benches at the corner crossings
(doc/crossings.rst). CI runs `bash .ci/run`, which installs the Debian
packages it needs, builds, runs the tests and the whole sign-off of every
configuration in signoff/, and prints its wall and CPU time.

Two sets of files are generated and committed with their generators: the
synthetic records of tests/cases by tests/cases/make_cases.tcl, and the plots
doc/step_tt.png and doc/noise_tt.png by scripts/plots.tcl (gnuplot) from a
whole sign-off's run folders. doc/gen_array_layout.png is drawn by
layout/plot.py from the built layout.

## 4. Sign-off

The project needs signoff, the sign-off command of this machine
(`signoff help`). `signoff run signoff/esstilt.toml` runs every bench at the
corners of the locked limits in signoff/esstilt.limits.toml, an exact copy of
the specification's lock, and holds each figure to its limit.
`signoff run signoff/gen_array.toml` judges the drawn array alone: zero DRC
errors, an LVS match and the noise row with the array extracted, under the
locked limits of signoff/gen_array.limits.toml. Each configuration carries a
planted fault (a [[fault]] entry with its patch in tests/faults/) that the run
must catch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending with its
reason, which CI prints.

## 5. Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf, and the top level esstilt.sp |
| rtl/ | tap register and start-up search, and the d_cosim wrapper |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | Tcl measurements, deck writing and the make targets |
| layout/ | Magic script of the generator array and its plot |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | Tcl and Icarus tests, their cases, and patches for planted faults |
| doc/ | datasheet, design review table, design failures, crossings and run times |
