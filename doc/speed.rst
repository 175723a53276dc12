.. ----------------------------------------------------------------------------
.. speed.rst  CPU time and memory of the benches and of CI
.. ----------------------------------------------------------------------------

Run time and memory
===================

1. Where the time goes
----------------------

The whole-circuit system transient sets the length of CI. A run ramps the
supply, searches for 112 clocks with the phases parked and then switches for
about 190 clocks, and the switching clocks cost nearly all of its CPU. A
rusage of the first build at tt gave about 111 time points a switching clock,
half of them within 25 ns of a clock edge, 4 Newton iterations a point and 69%
of the analysis in device loads. Nine system runs (three densities at three
corners) make up about four fifths of the CPU of CI.

The table below gives ``make slice`` figures of commit 1448746 (the search and
20 switching clocks at density 1/2), six slices side by side on 8 cores, read
from ``rusage all`` before and after the transient and from the record's own
time points. A point counts as near an edge when it falls in the 5 ns after
either clock edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ngspice CPU (s)
     - 337
     - 341
     - 299
   * - time points in the search, up to DONE
     - 2,107
     - 2,097
     - 2,074
   * - time points a switching clock
     - 120.2
     - 126.9
     - 119.4
   * - of which near the two clock edges
     - 83.8
     - 84.6
     - 84.8
   * - Newton iterations a time point
     - 4.82
     - 4.69
     - 4.22
   * - rejected time points in the slice
     - 783
     - 828
     - 709
   * - program size before the transient (MB)
     - 2,551
     - 2,551
     - 2,551
   * - program size after the transient, and largest (MB)
     - 2,576, 2,660
     - 2,576, 2,661
     - 2,576, 2,660

The memory is taken while the netlist is read and expanded, not during the
transient, so ``esave none``, tried on the slices of attempt 1 below, changed
it by under 2 MB and is not used. Of the time, a search point costs about
0.05 s and a switching point about 0.09 s (the two solved from the plain and
attempt 1 slices at tt).

2. Simulator settings
---------------------

The slices below are ``make slice`` runs (supply ramp, search and 20 switching
clocks at density 1/2), one ngspice thread each with at most six runs on the
machine's 8 cores, before the latch of steer was redesigned. The level is the
mean of the last ten clocks of OUTP - OUTN.

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - CPU (s)
     - Time points
     - Level (V)
   * - default (KLU, trtol 7)
     - tt
     - 368.7 (memory full)
     - 4,481
     - -0.495715
   * - bypass=1
     - tt
     - 199.0
     - 4,486
     - -0.495649
   * - bypass=1, vntol=1e-5, abstol=1e-11
     - tt
     - 213.4
     - 4,463
     - -0.495400
   * - bypass=1, reltol=2e-3
     - tt
     - 172.9
     - 3,894
     - -0.497807
   * - default
     - fast_hot
     - 283.0
     - 4,535
     - -0.486260
   * - bypass=1
     - fast_hot
     - 213.7
     - 4,514
     - -0.486211
   * - default
     - slow_cold
     - 284.0
     - 4,628
     - -0.293923
   * - bypass=1
     - slow_cold
     - 210.3
     - 4,619
     - -0.310772

The default run at tt shared the machine with runs that had filled its memory
(31 s of system time), so its CPU is not a clean figure. Device bypass takes
about a quarter off at fast_hot and slow_cold, and the levels at tt and
fast_hot agree within 0.07 mV, so the system deck uses it. At slow_cold the old latch was
still stuck in a ratioed fight, and the two levels differ by 17 mV there.
With the new latch, a slice at slow_cold without bypass and the same span of
the whole run's slow_cold record at 1/2 with bypass agree within 0.12 mV
(-0.497558 V and -0.497675 V over the last ten clocks), so bypass holds at all
three corners. A relative tolerance of 2e-3 cut another 13% but moved the
search's final code at tt from 15.5 to 17.5, so the search is sensitive to it
and it is not used. Looser absolute tolerances gave nothing.

3. Benches and CI
-----------------

The table below gives the ngspice CPU of each command bench in the whole run
of signoff/esstilt.toml at commit 0e4711a, with the extracted array, seven
simulations at a time on 8 cores. The deck benches (comparator, tia_loop,
bias_loop) print no CPU time and take seconds each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (s)
   * - system, tt, densities 1, 4, 7
     - 3
     - 1,971, 1,939, 2,141
   * - system, slow_cold, densities 1, 4, 7
     - 3
     - 2,056, 1,976, 2,152
   * - system, fast_hot, densities 1, 4, 7
     - 3
     - 1,702, 1,621, 1,917
   * - noise (settling, operating point and .noise, two variants)
     - 3
     - 1,024
   * - calib, three corners and 20 samples
     - 23
     - 1,939
   * - calib_reset
     - 1
     - 665
   * - startup
     - 3
     - 122

The nine system runs took 17,474 s of 21,224 s, and the spec check 4,101 s of
wall time, with the crossings of ``make crossings`` sharing the machine in its
last 15 minutes. Bypass saved about a quarter a run, but the redesigned steer
cell has six more devices, all of which switch with the phases, and a system
run at tt still costs about 2,000 s. The largest remaining cost is therefore
the switching clocks of the system runs, about 110 time points each with all
64 steer cells and phase_gen moving. The next lever is that cost itself: the
time step restarts at about 1 ps at each source and bridge breakpoint near a
clock edge, and the tap bridges switch at the same edges as the phases.

The CPU of each CI run (the children of .ci/run, from the shell's own times)
is recorded below.

.. list-table::
   :header-rows: 1

   * - CI run
     - Wall time (s)
     - CPU (s)
   * - clean clone of the first build (before this record was kept)
     - 2,674
     - not recorded
   * - clean clone of commit 6c802f2 (extracted array, seven at a time)
     - 4,673
     - 23,644
   * - clean clone of commit e88f7fb
     - 4,473
     - not recorded
   * - landing run of commit c774d7b
     - 3,792
     - not kept
   * - clean clone of commit 70898f0 (slower machine, two runs timed out,
       stopped by hand)
     - about 4,900 when stopped
     - not recorded
   * - clean clone of commit f1cc701 (same slower machine)
     - 6,464
     - 35,583
   * - clean clone of commit a3c6104 (step control after the search, both
       configurations in one schedule)
     - 3,427
     - 20,317

In the run of commit 6c802f2 the nine system runs took 17,133 s of the
23,644 s, and the machine kept at least 5.5 GB free. The aim of at most
12,000 s of CPU is not met, nor the aim of 30 minutes of wall time. On a machine with 2 cores CI
would take about three hours, over its 120-minute limit.

4. Memory
---------

A whole-circuit ngspice run with the extracted array holds 2.62 GB of
anonymous memory, against 2.25 GB with the schematic array. The first whole
run with the extraction ran nine side by side, which left under 0.5 GB free,
and the kernel stopped three of them (doc/failures.rst, entry 15). With seven
at a time the machine used 18.5 GB of 23 GB and kept 5.5 GB free throughout
(sampled every 15 s), so CI and ``make crossings`` run seven at a time.

5. Clock ramps with corners
---------------------------

For one commit (b6b544f to c774d7b) the analog clock's ramps had a corner
every 0.25 ns (doc/failures.rst, entry 16). In 20-clock system slices at
density 4 that cost about 37 more time points a switching clock, and 30 s
more CPU at fast_hot (293 s against 263 s), 5 s at slow_cold and 14 s at ss,
0 C, 1.71 V with low passives. ``signoff sim`` of
c774d7b at density 4, four runs beside ``make crossings`` (seven simulations
on the machine), gave 2,885 s at fast_hot, 3,098 s at slow_cold, 2,931 s at
ff, 1.71 V, 85 C with low passives and 2,988 s at ss, 0 C, 1.71 V with low
passives. With the plain clock, the clean-clone CI run of 70898f0 on the same
machine, seven at a time, gave 3,065 s to 3,549 s (section 6), so on this
machine the load, not the clock, set most of that CPU. The corners still read
the gap at fast_hot short of 1.5 ns (1.40 ns against 1.29 ns with the plain
clock, both at density 1/2), so the plain clock is back. The landing CI run of c774d7b passed in 3,792 s of wall time on the
machine that ran it; its CPU and its figures were not kept.

6. A slower machine
-------------------

The clean-clone CI run of 70898f0 ran on a machine of 8 cores (AMD EPYC, 8
MiB of L3 cache) whose system runs, seven at a time, took 3,065 s to 3,549 s
of CPU each against 1,621 s to 2,152 s in the whole run of 0e4711a, and
whose calibration runs took 118 s to 192 s each (CI run of f1cc701) against
84 s on average in that run. Why every whole-circuit run costs more here was
not measured: the machine differs, and so does the circuit since 0e4711a
(the bias at 10 uA of fa5c32c). The runs at
density 7 at tt and slow_cold passed the bench's time-out of 60 minutes and
were stopped, so that CI run failed; it was stopped by hand after the first
seven system runs and the calibration runs, and its CPU was not recorded. The
system bench's time-out is now 90 minutes. The clean-clone CI run of f1cc701
on the same machine passed in 6,464 s of wall time with 35,583 s of CPU; its
nine system runs took 2,416 s to 3,472 s each (27,179 s), the seven of the
first wave 45 to 61 minutes of wall time each and the last two, with fewer
runs beside them, about 45 each. That is close to CI's 120-minute limit and three
times the aim of 12,000 s of CPU, which is not met, so the cost of a system
run is the next thing to cut: its switching clocks, with
the time step restarting at about 1 ps at the clock's ramp and at each
bridge edge.

7. Step control after the search
--------------------------------

A looser truncation-error control takes fewer steps through each switching
burst, but it moved the search's decisions (doc/failures.rst, entry 22). The
system bench therefore stops 6.5 us after the last decision of the search
and 0.5 us before the analog clock starts, and resumes with a larger xtrtol, which
ngspice applies on the resume. An ``option chgtol`` or ``option reltol``
given at the stop is not applied, because the resumed analysis keeps the
tolerances of its start. The TMAX of the whole run is raised too, which
thins the search, where nothing switches.

Each attempt below was a set of ``make slice`` runs beside slices of commit
1448746 in the same wave on this 8-core machine, since one slice of 1448746
took 299 s to 336 s at fast_hot from wave to wave. The level is the mean of
OUTP - OUTN over the last ten clocks, against the plain slice of the same
circuit (1448746 for attempt 1, and the commit with the matched GNA pull-down
for the others, whose plain slices differ from 1448746 by 0.05 mV, 0.13 mV and
0.03 mV at tt, slow_cold and fast_hot).

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - CPU (s)
     - Share of 1448746
     - Points a switching clock
     - Search points
     - Code
     - Level from plain (mV)
   * - attempt 1: TMAX 200 ns, xtrtol 14 after the search
     - tt, slow_cold, fast_hot
     - 221, 224, 197
     - 65.5%, 65.7%, 65.8%
     - 93.2, 94.0, 83.8
     - 882, 884, 844
     - 15.5
     - 0.12, 0.08, 0.07
   * - attempt 2: TMAX 500 ns, xtrtol 14 after the search (adopted)
     - tt, slow_cold, fast_hot
     - 229, 234, 219 and 183
     - 61.9%, 62.3%, 65.3% and 63.8%
     - 91.4, 93.5, 84.7
     - 649, 646, 631
     - 15.5
     - 0.03, 0.01, 0.05
   * - attempt 3: TMAX 500 ns, xtrtol 20 after the search
     - tt, slow_cold, fast_hot
     - 204, 248, 196
     - 55.3%, 63.7%, 60.1%
     - 79.7, 87.0, 75.3
     - 649, 642, 631
     - 15.5
     - 0.13, 0.01, 0.09
   * - TMAX 500 ns, xtrtol 17 after the search
     - tt, slow_cold, fast_hot
     - 214, 210, 209
     - 61.9%, 62.3%, 67.1%
     - 85.0, 91.6, 89.4
     - 649, 651, 631
     - 15.5
     - 0.13, 0.10, 0.07
   * - TMAX 1 us, xtrtol 14 after the search
     - fast_hot
     - 226
     - 68.5%
     - 84.5
     - 575
     - 15.5
     - 0.06

Attempt 2 is the system bench's setting. It is the only one whose levels lie
within 0.1 mV of the plain slices at every corner, and it meets the 65% of
the slices of 1448746 at tt and slow_cold. At fast_hot it took 65.3% in one
wave and 63.8% in a second, so the 65% bar is met there in one of two waves
only. No setting reached the aim of 50%. Past xtrtol 14 the switching clocks
do not grow cheaper in step with the tolerance (xtrtol 17 took more points
than 14 at fast_hot), and TMAX beyond 500 ns thins the search no further than
its events allow.

The search keeps its decisions under the adopted TMAX. The output difference
before each of the five decisions, read from the slices, lies within 0.16 mV
of the plain slice at every corner, and every decision and the final code 15.5
are the same. The first decision falls within about 1 mV of the comparator's
threshold at every corner (from -1.3 mV to +1.0 mV, where the comparator
reads low, against +2.6 mV for the smallest input read high), so it is the
decision most exposed to integration error.

The plain control is itself converged through the search. The search alone
with xtrtol 3.5 from the start took the same five decisions as the plain
slices at all three corners, with the output before each within 0.16 mV, as
the table below gives (output difference in mV, mean of the clock before
CMPCLK rises).

.. list-table::
   :header-rows: 1

   * - Run
     - Decision 1
     - 2
     - 3
     - 4
     - 5
     - Code
   * - tt, plain
     - 0.544
     - 32.239
     - 16.808
     - 8.634
     - 4.607
     - 15.5
   * - tt, xtrtol 3.5
     - 0.580
     - 32.328
     - 16.799
     - 8.650
     - 4.585
     - 15.5
   * - slow_cold, plain
     - 1.018
     - 32.163
     - 17.465
     - 9.310
     - 5.231
     - 15.5
   * - slow_cold, xtrtol 3.5
     - 0.858
     - 32.120
     - 17.546
     - 9.338
     - 5.185
     - 15.5
   * - fast_hot, plain
     - -1.015
     - 30.784
     - 14.794
     - 6.703
     - 2.673
     - 15.5
   * - fast_hot, xtrtol 3.5
     - -1.152
     - 30.814
     - 14.794
     - 6.697
     - 2.662
     - 15.5

The xtrtol 3.5 runs took 151 s, 151 s and 144 s of CPU for the search alone,
against 130 s for the plain search at tt. The plain runs here are slices of
1448746, and the xtrtol 3.5 runs hold the same circuit.

8. CI with the cheaper runs
---------------------------

The clean-clone CI run of a3c6104 on this 8-core machine passed in 3,427 s of
wall time with 20,317 s of CPU. The build and ``make test`` took about 3
minutes, and the sign-off of the models configuration 3,214 s, with the
array's configuration beside it (its DRC, LVS, extraction, three noise runs
and fault took under a minute). ``.ci/run`` found 23,673 MB available and
ran the models configuration seven jobs at a time. The table below gives the
ngspice CPU of each command bench in that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (s)
   * - system, tt, densities 1, 4, 7
     - 3
     - 1,505, 1,492, 1,830
   * - system, slow_cold, densities 1, 4, 7
     - 3
     - 1,684, 1,625, 2,065
   * - system, fast_hot, densities 1, 4, 7
     - 3
     - 1,416, 1,346, 1,489
   * - noise (settling run and .noise run of both variants, three corners)
     - 12 ngspice runs
     - 1,323
   * - calib, three corners and 20 samples
     - 23
     - 2,261
   * - calib_reset
     - 1
     - 700
   * - calib_hold (search and holds)
     - 6 ngspice runs
     - 476
   * - startup
     - 3
     - 117

The deck benches (phase_gap, tia_loop, bias_loop, comparator) print no CPU
time; a phase_gap run took 143 s to 169 s in ``signoff sim`` and holds
2.57 GB, as much as a whole-circuit run, and the others take seconds.

The nine system runs took 14,453 s. A plain system run was not repeated on
this machine, so their cut is known only from the slices (section 7), where
the switching clocks fell from about 120 time points to about 85 to 94. The
seven system runs of the first wave ended 24 to 35 minutes after the sign-off
started, and the last two (fast_hot at densities 4 and 7) started only when
the first two ended, 24 minutes in, and ended 46 and 50 minutes in, so the second wave of system runs sets the length of
CI. That is the largest remaining cost. Nine runs would fit in one wave only
with under about 2.2 GB each, and 2.55 GB of each run is taken while the
kit's devices are expanded, before the transient. The total CPU is still far
above the aim of 12,000 s, so a machine of this kind with 2 cores would need
about three hours.


9. The model and its block runs
-------------------------------

The real-number model runs in Icarus with the product logic around it. Each
half clock period is one closed-form step: the exact response of the output
and of its integral to each pair's shifted window is a fixed coefficient for
a die, and the sums over a tap word come from tables indexed by its bytes.
The table below compares one system record of the transistors with the same
record of the model, without its noise since the transistors are silent in
transient (``signoff sim`` of the system bench, and the model on the same
stream with that run's block parameters).

.. list-table::
   :header-rows: 1

   * - Record
     - Transistors, ngspice CPU (s)
     - Model, Icarus CPU (s)
     - Ratio
   * - tt, density 1/2 (commit 081f917)
     - 1,305
     - 0.064
     - about 20,000
   * - slow_cold, density 7/8 (commit 081f917, model on 37f22fc)
     - 1,660
     - 0.106
     - about 15,700

The model's CPU includes Icarus's start-up and the reading of its parameter
file, and not its compilation (under 0.2 s). Both records meet the aim of
10,000 times. In the CI run of 37f22fc (section 10) the nine system records
of the model took 0.062 s to 0.104 s beside transistor transients of 1,406 s
to 1,946 s, 13,500 to 25,800 times faster, the least at fast_hot, density
1/8.

The model bench spends most of its time in its block runs. In ``signoff sim``
at the three corners (commits 081f917 and 5d80b21) they took 413 s to 453 s of
CPU: the activation run (phase_gen with all 64 steer cells and both arrays)
159 s to 212 s and 2.51 GB, the six mismatch dies of the arrays 121 s to
179 s, the ten mismatch comparators 49 s to 70 s, and the nominal arrays,
amplifier and comparator under a minute together. The model's own records
took 73 s to 76 s (1,000 draws 15 s, the sine's 65,600 clocks 39 s, the
noise record's 32,800 clocks 20 s). The system bench adds its nominal block
runs to each whole-circuit run, about 270 s of CPU at tt, of which the
activation run is 212 s. A TMAX of 1 ns in place of 0.2 ns cut that run to
118 s but moved the delays of bench 2 by up to 0.4 ns, and 0.5 ns saved only
a third, so the run keeps 0.2 ns.

10. CI with the model
---------------------

The clean-clone CI run of 37f22fc on this 8-core machine passed in 4,913 s of
wall time with 29,104 s of CPU, against 3,427 s and 20,317 s for a3c6104
before the model. The sign-off of the models configuration took 3,953 s for
its rows and 749 s for its two faults, which signoff runs after the rows, and
``make test`` (382 cases) about 3 minutes. The table below gives the model's
share, from the logs of that run.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - CPU (s)
   * - system benches' own block runs (activation run 215 s to 328 s)
     - 9
     - 246 to 394 each, 2,877 in all
   * - system benches' model records
     - 9
     - 0.06 to 0.10 each
   * - model bench, block runs (activation 315 s to 371 s, mismatch arrays
       180 s to 292 s)
     - 3
     - 700 to 761 each
   * - model bench, model records
     - 3
     - 108 to 110 each
   * - model fault (the model bench again at every corner)
     - 3
     - about as much as the model bench

The same block runs took 413 s to 453 s in ``signoff sim`` alone, so seven
runs side by side cost them about 60% more. The run grew by 25 minutes, where
the aim for the model bench and the agreement runs together was 10. About 12
minutes of it come from the rows, where the nine system runs each grew by
four to six minutes and the model bench ran late in the schedule, and 12 from
the model fault, which reruns the whole model bench at three corners after
the rows. The activation run is the largest single cost, run twelve times
with the fault, so the levers are a cheaper activation run (its operating
point alone of 64 steer cells and both arrays takes about a minute), and
fewer mismatch dies. Neither was tried after this run. The whole CI stays
inside the 90 minutes set for it.

11. CI with the logic bench and the flow
----------------------------------------

The clean-clone CI run of 4c4e55d on this 8-core machine passed in 3,560 s of
wall time with 19,186 s of CPU, both configurations ending SIGNOFF PASS. Its
figures equal those of the CI run of 37f22fc row for row, yet the nine system
runs took 1,022 s to 1,472 s of ngspice CPU each against 1,406 s to 1,946 s,
and the model bench's block runs 341 s to 366 s against 700 s to 761 s. The
same runs thus cost about a quarter less on this machine, and the CI time of
a single run says little about a change below that spread. The table below
gives the parts of the run, from the run folders' times.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (s)
   * - build and ``make test`` (1,405 cases)
     - about 110
   * - rows of the models configuration, seven at a time
     - 2,660
   * - flow bench, started 1,998 s into the rows beside calib_reset and the
       last two system runs
     - 97 (84 s of CPU in the steps' logs)
   * - logic bench, started beside it
     - 1
   * - three planted faults of the models configuration, after the rows
       (model fault 755, logic fault 1)
     - 794
   * - whole run
     - 3,560

The flow and the logic bench start as soon as a slot is free after the
other benches, which the configuration lists first, so they end before the
last transistor runs and add nothing to the wall time. The specification's
aim of 30 minutes for CI is not met; the nine system runs alone hold the
cores for about 40 minutes.

The clean-clone CI run of 08759fe, which leaves unchanged all that CI runs
(it changes the ``make system`` target and documents), passed in 3,963 s of
wall time with 20,445 s of CPU, with every figure and verdict as above. Its
rows took 2,793 s and its faults 1,065 s. The flow started 2,079 s into the
rows beside calib_reset and the last system run, and took 103 s.

12. A measure of CI's length across machines
--------------------------------------------

Machines of this kind differ by up to about two times in speed, so a CI run
is also given as its wall time over the ngspice CPU of its own system run at
tt and density 1/2. The clean clone of 4a1f9c8 on a slower machine took
7,576 s against 2,082 s, a ratio of 3.64.

The clean-clone CI run of 29e2177, which changes only the ``make system``
target, a message of the logic bench and documents, passed on an 8-core
machine in 3,947 s of wall time with 21,143 s of CPU, both configurations
ending SIGNOFF PASS with every figure as in the CI run of 4c4e55d. Its system
run at tt and 1/2 took 1,107 s of ngspice CPU, so the ratio is 3.57. The
table below gives its parts, from the run's log and run folders.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (s)
   * - rows of the models configuration, seven at a time
     - 2,906
   * - flow bench, started about 38 minutes into the run beside the last
       two system runs
     - 122
   * - three planted faults of the models configuration, after the rows
     - 931
   * - whole run, with the build and ``make test`` (1,405 cases)
     - 3,947

The nine system runs took 1,065 s to 1,502 s of ngspice CPU each (tt 1,115,
1,107 and 1,323 s, slow_cold 1,236, 1,186 and 1,502 s, fast_hot 1,065, 1,107
and 1,317 s at 1/8, 1/2 and 7/8), in the range of the CI run of 4c4e55d, so
this machine is one of the faster ones. ``make system`` on a fresh clone of
4a1f9c8 with the same target, three runs side by side and nothing else on
the machine, took 977 s, 937 s and 1,113 s of ngspice CPU, and 1,292 s of
wall time with the build.

13. The model fault on a short bench and leaner block runs
----------------------------------------------------------

Two changes cut CI without touching any transient deck. The fault with the
trim switches inverted is aimed at the model_search bench, which makes the
nominal block runs without noise analyses or activation run and runs the
model's search on the nominal die, 17 s to 18 s of block CPU a corner, in
place of the whole model bench at three corners. The system bench's
agreement record runs without noise and without activation delays (datasheet
section 7, doc/failures.rst, entry 35), so after its transient it makes only
the array run (now one operating point fewer, since the first gives code
16's sums), the amplifier's operating points and .ac, and the comparator's
threshold. The system bench prints the CPU of this part (after_cpu_s) and
its share of the whole run's CPU (after_share_pct), both read from the
bench process's own and its children's CPU counts. The transient deck is
the same, line for line, as in the CI run of 29e2177 (system.sp of the tt run
at 1/2 compared with its paths masked), so no slice comparison was needed.

The clean-clone CI run of b2bc964 on an 8-core machine passed in 2,436 s of
wall time with 15,212 s of CPU. Both configurations ended SIGNOFF PASS, with
25 of 25 rows and 3 of 3 faults in the models configuration, and
``make test`` passed 1,430 cases. Every transistor figure equals that of the
CI run of 29e2177 in values.csv. The nine model agreement figures moved by at
most 0.000094% of full scale (slow_cold, 7/8), from the delays now left out.
The part after each system transient took 17.2 s to 19.9 s of CPU, 1.5% to
2.0% of its run, against 229 s of wall time, most of it the activation run's
190 s of CPU, at tt and 1/2 in the CI run of 29e2177. The table below
gives the parts of the run, from its log and run folders.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (s)
   * - build and ``make test`` (1,430 cases)
     - about 110
   * - rows of the models configuration, seven at a time, ended by
       calib_reset at slow_cold (1,681 s to 2,285 s into the rows)
     - 2,288
   * - flow bench, 1,677 s into the rows
     - 101
   * - three planted faults of the models configuration, after the rows
       (the model fault on model_search at three corners side by side)
     - 38
   * - whole run
     - 2,436

The table below gives each bench's CPU in that run, the sum of the
``ngspice cpu`` and ``model cpu`` lines of its logs. The deck benches
(bias_loop, comparator, phase_gap, tia_loop) log no CPU, so their summed wall
time of single-thread runs stands in, and so does the flow's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (s)
   * - system
     - 9
     - 9,603 (transients 891 s to 1,296 s)
   * - calib
     - 23
     - 1,770
   * - model
     - 3
     - 1,102
   * - calib_reset
     - 1
     - 604
   * - noise
     - 3
     - 596
   * - phase_gap
     - 3
     - 411 (wall)
   * - calib_hold
     - 3
     - 410
   * - comparator
     - 30
     - 100 (wall)
   * - flow
     - 1
     - 101 (wall)
   * - startup
     - 3
     - 94
   * - tia_loop
     - 3
     - 58 (wall)
   * - model_search
     - 3
     - 54
   * - bias_loop
     - 3
     - 20 (wall)
   * - logic
     - 1
     - 1

The measure of section 12, the CI run's wall time over the ngspice CPU of its
own system transient at tt and 1/2, is given below for every CI run that
recorded both. Sections 8 to 11 do not give that run's CPU for the earlier
runs.

.. list-table::
   :header-rows: 1

   * - CI run
     - Wall time (s)
     - Rows (s)
     - Faults (s)
     - tt, 1/2 transient CPU (s)
     - Ratio
   * - 4a1f9c8, a slower machine
     - 7,576
     - 5,499
     - 1,834
     - 2,082
     - 3.64
   * - 29e2177
     - 3,947
     - 2,906
     - 931
     - 1,107
     - 3.57
   * - b2bc964
     - 2,436
     - 2,288
     - 38
     - 999
     - 2.44
   * - 3483615, documents only
     - 2,386
     - 2,242
     - 41
     - 913
     - 2.61
   * - f10b9f9, documents and the CI script as at 3483615
     - 2,318
     - 2,172
     - 40
     - 874
     - 2.65
   * - b6b2dcd, one reader of the draw lines
     - 2,445
     - 2,298
     - 46
     - 962
     - 2.54
   * - 1bd271a, documents only
     - 3,008
     - 2,818
     - 60
     - 1,180
     - 2.55
   * - b348a70, documents only
     - 3,222
     - 3,005
     - 53
     - 1,221
     - 2.64

The ratio of b2bc964 is 0.67 of that of 4a1f9c8, under the 0.7 that leaves a
machine as slow as that one about 88 minutes, but above the aim of 0.6. The
clean-clone CI run of 3483615, which changes only documents, gave the same
values.csv line for line and passed in 2,386 s with 14,905 s of CPU, but its
tt run at 1/2 took 913 s, so its ratio is 0.72 of 4a1f9c8's. The rows end
with runs that do not include that one, so the measure moves with the
machine's spread of about 10% between the runs of one CI. The clean-clone CI
run of f10b9f9 again gave the same values.csv line for line, in 2,318 s with
14,374 s of CPU, and a ratio of 0.73 of 4a1f9c8's. The clean-clone CI run of
b6b2dcd, which gives the model bench and the model_search bench one reader of
the draw lines, gave the same values.csv again, with make test at 1,432
cases, in 2,445 s with 15,388 s of CPU, a ratio of 0.698 of 4a1f9c8's. The
clean-clone CI run of 1bd271a, which changes only the datasheet, passed in
3,008 s with 18,674 s of CPU on a machine whose system transients took
1,105 s to 1,636 s of ngspice CPU. Its ratio is 0.701 of 4a1f9c8's, and its
nine dc_level figures are those of the README's table. The clean-clone CI
run of b348a70, which changes only documents, passed in 3,222 s with 20,305 s
of CPU, with system transients of 1,188 s to 1,718 s of ngspice CPU, the
same nine dc_level figures and a ratio of 0.725 of 4a1f9c8's. Over these six
runs the measure lies at 0.67 to 0.73, so the bound of 0.7 is met in two of them
(b2bc964 and b6b2dcd) and not held with margin, and signoff/pending says so
under ci_time. The rows now end with calib_reset at slow_cold, which started
after the first wave of system runs, and with the last two system runs
(ended 2,068 s into the rows). The specification's aim of 30 minutes for CI
is still not met.

``make system`` on a fresh clone of b2bc964, three runs side by side and
nothing else on the machine, ended with status 0 after 1,197 s of wall time
with the build. Its transients took 982 s, 978 s and 1,170 s of ngspice CPU
at 1/8, 1/2 and 7/8, with every figure of the tt column.

Running ``make test`` in the background beside the sign-off, to save its
100 s, was tried in the clean-clone CI run of 756886f and taken back. The
test target rebuilds the logic and the layout first, and removed
build/layout/gen_array.gds while both configurations were reading it, so
every run of that CI failed on the missing layout within 160 s. CI runs
``make test`` before the sign-off again.
