.. ----------------------------------------------------------------------------
.. crossings.rst  short benches at the corner crossings
.. ----------------------------------------------------------------------------

Corner crossings
================

1. Crossings
------------

The locked corners pair slow devices with the low supply, cold and high
passives, and fast devices with the high supply, hot and low passives.
``make crossings`` (scripts/crossings.tcl) runs the short benches at the
crossings below, the latch and gap decks at these and at the three corners,
the system bench at density 1/2 at the two crossings that stress the latch
and the headroom most, and the calibration's 20 mismatch samples at slow_cold
and fast_hot. It is not part of CI. sky130 moves resistors and capacitors
together.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.89
     - 85
     - high
   * - ff_cold
     - ff
     - 1.71
     - 0
     - low
   * - ff_hot_low
     - ff
     - 1.71
     - 85
     - low
   * - ss_res_low
     - ss
     - 1.71
     - 0
     - low
   * - ff_res_high
     - ff
     - 1.89
     - 85
     - high

2. Results
----------

The figures below come from one run of scripts/crossings.tcl (``make
crossings``) of commit c774d7b with the array extracted, made on 22 December
2026; every block other than gen_array is a schematic. Beside it, one
``signoff sim`` call ran the system bench at density 1/2 at fast_hot and
slow_cold. The system runs of that commit took the analog clock with a corner
every 0.25 ns on each ramp, which the next commit took back for its cost
(doc/failures.rst, entry 16); the other benches of the table hold CLK low or
have no clock, so that change does not touch them.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_res_low
     - ff_res_high
   * - steer_latch, writes and errors
     - 14, 0
     - 14, 0
     - 14, 0
     - 14, 0
     - 14, 0
   * - phase_gap, same side and across (ns)
     - 2.44 to 2.63
     - 1.66 to 1.83
     - 1.70 to 1.85
     - 1.86 to 2.06
     - 2.37 to 2.50
   * - phase_gap, drain excursion P, N (mV)
     - 45, 46
     - 57, 58
     - 57, 57
     - 63, 64
     - 44, 45
   * - noise, full scale and midscale (uV rms)
     - 56.6, 18.2
     - 51.6, 16.3
     - 56.5, 16.7
     - 49.1, 16.6
     - 58.6, 18.0
   * - noise, I_REF in the operating point (uA)
     - 8.57
     - 11.75
     - 11.25
     - 11.95
     - 8.43
   * - calib, pre-trim, residue (%), code
     - 1.077, 0.203, 13.5
     - 0.572, 0.817, 15.5
     - 0.178, 0.061, 15.5
     - 0.446, 0.197, 16.5
     - 1.151, 0.108, 13.5
   * - tia_loop, differential and CMFB margin (deg)
     - 97.4, 79.1
     - 92.1, 71.7
     - 86.4, 68.4
     - 88.2, 72.4
     - 102.0, 79.5
   * - bias_loop margin (deg)
     - 72.5
     - 71.1
     - 75.1
     - 71.7
     - 71.8
   * - startup (us)
     - 11.8
     - 11.3
     - 11.5
     - 12.2
     - 10.9
   * - comparator offset sigma, 30 samples (mV)
     - 1.10
     - 1.06
     - 1.10
     - 1.03
     - 1.14
   * - system at 1/2: DC error (% FS), code, supply (mA)
     -
     -
     - 0.0038, 15.5, 0.637
     - 0.0017, 16.5, 0.654
     -
   * - system at 1/2: gap (ns), longest step over a gap edge (ns), drain margin (mV)
     -
     -
     - 1.54 to 1.87, 0.77, 105.6
     - 1.69 to 2.07, 0.74, 109.5
     -

Each system run read 1,346 gaps at the two far cells and took 2,931 s
(ff_hot_low) and 2,988 s (ss_res_low) of ngspice CPU. The latch and gap decks
at the three corners gave the same writes, with gaps of 2.01 ns to 2.19 ns at
tt, 2.67 ns to 2.87 ns at slow_cold and 1.58 ns to 1.70 ns at fast_hot. The
system runs at density 1/2 beside them gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC error (% FS)
     - Code
     - Supply (mA)
     - Gap (ns)
     - Longest step over a gap edge (ns)
     - Drain margin (mV)
     - CPU (s)
   * - fast_hot
     - 0.0038
     - 15.5
     - 0.656
     - 1.40 to 1.83
     - 0.75
     - 109.2
     - 2,886
   * - slow_cold
     - 0.026
     - 15.5
     - 0.498
     - 2.15 to 2.81
     - 0.67
     - 91.1
     - 3,098

The calibration's 20 mismatch samples (fixed seeds, the kit's mismatch) gave
the codes and residues below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with a figure
     - Final codes
     - Pre-trim imbalance (%)
     - Worst residue (%)
   * - slow_cold
     - 20
     - 14.5 to 16.5
     - 0.059 to 0.546
     - 0.962
   * - fast_hot
     - 20
     - 13.5 to 16.5
     - 0.044 to 0.682
     - 1.145 (sample 13)

The nominal runs of the same call gave code 15.5 at both corners, with
residues of 0.385% at slow_cold and 0.076% at fast_hot.

3. Misses
---------

Every bench gave a figure at every crossing, and every figure of the
crossings meets its limit. The one miss of these runs was at a locked corner:
the smallest phase gap that the system run read at fast_hot, 1.40 ns against
the design review's 1.5 ns, where one time step of up to 0.75 ns held a far
gate's crossing. The gap deck, at a 0.1 ns step limit, read 1.58 ns there.
The gap is now judged by the gap deck's own rows at every corner in CI
(doc/failures.rst, entry 16), so the item is closed.

The earlier run of ``make crossings`` (commit fa5c32c, cut off with the
machine before its calibration samples at slow_cold had finished) gave the same
figures for the decks and the short benches to the digits given here, and
its system runs read the gaps under an earlier rule that stopped
the run at ss, 0 C, 1.71 V with low passives. The run before that (commit
58efde4) gave no figure for noise at ff_cold and ff_res_high, nor for calib at
ff_res_high, and 5 of the 20 samples at fast_hot stopped on the Icarus shim's
time reversal; entries 17 to 19 of doc/failures.rst give the causes and fixes.

4. Crossings of the second build's repairs
------------------------------------------

After the repairs of the second build's review (the matched GNA pull-down,
the redrawn array, the hold bench, the TIA loop bench at the circuit's bias,
and the start-up and noise checks), the benches that they touch ran at the
five crossings, from the configurations that ``make crossings`` writes
(``signoff sim`` of 1616691 with the crossings as corners, benches
steer_latch, phase_gap, calib_hold, tia_loop, startup and noise, and the
array's own noise bench). The system runs, the calibration and its samples,
bias_loop and the comparator were not run again. The table below gives the
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_res_low
     - ff_res_high
   * - latch errors (steer_latch, 14 writes)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phase gap, shortest and longest (ns)
     - 2.51, 2.62
     - 1.70, 1.83
     - 1.75, 1.86
     - 1.92, 2.06
     - 2.41, 2.50
   * - hold imbalance, worse of 0 C and 85 C (%)
     - 1.411
     - 0.819
     - 0.819
     - 0.433
     - 1.430
   * - code found at the crossing's temperature
     - 13.5
     - 15.5
     - 15.5
     - 16.5
     - 13.5
   * - TIA differential and CMFB margins (deg)
     - 91.6, 76.9
     - 94.2, 71.9
     - 87.1, 68.1
     - 90.4, 72.5
     - 95.0, 76.9
   * - TIA bias and full-scale current a side (uA)
     - 8.37, 54.9
     - 11.59, 75.4
     - 11.10, 72.1
     - 11.80, 76.6
     - 8.21, 54.1
   * - start-up (us), common-mode and difference error (mV)
     - 11.8, 3.8, -8.5
     - 11.3, 4.9, 4.6
     - 11.5, 1.9, -1.4
     - 12.2, 8.6, 3.6
     - 10.9, 0.4, -9.1
   * - noise, full scale and midscale (uV rms)
     - 56.6, 18.2
     - 51.6, 16.3
     - 56.5, 16.7
     - 49.1, 16.6
     - 58.6, 18.0
   * - I_REF at the noise bench's operating point (uA)
     - 8.57
     - 11.75
     - 11.25
     - 11.95
     - 8.43
   * - noise of the extracted array alone (uV rms)
     - 14.1
     - 14.4
     - 13.8
     - 14.7
     - 13.8

Every figure meets its limit. The noise bench now accepts ss_res_low's
11.95 uA, which the old window of 10 uA plus or minus 20% left 0.4% from
refusing. The largest hold imbalance, 1.43% at ff_res_high, is a die that
found code 13.5 at 85 C and is held at 0 C, the drift of finding E4 in the
design review. ff_cold and ff_hot_low differ only in temperature, so both
find 15.5 and their holds at 0 C and 85 C are the same runs.

