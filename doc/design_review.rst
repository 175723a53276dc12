.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the design review and what covers them
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work, and again for a second set of cases
after the first circuits. Each finding below gives the failing case, its
severity, the fix that the design carries and the test or run that covers it.
Runs named *system*, *noise*, *calib*, *calib_reset*, *tia_loop*, *bias_loop*,
*comparator* and *startup* are benches of ``signoff run signoff/esstilt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A single-stage TIA loaded by R_F has a loop gain of only gm x R_F, so the
       level at 7/8 falls 1.8% to 3.0% of full scale short.
     - high
     - Two-stage TIA, folded cascode and class-A output with Miller
       compensation. Loop gain at 10 Hz and full scale is printed by
       *tia_loop* (dm_gain_db).
     - *system* at densities 1, 4 and 7, every corner (dc_error_pct).
   * - R2
     - With CLK held, the delivering latches of the noise bench can settle at
       either value or mid-rail, so a wrong circuit reads quiet and passes.
     - high
     - .nodeset on each delivering latch, and the figures are printed only
       after OUTP - OUTN and I_REF have been checked.
     - tests/noise_latch_test.tcl applies tests/faults/noise_half_latches.patch
       to a copy and shows that *noise* then prints no figure.
   * - R3
     - The whole-circuit transient of 650 clocks would not fit the CI time.
     - high
     - One run a density, BS held during the search, TMAX of 20 ns on every
       .tran. No fault is aimed at a system row.
     - ``make slice``, which CI runs before the whole sign-off, times the
       search and 20 switching clocks at tt and slow_cold, and *system* prints
       cpu_s for each run.
   * - R4
     - The P and N stacks had 5 mV of headroom, so drains left saturation in
       the gaps.
     - medium
     - VCM Thevenin resistance 10 kOhm, 77 fF on each generator drain, 30 mV
       of bus movement and 50 mV of margin in each stack.
     - *system* prints drain_margin_mv, the smallest Vds - Vdsat of the far
       pair's generators and cascodes over the density window.
   * - R5
     - The truncating search leaves 0 to 1 step of residue, which costs half of
       it in gain.
     - medium
     - TRIMH adds half a step after the fifth decision, and the verify slot
       measures the residue with TRIMH on.
     - tests/logic/search_tb.sv (TRIMH with the fifth decision, final codes)
       and *calib* (post_pct).
   * - R6
     - The search could start before the bias had settled.
     - medium
     - The start-up row counts from the start of the ramp, and RST_N rises at
       30 us in the system and calibration benches.
     - *startup* (settle_us) and the 30 us release of *system* and *calib*.
   * - R7
     - ngspice's bridge defaults (2.0 V threshold, 1.0 V level) do not suit a
       1.8 V supply.
     - medium
     - Every bridge takes its levels from {vdd} and its threshold at half of it.
     - benches/harness.sp, used by *system*, *calib*, *calib_reset* and
       *startup*; the other decks have no bridge.
   * - R8
     - Each phase line loads 64 cells, so edges slow and skew along it.
     - low
     - phase_gen drives 64 cells a phase, and the gap is measured at the
       switch gates of the farthest cell.
     - *system* prints gap_min_ns and gap_max_ns at the farthest cell of each
       bench. tt (1.62 ns to 2.26 ns) and slow_cold (2.06 ns to 2.96 ns) hold
       the window, fast_hot (1.25 ns to 1.78 ns) does not and is listed.
   * - R9
     - The settling reference was undefined.
     - low
     - Settling is measured against the mean of the run's own 128-clock window
       at 7/8.
     - *system* at density 7 (settle_us), and the settling cases of
       tests/measure_test.tcl.

2. Second review
----------------

A second reading of the plan against the specification found three more
cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The search nulls OUTP - OUTN, which holds the TIA offset as well as the
       net current, and the only residue measure was that same output. A
       large TIA offset would leave a real imbalance of several percent while
       the output reads near zero. Opposite errors of the two benches also
       cancel in the sum.
     - high
     - post_pct and pre_pct are computed from the summed device currents of
       each bench's 32 P and 32 N generators in the verify slot, and the worse
       bench is reported. The net current through R_F is printed beside them
       (post_sum_pct). The model's comparator and TIA offsets wait for the
       model.
     - *calib* at every corner and in 20 mismatch samples. The model part is
       on the pending list.
   * - C2
     - A short reset during operation at the slow corner leaves the output far
       from zero when the first decision is taken 15 clocks later, and the MSB
       is lost, so the residue can exceed 3%.
     - medium
     - After RST_N rises the logic holds TRIM at 16 for one extra 16-clock
       slot before the first trial, so DONE rises 112 clocks after release.
     - tests/logic/search_tb.sv (slot positions) and *calib_reset*, which
       resets from negative full scale at slow_cold (post_pct, at most 3%,
       0.253% in the last run).
   * - C3
     - At full scale one class-A output device is nearly starved, so its
       second pole falls and a margin measured at zero signal is not the
       lowest.
     - medium
     - *tia_loop* measures both loops at zero and at full-scale input current
       and prints the lower margin of each.
     - *tia_loop* at every corner (pm_dm_deg, pm_cm_deg, and the four margins
       by name).
