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
circuits/esstilt.sp holds only their instances and estimated wire loads.

## 2. Results

The table below gives the specification's limits and the figures of the
benches named beside them, from one whole `signoff run signoff/esstilt.toml`
on a clean clone (the run of CI). Every figure is from transistor-level
schematics with estimated wire loads. Nothing is extracted yet and the
real-number model is not built, so no figure comes from either. That run ended
SIGNOFF FAIL on one item alone: the calib_reset bench stopped on its own check,
which wanted one DONE where a reset run has two (doc/failures.rst, entry 11).
With the check mended, the same record gives 0.253%, which is the figure below;
every other miss of the run stands in signoff/pending with its cause, and the
whole run has not been repeated since that mend.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| DC level error at 1/8, 1/2, 7/8 (% FS) | at most 1 | 0.012, 0.012, 0.042 | 48.8, 42.3, 9.3 (unmet) | 0.031, 0.006, 0.044 | system |
| Step 1/8 to 7/8 settling (us) | at most 40 | 20 | 74 (unmet) | 19 | system, density 7 |
| Supply current at 1/2 (mA) | at most 1.1 | 0.553 | | | system, density 4 |
| Output noise 10 Hz to 50 kHz, full scale (uV rms) | at most 150 | 54.1 | no value (unmet) | 57.3 | noise, .noise estimate |
| Output noise, midscale (uV rms) | reported | 17.3 | no value | 16.8 | noise, .noise estimate |
| P/N imbalance after the search (% of bench current) | at most 3 | 0.012 | 0.255 | 0.253 | calib |
| P/N imbalance, worst of 20 mismatch samples (%) | at most 3 | 0.854 | | | calib, samples |
| P/N imbalance after a reset at negative full scale (%) | at most 3 (own row) | | 0.253 | | calib_reset |
| P/N imbalance at code 16 before the search (%) | reported | 0.248 | 1.99 | 3.63 | calib |
| Comparator offset, sigma of 30 samples (mV) | at most 2 | 1.07 | | | comparator, samples |
| TIA differential margin, lower of zero and full scale (deg) | at least 55 | 96.1 | 101.3 | 88.7 | tia_loop |
| CMFB margin, lower of zero and full scale (deg) | at least 55 | 76.5 | 81.6 | 69.5 | tia_loop |
| V-I loop margin (deg) | at least 55 | 65.4 | 62.1 | 70.2 | bias_loop |
| Start-up, from the start of a 10 us ramp (us) | at most 20 | 13.7 | 14.6 | 13.0 | startup |
| Model against transistors (% FS) | at most 0.5 | not built | not built | not built | |

The slow_cold system rows fail because the steer latch keeper overpowers the
latch's input gate at ss and 0 C (doc/failures.rst, entry 10). The noise bench
refuses its slow_cold midscale operating point, so that row has no value
there.

`make slice`, which CI runs before the whole sign-off, took 232 s of ngspice
CPU at tt and 235 s at slow_cold for the 86 us of supply ramp and search and 20
switching clocks. CPU time of ngspice for each system run (the bench's cpu_s,
nine runs side by side on 8 cores): 1,850 s to 2,120 s for densities 1/8 and 1/2, and 2,080 s to
2,300 s for 7/8. The whole CI run on a clean clone took 2,674 s (45 minutes), against an aim of
30 minutes.

## 3. Use

Two commands do all the work on a fresh machine of this kind (Debian with the
sky130A kit under PDK_ROOT, ngspice 45, Icarus Verilog 13 and signoff on PATH):

| What | Command |
|---|---|
| Main job: whole-circuit system bench at tt, densities 1/8, 1/2 and 7/8 | `make system` |
| Tests | `make test` |

`make` builds the logic for the benches, `make slice` times the search and 20
switching clocks at tt and slow_cold, and `make signoff` runs the whole
sign-off. CI runs `bash .ci/run`, which installs the Debian packages it needs
and runs all of these.

Three sets of files are generated and committed with their generators:
benches/noise_nodeset_fs.sp and benches/noise_nodeset_mid.sp by
`make nodeset` (scripts/noise_nodeset.tcl), the synthetic records of
tests/cases by tests/cases/make_cases.tcl, and the plots doc/step_tt.png and
doc/noise_tt.png by scripts/plots.tcl (gnuplot) from a whole sign-off's run
folders.

## 4. Sign-off

The project needs signoff, the sign-off command of this machine
(`signoff help`). `signoff run signoff/esstilt.toml` runs every bench at the
corners of the locked limits in signoff/esstilt.limits.toml, an exact copy of
the specification's lock, and holds each figure to its limit. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason, which CI prints.

## 5. Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf, and the top level esstilt.sp |
| rtl/ | tap register and start-up search, and the d_cosim wrapper |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | Tcl measurements, deck writing and the make targets |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | Tcl and Icarus tests, their cases, and patches for planted faults |
| doc/ | datasheet, design review table and design failures |
