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

The table below gives the specification's limits and the figures of the runs
named beside them. Every figure is from transistor-level schematics with
estimated wire loads; nothing is extracted yet, and the model is not built.
RESULTS_TABLE

## 3. Use

Two commands do all the work on a fresh machine of this kind (Debian with the
sky130A kit under PDK_ROOT, ngspice 45, Icarus Verilog 13 and signoff on PATH):

| What | Command |
|---|---|
| Main job: whole-circuit system bench at tt, densities 1/8, 1/2 and 7/8 | `make system` |
| Tests | `make test` |

`make` builds the logic for the benches, `make slice` times 20 switching clocks
at tt and slow_cold, and `make signoff` runs the whole sign-off. CI runs
`bash .ci/run`, which installs the Debian packages it needs and runs all of
these.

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
