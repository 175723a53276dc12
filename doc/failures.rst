.. ----------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix now in the design.

1. Logic outputs never reached the circuit
------------------------------------------

The first d_cosim wrapper carried all 73 logic outputs in one vector, and
ngspice hung or left every bridge at zero. ngspice's Icarus shim does not
handle a port wider than 32 bits. The wrapper now has one input vector and
three output vectors of at most 32 bits (TAP1, TAP2 and the control bits),
which Icarus keeps in declaration order.

2. Kit parameter expansion took minutes in command benches
----------------------------------------------------------

A command bench that ran ngspice on $SIGNOFF_HEADER without signoff's own
start-up settings spent 320 s expanding the kit's subcircuits and parameters
before the first time point (system deck at tt, schematic). ``bench::run_ngspice`` now writes a .spiceinit
with ng_nomodcheck, norefvalue and ngbehavior=hsa into the run folder, which
brings the expansion down to about 12 s.

3. TIA rested with both outputs at VSS
--------------------------------------

A first CMFB that controlled only part of the folded-cascode top current let
the amplifier find a second operating point with both outputs at 0 V and the
input pair off, because the inputs follow the outputs through R_F. All of the
top current is now under common-mode control.

4. Comparator offset read 1.4 mV with no mismatch
-------------------------------------------------

At ngspice's default reltol the latch's regeneration was resolved coarsely
enough to give a systematic offset of 1.39 mV (comparator bench at tt, no
mismatch, schematic). The comparator bench runs with
reltol=1e-6, vntol=1e-10 and abstol=1e-15, and a further tightening to 1e-7
gave the same figures.

5. Comparator output glitched at each decision
----------------------------------------------

SET and RESET of the output SR latch could pulse together while the StrongARM
outputs were still both falling. The inverters in front of the SR latch now
switch at about 0.7 V, so only the winning side crosses.

6. Whole-circuit transient took hours
-------------------------------------

In profiling runs of the system deck at tt (schematic), the first system run
needed about 100 ms a time point and about 290 time
points a clock once the phases ran, which projected to hours a run. Three
causes were found in turn. ngspice drops the truncation-error tolerance of
the whole circuit from 7 to 1 as soon as an XSPICE bridge is present, and its
default solver in a command bench was SPARSE. Every analog clock edge also
cost the whole circuit about twenty time points while CAL held the phases
parked. The command benches now set xtrtol to 7 and use KLU, the logic runs on
a digital clock, and the analog CLK pin gets its edges only from two clocks
before DONE. A time point now costs about 80 ms, and a switching clock about
110 time points.

7. Noise bench found the wrong latch state
------------------------------------------

The first noise bench held two copies of the circuit. Its operating point
failed Newton from the default start, and gmin stepping dropped the latch
nodesets on the way, so every delivering latch settled at 0 and the full-scale
output read -0.8 V. The deck's own check caught it and printed no figure,
which is the purpose of that check. Each copy now runs alone, and the analog
nodes start from nodesets that scripts/noise_nodeset.tcl takes from an
operating point of a copy whose tap latches are held transparent. Newton then
converges at once to the intended state.

8. Two copies of the circuit ran out of memory
----------------------------------------------

One run of the whole circuit holds about 2.3 GB in ngspice, and the two-copy
noise deck about 4.5 GB. Beside seven system runs it was stopped by the
kernel for lack of memory. The noise bench now runs the two variants one after
the other, and CI runs at most nine simulations at a time.

9. System runs stopped at the bench's time limit
------------------------------------------------

The first whole sign-off gave the system bench 30 minutes, and every run was
stopped before it ended. The limit is now 60 minutes, and the 7/8 run holds
1/8 for 12 us after DONE instead of 40 us, with the 1/8 stream started 40
clocks before DONE so that the FIR is full when the phases start.

10. Tap latches stuck at slow_cold
----------------------------------

In the whole sign-off (system bench, schematic), at slow_cold every system
run read far from its level (+0.18 V at 1/8, +0.68 V
at 1/2) and drew 1.06 mA instead of 0.55 mA. The switch gates of the far cell
of bench 1 showed the same data in every period of the 1/2 stream. The steer
latch writes LX high only through the PMOS of its input gate (W/L 0.42/0.15),
against the NMOS of the L=1 keeper, and at ss and 0 C that PMOS does not win,
so a latch that holds a 1 cannot take a 0 and the fight draws current in every
stuck cell. tt and fast_hot were not affected. A weaker keeper or a wider
input gate would only have moved the ratio, so the latch was redesigned as
described in entry 12.

11. Reset bench refused its own second DONE
-------------------------------------------

The first whole sign-off with the reset case stopped calib_reset at slow_cold
after a complete transient, because the bench's check wanted DONE to rise once,
and a run that searches twice raises it twice. The check now wants one rise for
each search, the last at the end of the record. Applied to the same record, the
bench gives 0.253% after the reset, with the same code, 19.5, as at power-up.

12. Tap latch write rested on a size ratio
------------------------------------------

The stuck latches of entry 10 came from a keeper that was on at all times, so
every write had to overpower it, and whether the input gate wins depends on
the ratio of two devices that move apart with process, supply and
temperature. The keeper is now a transmission gate from DN back to LX that
conducts only while the cell's own phase is high, when the input gate is off.
DN carries the same level as LX, so the loop needs no extra inverter and the
cell keeps its device count. A write no longer meets any opposing device.

The steer latch bench (phase generator, two steer cells, taps that change in
each idle half and flip for 40 ns while the latch is opaque) reproduced the
fault with the old latch at slow_cold, where D stayed at 1. With the new latch
every level check and all 14 writes passed at tt, slow_cold, fast_hot and the
four crossings (ss at 1.89 V and 85 C, ff at 1.71 V and 0 C, ss with low
resistors and capacitors, ff with high ones), and D settled within 1 ns of the
tap edge.
The whole sign-off with the extracted array (commit 0e4711a) then read
0.209%, 0.026% and 0.272% of full scale at slow_cold.

13. Noise operating point taken from another corner
---------------------------------------------------

The noise bench took its analog nodesets from a tt operating point that a
separate script had written into the repository. At slow_cold the midscale
variant found 0.789 V instead of 0 from those nodesets, and the bench's own
check refused it, so the row had no value there. The bench now settles the
circuit at its own corner first: a 40 us transient from a supply ramp with
CLK low, so that every delivering latch takes its tap while transparent, then
CLK high. Its final analog nodes and latch nodes become the nodesets of the
noise run, and the committed nodeset files are gone.

A first version wrote every node of the settling run as a nodeset, about
1,560 of them. At slow_cold Newton then failed from that start, gmin stepping
pulled every latch to the same state, and both variants came out at full
scale. The check caught it (midscale read 0.789 V against a target of 0), and
the nodesets are now limited to the analog blocks, the buses and the latch
nodes, with which Newton converges directly (noise bench at slow_cold,
extracted array: 52.7 uV rms at full scale and 17.9 uV at midscale).

14. P/N balance moved 5.6% over the corners
-------------------------------------------

The search landed on code 15.5 at tt, 19.5 at slow_cold and 8.5 at fast_hot, so
at fast_hot only 4.25% of the trim range was left for mismatch. A DC copy of
bias, trim and one bench reproduced the calib bench's pre-trim imbalance within
0.01% and showed two causes. The kit scales its ss and ff threshold shift by the
total width of an instance, so the 21-finger devices of the N master (W=84)
moved against the W=4 generator unit by about 1.9%. A series stack of N units
also drifts against a single unit, mostly with temperature, by 3.2% to 3.8%
from slow_cold to fast_hot, whatever the stack height. The N master is now one
level of 23 separate W=4 devices of L=19.9, inside the unit's model bin, and
follows the unit within 0.3%. The search then lands on 15.5 at all three
corners (calib bench, schematic array).

15. Nine extracted runs side by side ran out of memory
------------------------------------------------------

With the extracted array in every bench, one whole-circuit ngspice run holds
2.62 GB (anonymous memory of the calib, noise and system runs) instead of
2.25 GB. The first whole sign-off with the extraction ran nine of them side by
side, which left under 0.5 GB of the machine's 23 GB, and the kernel stopped
three runs within a minute. The benches now name such a stop (ngspice was
killed, most likely by the kernel for lack of memory) instead of only saying
that ngspice failed, and CI runs seven simulations at a time, which leaves
about 4.5 GB free.

16. Phase gap at fast_hot moved from clock to clock
---------------------------------------------------

With matched VCM gates, the gap deck (fixed data pattern) held 1.58 ns to
1.70 ns at the farthest cell at fast_hot, but the system runs read 1.33 ns to
1.85 ns there (whole run of 0e4711a and the CI run of 6c802f2). The load of
the latch gates on the phase lines was the first suspect, but a system slice
at fast_hot (density 1/2, 40 switching clocks) that saved the phase lines,
the clock and the far cells' latches showed the cause in the simulation, not
in the circuit. At 16 of the 80 clock edges, all of them rising edges,
ngspice took one step of 0.45 ns to 0.73 ns from the start of the clock ramp, over the whole ramp and the fall of
the phase, and placed the phase edge up to 0.21 ns before the clock's midpoint,
which the clock cannot cause. Every later edge of that clock moved with it. At
the other edges no step exceeded 0.28 ns and the gap was 1.55 ns to 1.72 ns,
clock after clock, whatever the data. A first fix read a gap only where no
step from the clock edge to the gap's turn-on exceeded 0.3 ns; ``make
crossings`` of fa5c32c showed it wrong at the slow corners, where the far
gates ramp slowly and steps of 0.4 ns to 0.7 ns hold them, so the run at ss,
0 C, 1.71 V with low passives stopped with fewer than half its gaps read. A
third attempt went at the cause: the analog clock's ramps had a corner every
0.25 ns, and ngspice steps to each corner, so no step spanned a clock edge. In 20-clock
system slices at density 4 (b6b544f's clock) the steps that held the gaps'
edges were at most 0.2 ns at fast_hot, and every gap read 1.57 ns to 1.83 ns
there, 2.15 ns to 2.77 ns at slow_cold and 1.74 ns to 2.02 ns at ss, 0 C,
1.71 V with low passives. The slices had 5,208, 5,306 and 5,124 time points
against 4,462, 4,635 and 4,503 with the plain pulse, and 293 s, 305 s and
289 s of CPU against 263 s, 300 s and 274 s. The whole system runs with it
(``signoff sim`` of c774d7b at density 4) did not bear the slices out: the
smallest gap at fast_hot read 1.40 ns, and at some edges one step of up to
0.75 ns, after the end of the clock ramp, still held a far gate's crossing
(which of the gaps those steps held was not read out). The plain clock reads
1.29 ns there at density 1/2 (clean-clone CI run of f1cc701), so the corners
moved the reading by 0.11 ns and still left it short of 1.5 ns. This was the third attempt at
the gap, so the gap stood unmet in signoff/pending with its figures, and the
plain clock is back. The gap deck, at a 0.1 ns step limit, holds 1.58 ns to 1.70 ns at
fast_hot.

The gap deck is now a bench of ``signoff run signoff/esstilt.toml`` with two
rows of the project's own (shortest gap at least 1.5 ns, longest at most
3 ns) at every corner, and the pending item is closed by those rows. With the
GNA pull-down matched to the other gates (entry 26) it reads 1.620 ns to
1.711 ns at fast_hot, 2.05 ns to 2.19 ns at tt and 2.73 ns to 2.88 ns at
slow_cold (``signoff sim`` of a3c6104). The system bench still prints its own
reading with the longest step that holds a gap's edge, which is no figure of
a row.

17. I_REF outside the noise bench's window at ff_res_high
---------------------------------------------------------

The noise bench accepts I_REF within 20% of 10 uA, as the architecture sets
it, but the bias block ran at 9.4 uA: R_REF had been raised to 17/2 units of
R_F to make up for the five-high master stacks, which carry 6% less than a
single generator unit. With high resistors at 85 C, I_REF read 7.94 uA and
the crossing gave no noise figure. R_REF is now 8 units (50 kOhm, 10 uA), and
the master fingers are 4.31 um wide instead of 4 um, within the unit's width
bin, so the generators still carry 2 uA. The calib bench's summed P current
of bench 1 moved by -0.04%, +0.06% and -0.16% at tt, slow_cold and fast_hot
against the old bias, and the noise bench reads I_REF from 8.43 uA
(ff_res_high) to 11.95 uA (ss_res_low). A first try with 4.25 um fingers
fell 1.15% short, since within the bin the current grows by about 0.8%
for each 1% of width.

18. Noise operating point lost at ff, 1.71 V, 0 C
-------------------------------------------------

With nodesets on the analog nodes and the delivering latches only, Newton
failed at the ff_cold crossing, and gmin stepping then moved part of the
latches (OUTP - OUTN -0.42 V against 0.80 V). The bench now writes a nodeset
for every node voltage of its settling run. The operating point then converges
directly, with no gmin stepping, at tt, slow_cold, fast_hot and at the ss_hot,
ff_cold and ff_hot_low crossings.

19. Calibration runs stopped on the Icarus shim's time reversal
---------------------------------------------------------------

ngspice's Icarus shim prints "Error: time reversal" when the circuit steps
back behind the logic after a rejected time step, and the bench stopped on
that line, so the calib bench at ff_res_high and 5 of the 20 samples at
fast_hot gave no figure. The shim holds the logic until the circuit catches
up, so the run is sound when no input of the logic, its clock included, changed
while the circuit was behind it. ``bench::run_ngspice`` now collects these
lines, any other error line still stops the bench, and a bench can print no
figure until ``bench::judge_reversals`` has checked RST_N, BS, CMP and the
clock for each step back (tests/bench_test.tcl).

20. The system bench spent half a minute a call finding the drain pairs
-----------------------------------------------------------------------

``bench::pair_devices`` cut the generator array out of the netlist with a
regular expression whose nested repeats backtracked over the netlist of 1,759
lines with the extracted array: 28 s a call and four calls a system run, so
about 1,000 s of CPU over the nine system runs of CI. It now finds the subcircuit's first and last lines by plain
search, in 24 ms a call, and gives the same devices.

21. System runs at density 7 passed the bench's time-out
--------------------------------------------------------

On the machine of this work, seven whole-circuit runs side by side took
3,065 s to 3,549 s of CPU each, about 1.7 times the figures of the earlier CI
runs (the cause was not measured), and the runs at density 7 at tt and slow_cold, the
longest records, passed the system bench's time-out of 60 minutes and were
stopped (clean-clone CI run of 70898f0). The time-out is now 90 minutes, which
still stops a hung run. The lasting cure is a cheaper system run
(doc/speed.rst, section 6).

22. The search's decisions moved with the step control
------------------------------------------------------

The search ended on code 15.5 at tt with the plain settings but on 14.5,
11.5, 25.5 and 20.5 with looser truncation-error control (xtrtol of 14, 20
and 28, and chgtol=1e-13). The search alone at tt with chgtol=1e-13 and a
TMAX of 100 ns, with the comparator's nodes saved, took the third decision
high at -15.8 mV. Its evaluation took two steps of 0.31 ns and 0.38 ns: the
StrongARM's drains fell from 2.26 V to about 1 V in one, both latch outputs
fell to about 1.05 V in the next, and the SR latch and CMP then rang by
0.05 V about their levels. CMP then held for 500 ns and the logic read it as
it stood, so the bridge and the logic's sampling were not at fault. The plain
run took the same evaluation in six steps of 0.12 ns to 0.25 ns. The system
bench therefore keeps the plain truncation-error control through the search
and loosens it only from a stop after the last decision (doc/speed.rst,
section 7).

23. A resumed run was taken for a failed one
--------------------------------------------

The first system slices that stopped after the search and resumed with a
looser xtrtol printed no figure, although ngspice had finished them. ngspice
reports each stop condition as 'tran simulation interrupted', and
``bench::run_ngspice`` refused every log that held such a line. It now takes
the number of stop conditions in the deck and requires exactly as many stops
and pauses in the log, so a run that is interrupted otherwise still fails.

24. Held trim codes had not settled
-----------------------------------

The first run of the calib_hold bench at tt, with holds of 16 us, stopped on
its own check, because the imbalance at 85 C moved from 0.033% to 0.109%
between its last two 2 us windows. A 40 us hold showed the imbalance still
moving by about 0.25 points between 16 us and 28 us, and flat after that.
Each hold now runs 36 us, and its last two windows must agree within 0.02
points. Why the held bias takes that long was not measured.

25. TIA loop bench fell back to a transient operating point
-----------------------------------------------------------

With the bias block in the tia_loop deck and the sparse solver, some
operating points at slow_cold fell back to ngspice's transient operating
point. On the copy with the planted Miller fault that point left the outputs
0.35 V to 0.6 V above VCM, so the bench refused to print. With KLU every
operating point of the deck converged directly, healthy and faulted, at all
three corners, and the bench checks the operating point of each of its ac
analyses before it prints.

26. N to A turned off later than the other switches
---------------------------------------------------

GNA pulled down through two W=0.42 devices in series, where GNB and GNV pull
down through one, so the N switch to A turned off later than its neighbours,
and the comment that every switch gate sees one delay was not true of that
edge. The three devices of the stack are now W=0.84, which matches a single
W=0.42 pull-down. In the gap deck the shortest gaps stayed where they were
(1.620 ns at fast_hot) and the longest grew by 0.03 ns to 0.04 ns at every
corner, to 2.19 ns, 2.88 ns and 1.71 ns at tt, slow_cold and fast_hot
(``signoff sim`` of 0f51829 without the change against a3c6104 with it).


27. The activation run stalled on KLU
-------------------------------------

The block run that reads each pair's activation delay (phase_gen, all 64
steer cells and both extracted arrays) needed about 30 Newton iterations a
time point with KLU against 2 with the sparse solver, and 40 ns of it took
378 s of CPU. The deck now runs on the sparse solver with a 5 MHz clock and
ends before the second rising edge, which takes about 210 s at tt.

28. The mismatch run's check copy missed I_REF by Newton tolerance alone
------------------------------------------------------------------------

The nominal copy inside the mismatch run (a wrapper that sets the kit's
mismatch switch to 0) must give the plain header's I_REF within 0.1%. At the
default reltol of 1e-3 the two operating points differed by 0.15% with no
mismatch at all. At 1e-5 the amplifier's operating points failed gmin and
source stepping and became transient ones, whose transimpedance read 0.14%
low. The block runs take their operating points at reltol 1e-4, where Newton
converges and the check copy matches the plain header within 2e-6, and a run
that falls back to a transient operating point fails.

29. Eleven amplifier copies found no operating point from zero
--------------------------------------------------------------

With ten mismatch copies of the TIA and the check copy in one deck, Newton
from zero failed and ngspice fell back to a transient operating point. The
copies now start from the nominal amplifier's operating point as nodesets.

30. The model's noise record read 31% low in one band
-----------------------------------------------------

After the model's pair noise was lumped for speed, a 16,384-clock record with
the bench's seed read 0.69 times the model's density from 2 kHz to 10 kHz,
while seeds 5 and 6 read 0.97 and 1.00, and every source alone agreed within
the scatter. The record was too short for its band: over seeds 7 to 11 a
32,768-clock record reads 0.87 to 1.20 there and 0.97 to 1.03 from 10 kHz to
50 kHz. The bench now takes 32,768 clocks and holds the two bands within 30%
and 15% of the density, about three times that scatter.

31. The amplifier block run refused slow_cold and fast_hot
----------------------------------------------------------

The TIA block run drives 64 uA differential and checked the output against
0.4 V within 10%. That holds only for the typical resistor. At slow_cold R_F
is 6,970 Ohm and the output 0.446 V, so the run stopped there and at fast_hot
before any model figure was printed. In the circuit the full-scale current
follows 1 / R_REF, so full scale stays at 0.8 V, but a fixed test current
does not. The run now checks the output against 64 uA times the feedback
resistor's own value at the same operating point, within 1%.

32. The system bench's model run asked for mismatch spreads
-----------------------------------------------------------

The first system runs with the model stopped after their transistor
figures, because the model's parameter file needed every mismatch sigma,
and the system bench makes no mismatch runs (its transistors carry none).
The model now takes the sigmas as a whole set or not at all. A file without
them serves the nominal die, and a mismatch draw on such a file stops with
an error, so the system bench writes its parameters without spreads and the
model bench with them.

33. The flow finished on a constraint that named no port
--------------------------------------------------------

A copy of the logic's constraints with a misspelt port name (bsx) ran through
the stock flow to a finished design and exit status 0. OpenSTA drops a
constraint whose object is not found with a warning (STA-0366), so the BS
input went unconstrained while every slack still read positive. The flow bench now
fails on any STA warning in the steps' logs and on any warning of
check_setup, which the flow's final session writes beside the corner report.

34. make system stopped after its first density
-----------------------------------------------

The main job ran signoff sim once a density. A run at 1/8 alone leaves the
settling row (measured at 7/8) and the supply current (measured at 1/2)
without a value, so signoff sim exited non-zero after the first run, and
make stopped there on a fresh clone, with the level rows met. The next
version made one signoff sim call with all three densities side by side, so
all three runs were made and printed every figure (on a fresh clone of d0665ad:
0.119%, 0.010% and 0.145% of full scale, 0.563 mA, 20 us). That call still
exited non-zero, because ``--at density=1,4,7`` is merged into every row that
the bench feeds, so the settling row was demanded at 1/8 and 1/2 and the
supply row at 1/8 and 7/8, where neither is measured. The target now gives
no ``--at``, so each row keeps its own densities and signoff sim makes the
same three runs. On a fresh clone of 4a1f9c8 with that target it ended with
status 0 and the same figures.

35. A cheaper activation run read wrong currents
------------------------------------------------

The system bench's block runs took 430 s to 580 s of wall time after each
transient, mostly in the activation run, which the model's noise-free record
of the DC level barely uses. Cheaper versions of that run were tried on the
deck of the tt runs of the CI of 29e2177, outside CI. Device bypass, with
either solver, left every pair's final current at 6.07 uA in place of 3.99 uA
in the first delivering half, because bypass skips the slow drift of the
generator drains. Halves of 50 ns in place of 100 ns left 14 uA to 17 uA,
since the drains had not settled. An operating point with CAL already low
converged, without an error, to a state with the V-I loop's feedback node at
1.77 V in place of VREF. Each of these passed the delay check of the run's
own delays in a first comparison, and only the check of the final currents
against 4 uA showed them. No version both kept the final currents and took
less than 80 s of CPU, of which about 30 s is the operating point's gmin
stepping. The record now takes no activation delays at all: the model's
pairs then switch at the clock edge, which moved its level by at most 1.5 uV
on the nine records of that CI run and left every trim code in place. The
model bench keeps the full activation run.
