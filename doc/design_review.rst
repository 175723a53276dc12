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
*comparator*, *startup*, *model*, *logic* and *flow* are benches of
``signoff run signoff/esstilt.toml``.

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
     - The bench settles the circuit at its own corner and takes nodesets for
       the latches and analog nodes from that run. The figures are printed
       only after OUTP - OUTN, the current reaching each input and I_REF have
       been checked (finding B4).
     - tests/noise_latch_test.tcl applies
       tests/faults/noise_settle_wrong_taps.patch to a copy and shows that
       *noise* then prints no figure.
   * - R3
     - The whole-circuit transient of 650 clocks would not fit the CI time.
     - high
     - One run a density at each corner, seven runs side by side. The analog
       clock and BS are held during the search, except that the run at 7/8
       starts its 1/8 stream 40 clocks before DONE, while the phases are
       still parked. The system bench runs with a TMAX of 500 ns and device
       bypass, and loosens xtrtol to 14 only after a stop that follows the
       last decision. No fault is aimed at a system row.
     - *system* prints cpu_s for each run, 1,065 s to 1,502 s of ngspice
       CPU in the clean-clone CI run of 29e2177, which took 3,947 s of wall
       time in all, so the specification's aim of 30 minutes is still not
       met and stands in the pending list. ``make slice`` (outside CI) times
       the search and 20 switching clocks at each corner, with the bench's
       own step control beside the plain one.
   * - R4
     - The P and N stacks had 5 mV of headroom, so drains left saturation in
       the gaps.
     - medium
     - VCM Thevenin resistance 10 kOhm, 77 fF on each generator drain, 30 mV
       of bus movement and 50 mV of margin in each stack.
     - *system* prints drain_margin_mv, the smallest Vds - Vdsat of the
       generators and cascodes of pairs 0, 15, 16 and 31 of both benches over
       the density window (finding B9).
   * - R5
     - The truncating search leaves 0 to 1 step of residue, which costs half of
       it in gain.
     - medium
     - TRIMH adds half a step after the fifth decision, and the verify slot
       measures the residue with TRIMH on.
     - *logic* (TRIMH with the fifth decision, final codes against the
       model's currents, the residue within half a step after TRIMH) and
       *calib* (post_pct).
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
       bench, and benches/phase_gap.sp measures them at every corner and
       crossing (finding B3).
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
       (post_sum_pct). The model's 1,000 search draws take the comparator's
       and the TIA's offsets from their block mismatch runs at the same
       corner (finding B6), so the model's residue holds them too.
     - *calib* at every corner and in 20 mismatch samples, and *model* at
       every corner (cal_worst_pct, 1.31% at tt in the *model run* of
       081f917).
   * - C2
     - A short reset during operation at the slow corner leaves the output far
       from zero when the first decision is taken 15 clocks later, and the MSB
       is lost, so the residue can exceed 3%.
     - medium
     - After RST_N rises the logic holds TRIM at 16 for one extra 16-clock
       slot before the first trial, so DONE rises 112 clocks after release.
     - *logic* (slot positions, resets at both full scales ending on the
       code of a clean start) and *calib_reset* at slow_cold, which runs the
       search, holds the output at negative full scale with the analog clock
       running for 16 us, pulses RST_N low for 100 ns and searches again.
       post_pct was 0.384% in the clean-clone CI run of 29e2177 (at most
       3%).
   * - C3
     - At full scale one class-A output device is nearly starved, so its
       second pole falls and a margin measured at zero signal is not the
       lowest.
     - medium
     - *tia_loop* measures both loops at zero and at full-scale input current
       and prints the lower margin of each, at the circuit's own bias and
       full scale (finding E3).
     - *tia_loop* at every corner (pm_dm_deg, pm_cm_deg, and the four margins
       by name).

3. Review of the first build
----------------------------

The landed first build was read as a design review would read it (netlists,
benches and a clean-clone CI run), and the plan of the corners and the layout
was reviewed again. Each finding below was run on the bench named beside it.
Figures marked *whole run* are from ``signoff run signoff/esstilt.toml`` with
the extracted array (the clean-clone CI run of commit f1cc701), and those marked
*crossings* from ``make crossings`` (doc/crossings.rst). Findings B6 and B8 were
closed with the model, and their figures marked *model run* are from
``signoff sim signoff/esstilt.toml model`` of commit 081f917 at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The tap latch wrote against an always-on keeper. At ss, 1.71 V and
       0 C the input gate lost the fight, so latches holding 1 could not take
       0 and the DC level missed by 9% to 49% of full scale.
     - high
     - The keeper is a transmission gate from DN to LX that conducts only
       while the cell's own phase is high, when the input gate is off, so a
       write never meets an opposing device (doc/failures.rst, entries 10
       and 12).
     - benches/steer_latch.sp writes and holds both values at every corner
       and crossing (*crossings*). *system* at slow_cold, densities 1, 4 and
       7 (*whole run*): 0.179%, 0.026% and 0.258% of full scale, settling
       21.5 us, 0.498 mA at 1/2.
   * - B2
     - The noise nodesets came from a committed tt operating point, and at
       slow_cold the midscale point landed at 0.789 V, so the row had no
       value.
     - high
     - *noise* settles the circuit at its own corner in the same run and
       sets a nodeset on every node voltage of that settling run, so the
       operating point converges with no gmin stepping. The nodeset files and
       their script are gone (doc/failures.rst, entries 13 and 18).
     - *noise* at every corner (*whole run*): 53.3, 52.3 and 55.7 uV rms at
       full scale at tt, slow_cold and fast_hot, each after its own settling
       run; at all five crossings as well (*crossings*), 49.1 to 58.6 uV
       rms.
   * - B3
     - The data switches took their gates through a decode gate and the VCM
       switches took the phase lines directly, so each cell saw the gap
       plus or minus 0.32 ns, and fast_hot gave 1.25 ns.
     - medium
     - The VCM switch gates GPV and GNV are copies of the B-side decode gates
       with the data input tied, so all four switch gates of a cell see one
       delay, and the gap resistors of phase_gen are 18 um long. The 3 ns
       ceiling, worked at each corner's own generator current against the
       drain capacitance measured in the same deck with the array extracted,
       is 3.33 ns at the tightest case (ss devices with low resistors,
       2.40 uA, 80.4 fF) and 3.49 ns at fast_hot. There the gap itself is
       2.0 ns and 1.7 ns, and the drain moves 64 mV and 53 mV.
     - benches/phase_gap.sp with 64 steer cells and the line wires, at every
       corner and crossing (*crossings*): the window holds everywhere, 1.58 ns
       to 1.70 ns at fast_hot and 2.67 ns to 2.87 ns at slow_cold. *system*
       reads every gap at the two far cells and prints gap_min_ns,
       gap_max_ns and gap_step_ns, the longest time step over a gap edge.
       Whole runs read 1.29 ns at fast_hot (*whole run*, density 1/2) and
       1.33 ns (CI of 6c802f2) with the plain clock, and 1.40 ns with
       the clock ramps of the third attempt (``signoff sim`` of c774d7b at
       density 1/2, longest step 0.75 ns). The gap deck is now a bench of
       CI with its own rows at every corner (finding E8), which close the
       item.
   * - B4
     - The noise bench checked full scale against 0.8 V within 16 mV, which a
       pre-trim imbalance of 4% moves out of the band, so a good die could
       print no figure.
     - medium
     - Full scale is checked against R_F, read from the operating point,
       times the delivering bench's summed P and N currents, read on each
       pair's switches. The current into A less the current into B must also
       equal the taps' signed sum within 1% of full scale, which catches a
       latch at the wrong level or at mid-rail.
     - *noise* prints op_vdiff_fs beside op_target_fs (*whole run*), and
       tests/noise_latch_test.tcl shows the refusal of a wrong latch pattern.
   * - B5
     - CI took 45 to 56 minutes. ``make slice`` ran in CI and repeated what
       the system runs measure, and device bypass had not been judged.
     - medium
     - ``make slice`` is a make target outside CI. Device bypass is on in the
       system deck after 20-clock slices at tt, slow_cold and fast_hot.
       A tolerance of reltol=2e-3 cut a further 13% but moved the search's
       final code at tt from 15.5 to 17.5, so it was not adopted.
     - doc/speed.rst records the slices, the CPU of every bench and of CI,
       and names the largest remaining cost.
   * - B5b
     - Nine runs side by side filled the memory, and a killed bench said only
       that ngspice failed.
     - medium
     - A run with the extracted array holds 2.62 GB, so CI runs seven at a
       time (doc/failures.rst, entry 15). A bench whose ngspice is killed
       says so.
     - tests/bench_test.tcl kills an ngspice run and checks the message.
       doc/speed.rst gives the memory of the whole run.
   * - B6
     - Block runs through the sign-off header carry no mismatch, since
       signoff loads the kit's mismatch only for rows with samples, so the
       model's 1,000 draws would land on one code. A hand-written mismatch
       section of the model library would load nominal resistors and
       capacitors at every corner.
     - high
     - The model bench writes a copy of the header with MC_MM_SWITCH=1 and
       the fixed seed 20261221. One run of it holds six copies of bias,
       trim_dac and one extracted gen_array, ten TIA copies on their own
       bias blocks and ten comparators, and the kit draws mismatch per
       instance, so each copy is one die. One more bias and TIA copy sits in
       a subcircuit declared with MC_MM_SWITCH=0, which makes every device
       under it nominal inside the same run. Its I_REF and R_F must equal
       the plain header's within 0.1%, and a unit, trim weight, comparator
       or TIA sigma of zero fails the bench.
     - *model* at every corner: check_iref_pct and check_rf_pct, and the
       sigmas it prints (tt *model run*: I_REF -0.0002%, R_F 0, unit sigma
       1.17% P and 0.62% N, comparator 0.85 mV, TIA 1.70 mV).
       tests/blocks_test.tcl refuses a header without the switch or the
       seed line.
   * - B7
     - Splitting each generator into two W=2 fingers for a per-tap centroid
       moves the extracted devices into another model bin, which LVS does
       not see.
     - high
     - Every unit of layout/gen_array.tcl is one W=4 finger. The rows are
       N P P N N P P N, mirrored about the middle, inside a ring of 72 tied
       dummies, so the bench's P total and N total share the centroid.
     - ``signoff run signoff/gen_array.toml``: DRC, LVS (128 devices, 70
       ports) and the noise row with the array extracted.
   * - B8
     - A time-domain tilt record cannot fit in CI, since the mirror rings up
       over 45 ms and its noise bandwidth is about 11 Hz.
     - medium
     - tilt_mdeg is the model's own output density at full scale (the one
       its record program writes) times the mirror's squared response and
       (13 degrees / 0.8 V) squared, integrated from 10 Hz to 50 kHz on
       40,000 points spaced in log. A 16 ms record of the model at full
       scale checks its time-domain noise against the same density from
       2 kHz to 50 kHz, and the bench prints no tilt figure if it disagrees.
       Below 2 kHz the density is not checked by a record.
     - *model* at every corner: noise_check_low and noise_check_high, and
       tilt_mdeg (tt *model run*: 0.95, 1.03 and 2.66 mdeg rms).
       tests/spectrum_test.tcl checks the mirror's noise bandwidth of
       pi f0 Q / 2 and the density interpolation.
   * - B9
     - The drain margin was printed for the far pair only.
     - low
     - *system* reads the devices of pairs 0, 15, 16 and 31 of both benches
       by their terminals, so that the extracted array's renumbered devices
       are found.
     - *system* drain_margin_mv at every corner (*whole run*), in the
       datasheet.
   * - B10
     - The search landed on 15.5 at tt, 19.5 at slow_cold and 8.5 at
       fast_hot, leaving 4.25% of the trim range at fast_hot.
     - medium
     - The N master is one level of 23 separate W=4 devices in the unit's
       model bin (doc/failures.rst, entry 14).
     - *calib* at every corner (*whole run*): final code 15.5 at all three corners, pre-trim imbalance 0.059%, 0.112% and
       0.165%, residue 0.315%, 0.385% and 0.076%. ``make crossings``
       (commit c774d7b, bias at 10 uA) ran the 20 mismatch samples at
       slow_cold and fast_hot as well: every sample gave a figure, final codes
       14.5 to 16.5 and 13.5 to 16.5, worst residue 0.962% and 1.145%
       (doc/crossings.rst).

4. Review of the second build
-----------------------------

The second build (every transistor row met at three corners with the array
extracted) was read as a design review would read it, from its netlists,
layout script, benches and a clean-clone CI run of commit 1448746. Figures
marked *CI* are from the clean-clone CI run of commit a3c6104 (``bash
.ci/run``, both configurations), and slices from ``make slice`` runs
(doc/speed.rst, section 7).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - CI of f1cc701 took 6,464 s of wall time and 35,583 s of CPU, nine
       system runs made four fifths of it in two waves, and the array's
       whole-circuit noise runs followed on their own.
     - high
     - The system bench runs with a TMAX of 500 ns and loosens xtrtol from
       7 to 14 only from a stop after the search's last decision. CI runs
       both configurations in one schedule, the models configuration with as
       many jobs as leave 2 GB free (7 on 8 cores and 23 GB).
     - Slices at tt, slow_cold and fast_hot took 61.9%, 62.3% and 65.3% (a
       second wave 63.8%) of the CPU of 1448746's slices beside them, with
       the code unchanged and the level within 0.05 mV of the plain slices;
       the aim of 50% is not met. *CI*: 3,427 s of wall time and 20,317 s of
       CPU, every dc_error_pct within 0.012% of full scale and every
       settle_us equal to those of 1448746's figures. The aim of 12,000 s of
       CPU is not met (doc/speed.rst).
   * - E2
     - The array's configuration judged its noise row on a whole-circuit
       bench of seven schematic blocks, so the row could never pass.
     - medium
     - benches/array_noise.sp holds the extracted array alone at full scale,
       outputs at VDD/2, bias lines from noiseless sources set to the levels
       of unit-sized reference devices at 2 uA, and the output current through
       a noiseless R_F and the 100 kHz pole. The whole-circuit row stays in
       the models configuration.
     - ``signoff run signoff/gen_array.toml`` (*CI*): SIGNOFF PASS, 14.3,
       14.7 and 13.8 uV rms at tt, slow_cold and fast_hot (limit 150).
   * - E3
     - tia_loop took its bias and full scale from fixed ideal sources, 11%
       short of the circuit's full scale at fast_hot.
     - medium
     - The bias block with V_REF and trim code 16 biases the TIA, and each
       input carries 0.4 V over R_F read at the operating point.
     - *tia_loop* (*CI*): differential margins 94.2, 96.1 and 89.8 degrees
       and CMFB margins 75.6, 79.7 and 69.6 degrees, at bias currents of
       9.8, 8.8 and 11.1 uA. The Miller fault is still caught at every
       corner.
   * - E4
     - The balance drifts with temperature after the search, and no row
       covered a die trimmed cold and run hot.
     - medium
     - The calib_hold bench runs the search at the corner's temperature,
       holds the found code at 0 C and at 85 C on the same corner, and
       prints the worse imbalance (own row, at most 3%).
     - *calib_hold* (*CI*): 0.650%, 0.823% and 0.852% at tt, slow_cold and
       fast_hot, code 15.5 at each.
   * - E5
     - GNA pulled down through two W=0.42 devices in series, so N to A
       turned off later than its neighbours.
     - low
     - The stack is three W=0.84 devices, which matches a single W=0.42
       pull-down (doc/failures.rst, entry 26).
     - *phase_gap* (*CI*): shortest gaps unchanged, longest 0.03 ns to
       0.04 ns longer.
   * - E6
     - The start-up bench checked only that its signals stopped moving.
     - low
     - It also checks the output common mode against VDD/2 and the
       difference against zero within 16 mV, and V(RREF) within 1% of V_REF.
     - *startup* (*CI*): 4.8, 7.9 and 0.8 mV of common-mode error,
       V(RREF) 0.4993 V to 0.4994 V. tests/measure_test.tcl refuses outputs
       at VSS, a bad level first or last, and a missing value.
   * - E7
     - The noise bench refused I_REF outside 10 uA plus or minus 20%, 0.4%
       from refusing a good die at ss with low resistors.
     - low
     - I_REF is compared with V(VREF) / R_REF of the same operating point,
       within 1%.
     - *noise* (*CI*): 53.3, 52.3 and 55.7 uV rms, unchanged, and the
       crossings (doc/crossings.rst).
   * - E8
     - Whole system runs read the gap at fast_hot over steps of up to
       0.75 ns, which cannot decide a 1.5 ns floor.
     - medium
     - benches/phase_gap.sp, at a 0.1 ns step limit, is a bench of CI with
       rows of the project's own (shortest gap at least 1.5 ns, longest at
       most 3 ns) at every corner. The system bench still prints its reading
       with gap_step_ns, but with xtrtol 14 after the search its steps over
       the gap edges reach 2.9 ns, so that reading decides nothing.
     - *phase_gap* (*CI*): 2.05 to 2.19 ns at tt, 2.73 to 2.88 ns at
       slow_cold, 1.62 to 1.71 ns at fast_hot.
   * - E9
     - P units sat 0.50 um from the n-well edge, and the supplies were fed
       from the left straps only.
     - low
     - Every P diffusion is at least 2 um inside its well, and VDD and VSS
       are ports on the straps at both ends. The array grew from 8,088 um2
       to 8,897 um2.
     - ``signoff run signoff/gen_array.toml`` (*CI*): DRC clean, LVS match,
       the floating-dummy fault caught by LVS. The supply slope is not
       simulated, since the extraction is capacitance only.
   * - E10
     - The failure notes gave the wrong sign for the 4.25 um master
       fingers, and the plan gave 16 clocks of settling where the logic
       decides after 15.
     - low
     - doc/failures.rst, entry 17, now says that they fell 1.15% short, and
       the datasheet's search table gives 15 clocks of settling before the
       comparator clock.
     - Read against circuits/bias.sp and rtl/esstilt_logic.sv.
   * - E11
     - The search's code moved with the step control (14.5, 11.5, 25.5 and
       20.5 with looser settings at tt).
     - high
     - A run of the search with chgtol=1e-13 showed the StrongARM
       regenerating within two steps and deciding wrongly at -15.8 mV,
       while CMP and the logic's sampling were sound (doc/failures.rst, entry
       22). Looser control acts only after a stop that follows the last
       decision.
     - The search alone with xtrtol 3.5 took the same five decisions as the
       plain slices at all three corners, the output before each within
       0.16 mV, and the adopted TMAX of 500 ns left every decision and code
       15.5 at all three corners (doc/speed.rst, section 7). *CI*: code 15.5
       in every system run, and in calib and calib_hold at each corner.


5. Review of the logic and its flow
-----------------------------------

The logic, its benches and the flow's script and constraints were read as a
design review would read them, together with the runs of the logic bench,
the reset test and the flow. Figures marked *CI* are from the clean-clone CI
run of commit 4c4e55d.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - An unknown CMP at a decision is taken as a high one, because the
       search clears its bit only on a known low, so an unknown comparator
       would leave a wrong code and no unknown output.
     - low
     - None in the logic. The comparator evaluates in the 16th clock of
       every trial slot, from the edge before the decision, and its SR latch then
       holds a known level.
     - *logic*: the reset test holds CMP unknown until the first CMPCLK and
       counts the unknown output bits, and the bench checks every decision.
   * - L2
     - A constraint that names no port (a misspelt BS) is dropped with a
       warning, and the stock flow still finishes with exit status 0 and
       positive slack, so an input can go unconstrained unseen.
     - medium
     - The flow bench fails on any STA warning in the steps' logs and on any
       warning of check_setup (doc/failures.rst, entry 33).
     - tests/flow_test.tcl (a timer warning and a check_setup warning must
       fail) and *flow*.
   * - L3
     - The stock flow's metrics and final report give the worse corner's
       setup and hold slack alone, so neither corner's own figure is
       reported.
     - medium
     - The flow's final-report hook writes report_checks of both path
       groups at each corner in the flow's own final session, and the
       reader checks the worse corner against the flow's own metrics.
     - tests/flow_test.tcl (each check group worse at one corner, in both
       orders) and *flow*.
   * - L4
     - RST_N is released without relation to CLK, so registers can leave
       reset one edge apart.
     - low
     - None needed, since the first edge after the release changes only the
       slot counter's low bit and the first FIR bit. The constraints bound
       the release to 50 ns, a tenth of a period.
     - *flow* (the bound is timed at both corners) and *logic* (releases
       and resets off the clock edges).

6. Review of the third build
----------------------------

The third build was read as a design review would read it, with a
clean-clone CI run of commit 4a1f9c8. The five findings below are taken into
the design. The other five (T1, T2, T5, T6 and T9: the calibration's own
offsets, a running clock during the search, the model's second harmonic and
noise slope, and the agreement at one code) are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T3
     - ``make system`` passed ``--at density=1,4,7``, which signoff sim
       merges into every row, so the settling and supply rows were demanded
       at densities where they are not measured and the main job always
       ended with an error.
     - high
     - The target gives no ``--at``, so each row keeps its own densities
       (doc/failures.rst, entry 34).
     - ``make system`` on a fresh clone of 4a1f9c8 with the new target:
       three runs, every row met, status 0.
   * - T4
     - The datasheet gave no conditions for its figures: no output load,
       VREF noise or accuracy, BS or CMP timing, supply-to-reset delay or
       total area.
     - high
     - A table of operating conditions in datasheet section 4, with the VREF
       noise that the noise row allows at fast_hot (85 uV rms at any
       spectrum, 88 uV rms if white), the supply current in reset and during
       the search, and an area estimate of 0.33 mm2 with the MIM capacitors.
       The logic's constraints now time CMP at 70 ns, the comparator bench's
       60 ns and 10 ns for CMPCLK's path.
     - The records of the CI run of 29e2177, and one .ac run of the noise
       bench's full-scale deck at fast_hot, outside CI, for the gain from
       VREF (datasheet section 4).
   * - T7
     - CI did not fit its limit on a slower machine: the model fault reran
       the whole model bench at three corners, and each system run made the
       model's full block runs after its transient.
     - high
     - The model fault is aimed at the model_search bench, which runs the
       model's search on the nominal die of block runs without noise or
       activation, under its own row. The system bench's agreement record
       takes no noise and no activation delays, so its block runs leave out
       the noise analyses and the activation run (doc/failures.rst, entry
       35), and the first operating point of the array run gives code 16's
       sums.
     - The clean-clone CI run of b2bc964: the fault caught by
       model_search_nominal at 7.67% to 7.94% in 38 s of fault time (931 s
       in the CI run of 29e2177), the part after each system transient 1.5%
       to 2.0% of the run's CPU, every transistor figure unchanged and the
       agreement within 0.0001% of full scale of before, and 2,436 s of wall
       time, 0.67 of the ratio of 4a1f9c8, and 0.72, 0.73, 0.698, 0.701 and
       0.725 in the CI runs of 3483615, f10b9f9, b6b2dcd, 1bd271a and
       b348a70 (doc/speed.rst, section 13).
   * - T8
     - The flow reports were read less strictly than the rows claimed.
     - medium
     - route_violations sums the router's, antenna, slew, capacitance and
       fanout counts, each required. Every endpoint line must hold its three
       numbers with the slack their difference, and every corner the same
       path groups. ss_100C_1v60 is timed as the slow_hot corner under its
       own row, and CAL's output delay stands on its own lines against the
       rising edge.
     - 36 cases of tests/flow_test.tcl, among them a missing count, a lost
       column, a wrong difference and a missing group, and the flow bench in
       the clean-clone CI run of b2bc964 (0 violations of each kind, slack
       0.761, 0.727 and 0.225 ns).
   * - T10
     - Documentation slips: CMPCLK placed in the 15th clock of a slot, 113
       registers, a table without its sentence, DONE missing from the block
       diagram, ``patch`` missing from the tool list, a comparison with
       37f22fc that had no logic or flow rows, the blocks table's missing
       current column, rows R3 and C2, and three plot captions.
     - low
     - Corrected: CMPCLK in the 16th clock (datasheet section 3.2, the logic
       bench's message and L1), 112 registers of which 81 remain after the
       flow, the README's block diagram, tool list, repository table and
       comparison, the blocks table's current column (from the records of
       the CI run of 29e2177), rows R3 and C2, and the captions of the
       layout, step and tilt plots.
     - Read against rtl/esstilt_logic.sv and the logic bench's check of
       each CMPCLK pulse (rising edges 31 + 16k to 32 + 16k). The captions
       were read against scripts/plots.tcl, layout/plot.py and the built
       layout, and the tilt figures against the model's densities in the CI
       run of 29e2177.
