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

The figures below come from one run of scripts/crossings.tcl with the array
extracted, made on 22 December 2026, and every block other than gen_array is a
schematic. The calibration samples and the comparator ran as separate
``signoff sim`` calls with the same arguments as the script, so that they
could share the machine with the rest. The bias-line wire loads of
circuits/esstilt.sp went from 0.5 pF to 0.2 pF (commit 58efde4) while the run
was under way: the system runs and the noise runs at ss_hot, ff_cold and
ff_hot_low simulated 0.5 pF, and every run started later (the other noise
runs, calib, startup and the calibration samples) simulated 0.2 pF. The noise
bench at the three corners gave the same figures with both loads.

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
     - 57.2, 18.2
     - no value (see below)
     - 57.0, 16.7
     - 49.6, 16.6
     - no value (see below)
   * - calib, pre-trim, residue (%), code
     - 1.072, 0.208, 13.5
     - 0.572, 0.817, 15.5
     - 0.174, 0.065, 15.5
     - 0.446, 0.197, 16.5
     - no value (see below)
   * - tia_loop, differential and CMFB margin (deg)
     - 97.4, 79.1
     - 92.1, 71.7
     - 86.4, 68.4
     - 88.2, 72.4
     - 102.0, 79.5
   * - bias_loop margin (deg)
     - 72.1
     - 70.9
     - 74.8
     - 71.4
     - 71.6
   * - startup (us)
     - 11.7
     - 11.3
     - 11.5
     - 12.2
     - 10.8
   * - comparator offset sigma, 30 samples (mV)
     - 1.10
     - 1.06
     - 1.10
     - 1.03
     - 1.14
   * - system at 1/2, DC error (% FS)
     -
     -
     - 0.0056, gap 1.54 to 2.02 ns, drain margin 106 mV
     - 0.0019, gap 1.77 to 2.25 ns, drain margin 110 mV
     -

The latch and gap decks at the three corners gave the same writes, with gaps
of 2.01 ns to 2.19 ns at tt, 2.67 ns to 2.88 ns at slow_cold and 1.58 ns to
1.70 ns at fast_hot.

The calibration's 20 mismatch samples (fixed seeds, the kit's mismatch) gave
the codes and residues below. At fast_hot 5 of the 20 samples (1, 4, 6, 15 and
17) stopped on the Icarus shim's time reversal described in section 3 and gave
no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with a figure
     - Final codes
     - Worst residue (%)
   * - slow_cold
     - 20
     - 14.5 to 16.5
     - 0.940
   * - fast_hot
     - 15
     - 14.5 to 16.5
     - 0.668

3. Misses
---------

Three benches gave no figure at a crossing, and five calibration samples gave
none at fast_hot. Each stands in signoff/pending.

- noise at ff_cold: the settling run left every delivering latch at its tap
  and the output at 0.80 V, but Newton failed from its nodesets in the noise
  run, gmin stepping then moved part of the latches, and the bench's own
  check refused the point (OUTP - OUTN -0.42 V against a target of 0.68 V).
  The figure is missing, not wrong.
- noise at ff_res_high: the operating point was the intended one (0.7949 V
  against 0.7949 V), but I_REF was 7.94 uA, outside the 8 uA to 12 uA that
  the bench accepts. High resistors at 85 C take R_REF beyond the 20% window
  of the check.
- calib at ff_res_high: ngspice's Icarus shim reported a time reversal at
  45.7 us and 61.7 us (a rejected time step after the logic had advanced),
  and the bench stops on any ngspice error line. The same error stopped
  samples 1, 4, 6, 15 and 17 of the calibration at fast_hot, each at 45.7 us,
  the end of the first trial slot. The runs at the three corners and the 20
  samples at tt in the whole sign-off did not meet it.
