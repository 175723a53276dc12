.. ----------------------------------------------------------------------------
.. datasheet.rst  esstilt 32-tap FIR current-steering DAC
.. ----------------------------------------------------------------------------

esstilt datasheet
=================

1. Description
--------------

esstilt converts a 2 MHz single-bit sigma-delta stream into a differential
voltage for the vertical-axis micromirror driver of a laser-scanning imaging
chip. The stream fills a 32-tap FIR register with unit coefficients, and each
tap bit steers one cascoded P/N generator pair of 2 uA. Two identical benches of
32 pairs work in double return-to-zero (DRZ). Bench 1 delivers while CLK is high
and bench 2 while CLK is low, with a non-overlap gap of about 2 ns between the
phases, and the bench that does not deliver stays powered and sinks into VCM.
A fully differential TIA with 6.25 kOhm res_high_po feedback resistors and a
100 kHz feedback pole turns the steered current into 1.6 V peak-to-peak
differential full scale. The gain is V_REF x R_F / R_REF x 64 / 5 with R_F and
R_REF of one resistor unit, so it does not move with the resistor corner.

At start-up a successive-approximation search trims the N-side bias so that
the P and N currents of a pair are equal. The P chain alone sets the gain.

The IP is built in SKY130 at 1.8 V and works from 1.71 V to 1.89 V and from
0 C to 85 C.

2. Pins
-------

The analog top level ``esstilt`` has the pins below. The logic (rtl/) is a
separate SystemVerilog module between the bench's CLK, BS and RST_N and the
circuit's TAP, TRIM, CAL and CMPCLK pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 V to 1.89 V, ground
   * - VREF
     - input
     - 0.5 V reference, gate load only
   * - CLK
     - input
     - 2 MHz, 50% duty
   * - TAP1[31:0], TAP2[31:0]
     - input
     - tap bits of bench 1 and bench 2
   * - TRIM[4:0], TRIMH
     - input
     - N-side trim code, 16 nominal, and the half-step unit
   * - CAL
     - input
     - high during the search, with both phases parked and every generator
       steered to A
   * - CMPCLK
     - input
     - comparator clock, high to evaluate
   * - OUTP, OUTN
     - output
     - differential output around VCM, +0.4 V and -0.4 V a side at full scale
   * - CMP
     - output
     - comparator decision, high when OUTP is above OUTN

A tap bit of 1 steers P current into A and N current out of B, and all taps
at 1 give OUTP - OUTN = +0.8 V. The ideal level at stream density d is
(2d - 1) x 0.8 V, and 1% of full scale is 16 mV.

3. Operation
------------

3.1 Taps and phases
~~~~~~~~~~~~~~~~~~~

The FIR register shifts BS in on the rising edge of CLK. TAP1 is registered on
the falling edge and TAP2 on the rising edge, so each bench receives new data
at the start of its idle half and both halves of a period carry the same code
with one clock of latency. A latch in each steer cell is transparent while its
own phase is low, so the data of a bench never changes while it delivers. Its
feedback gate conducts only while the phase is high, so a write never meets an
opposing device. Every switch gate of a cell, those of the data switches to A
and B and those of the switches to VCM, is driven through one decode gate from
the phase lines, and each gate's pull-up and pull-down match those of the
B-side gate of its polarity, so the non-overlap reaches them whole.

3.2 Start-up search
~~~~~~~~~~~~~~~~~~~

The table below gives the search, counted in clocks after RST_N rises. CAL is
high throughout, so every generator of both benches is steered into A and the
output is R_F times the net P minus N current, 4 mV for each 0.5% trim step.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Step
   * - 1 to 16
     - settling slot at TRIM 16, so that an output left from operation decays
   * - 17 to 96
     - five trial slots, MSB first. The bit is set at the start of the
       slot, the output settles for 15 clocks, CMPCLK is high for the 16th
       clock of the slot, and the bit is kept at the end of the slot if CMP
       is high
   * - 96
     - TRIMH rises with the fifth decision and rounds the truncating search
   * - 97 to 112
     - verify slot at the final code
   * - 112
     - CAL falls, DONE rises and the phases start, break-before-make

The search takes 112 clocks (56 us). The benches release RST_N 30 us after the
supply ramp starts.

3.3 Logic
~~~~~~~~~

The logic ``esstilt_logic`` (rtl/esstilt_logic.sv) holds the FIR register,
both tap registers and the search, 112 registers with an
asynchronous reset on every one. It has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - CLK, 2 MHz
   * - rst_n
     - input
     - asynchronous reset, low active, released by the bench 30 us after the
       supply ramp starts
   * - bs
     - input
     - stream bit, shifted in on the rising edge
   * - cmp
     - input
     - CMP from the comparator's SR latch
   * - tap1[31:0], tap2[31:0]
     - output
     - TAP1 from the falling edge and TAP2 from the rising edge, 0 in reset
   * - trim[4:0], trimh
     - output
     - trim code, 16 in reset, and the half-step unit, low in reset
   * - cal, cmpclk, done
     - output
     - high, low and low in reset. CAL falls on the rising edge that ends
       the verify slot, and its output delay of 0 ns counts from that edge.

4. Characteristics
------------------

The figures of this section hold under the operating conditions in the table
below. The supply currents and the output during power-up are read off the
records of the clean-clone CI run of commit 29e2177, which gave every figure
of the characteristics table as the run of 4c4e55d did.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Condition
     - Value
     - Basis
   * - Output load
     - 5 pF and 100 kOhm from each of OUTP and OUTN to VSS
     - Every whole-circuit testbench and tia_loop. The phase margins and the
       settling time hold at this load.
   * - VREF level
     - 0.5 V
     - Every testbench that holds the bias block. Full scale is 1.6 x VREF.
   * - VREF source resistance
     - 1 kOhm
     - The same testbenches. VREF drives only the gate of the V-I amplifier's
       input device and draws no DC current. The thermal noise of the
       source resistance counts toward the VREF noise below.
   * - VREF accuracy
     - within 1.9% of 0.5 V at tt, slow_cold and fast_hot
     - A VREF error is a gain error of the same share, which moves the levels
       at 1/8 and 7/8 (0.6 V either way) by 0.375 times that share of full
       scale. The worst level error of the three corners, 0.264% at 7/8 and
       slow_cold, leaves 0.736% of full scale to the 1% limit, or 1.96% of
       VREF. At ss, 1.71 V and 85 C the circuit's own level error is larger,
       and a VREF error of 1.9% takes the levels at 1/8 and 7/8 over the 1%
       limit there. The figures of the characteristics table hold at 0.5 V
       exactly.
   * - VREF noise, 10 Hz to 50 kHz
     - at most 85 uV rms, or 88 uV rms if white
     - The circuit's own 55.7 uV rms at fast_hot, the worst corner, leaves
       139.3 uV rms of the specification's 150 uV (the root of the difference
       of their squares). The gain from VREF to OUTP - OUTN at full-scale
       taps is 1.624 up to 4 kHz and falls to 1.503 at 50 kHz with the TIA
       pole, an rms gain of 1.582 over the band for white noise.
   * - CLK, BS and RST_N
     - 0 V and VDD, linear edges of 1 ns, 1 kOhm source resistance
     - Every whole-circuit testbench. The logic switches at VDD/2 and its
       timing constraints take a 1 ns input transition. The logic's outputs
       reach TAP1, TAP2, TRIM, TRIMH, CAL and CMPCLK in the same way.
   * - BS timing
     - changes 0 ns to 20 ns after the falling edge of CLK
     - The logic samples BS on the rising edge, and its constraints allow
       20 ns after the falling edge. The testbenches change BS 1 ns after it.
   * - CMP timing
     - valid before the next rising edge of CLK, 500 ns after CMPCLK rises,
       10 fF load
     - The logic samples CMP on that edge. The comparator testbench reads each
       decision 60 ns after CMPCLK rises, after a 40 ns pulse. The logic's
       constraints time CMP at 70 ns after the edge, those 60 ns and 10 ns
       for CMPCLK's own path out.
   * - Release of RST_N
     - at least 20 us after the supply ramp starts (30 us in the testbenches)
     - The start-up row allows 20 us from the start of a 10 us ramp, and bias
       and outputs settle within 10.7 us to 12.4 us. Only a linear 10 us ramp
       has been simulated.
   * - Output during power-up
     - OUTP - OUTN down to -0.92 V near the end of the ramp, and within
       3.5 mV of zero from 14 us until RST_N rises
     - The startup and system records give a lowest difference of -0.86 V,
       -0.92 V and -0.69 V at tt, slow_cold and fast_hot between 9.5 us and
       11.2 us, back within 16 mV of zero by 11.1 us, 12.0 us and 10.3 us.
       Each output stays between VSS and 1.76 V (OUTN) or 1.09 V (OUTP).
   * - Supply current in reset
     - 0.546, 0.483 and 0.787 mA at tt, slow_cold and fast_hot
     - Mean of the system record at 1/2 from 20 us to 30 us. It counts the
       analog top level only, since the logic is an event model in the
       testbenches. At fast_hot CMP rests at 0.70 V until the comparator's
       first decision, which draws 0.155 mA more than a CMP at VDD.
   * - Supply current during the search
     - 0.544, 0.482 and 0.676 mA at tt, slow_cold and fast_hot
     - Mean of the same records from the release of RST_N to two clocks
       before DONE, with CLK held low. At fast_hot it is 0.788 mA before the
       first decision and 0.632 mA after it.
   * - Area
     - about 0.33 mm2
     - An estimate from the netlists, the drawn arrays and the flow, given
       below.

The VREF gain comes from one .ac run, outside CI, of the noise bench's
full-scale deck as the CI run of 29e2177 wrote it at fast_hot, from the same
nodesets. Its operating point gave OUTP - OUTN = 0.7992 V, as in the CI run,
and its small-signal gain is 1.6% above the ratio 0.7992 V / 0.5 V. Since
the gain nowhere in band exceeds 1.624, a VREF noise of 139.3 / 1.624 =
85.8 uV rms keeps the noise row at any spectrum, and white noise may reach
139.3 / 1.582 = 88.0 uV rms. Finding T4 of the review of the third build
gives 169 uV at fast_hot for 100 uV rms of VREF noise, with a flat gain of 1.6
on the same 55.7 uV. With the gain of the .ac run, 100 uV rms gives 168 uV if
it is white and 172 uV if it lies below 4 kHz, both over the 150 uV limit.

The area estimate counts the plate area of every MIM capacitor (0.284 mm2,
of which C_F takes 0.254 mm2, the Miller capacitors 0.020 mm2, the vcm
decoupling 0.005 mm2 and the steer cells' drain capacitors 0.005 mm2), the
two drawn generator arrays (0.018 mm2), the logic's die in the flow of the
same CI run (0.007 mm2), and the gate and diffusion areas of every other
transistor together with the resistor bodies (0.017 mm2), 0.326 mm2 in all.
It counts no wiring, spacing, wells or guard rings outside the drawn arrays.
The drawn array takes 4.3 times the summed area of its own devices, so the
blocks not yet drawn will need more than their device area.

The table below gives the figures of the named benches in one whole
``signoff run`` of each configuration, the clean-clone CI run of commit
4c4e55d. The figures down to the phase gap are from transistors, with the
generator arrays extracted from their layout and the other blocks as
schematics with estimated wire loads. The mismatch samples ran at tt; those at
slow_cold and fast_hot were last run by ``make crossings`` of c774d7b, before
the array was redrawn (worst 0.962% and 1.145%). The rows marked *model* come
from the real-number model of section 7 on the parameters of block runs at the
same corner. The drain margin is the smallest Vds - Vdsat of the generators
and cascodes of pairs 0, 15, 16 and 31 of both benches over the density
window. The phase gap is read by the gap deck at a 0.1 ns step limit, with 64
steer cells on the phase lines.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - DC level error at 1/8, 1/2, 7/8 (% FS)
     - at most 1
     - 0.119, 0.010, 0.145
     - 0.191, 0.028, 0.264
     - 0.082, 0.003, 0.093
     - system
   * - Step 1/8 to 7/8 settling (us)
     - at most 40
     - 20
     - 21.5
     - 19
     - system, density 7
   * - Supply current at 1/2 (mA)
     - at most 1.1 at tt
     - 0.563
     - 0.499
     - 0.659
     - system, density 4
   * - Output noise 10 Hz to 50 kHz, full scale (uV rms)
     - at most 150
     - 53.3
     - 52.3
     - 55.7
     - noise, .noise estimate
   * - Output noise, midscale (uV rms)
     - reported
     - 17.3
     - 18.0
     - 16.6
     - noise, .noise estimate
   * - Noise of the extracted array alone, full scale (uV rms)
     - at most 150
     - 14.3
     - 14.7
     - 13.8
     - gen_array configuration, .noise estimate
   * - P/N imbalance after the search (% of bench current)
     - at most 3
     - 0.315
     - 0.385
     - 0.076
     - calib
   * - P/N imbalance, worst of 20 mismatch samples (%)
     - at most 3
     - 0.722
     -  
     -  
     - calib, samples
   * - P/N imbalance after a reset at negative full scale (%)
     - at most 3 (own row)
     -  
     - 0.384
     -  
     - calib_reset
   * - P/N imbalance with the found code held at 0 C and 85 C (%)
     - at most 3 (own row)
     - 0.650
     - 0.823
     - 0.852
     - calib_hold
   * - P/N imbalance at code 16 before the search (%)
     - reported
     - 0.059
     - 0.112
     - 0.165
     - calib
   * - Final trim code
     - reported
     - 15.5
     - 15.5
     - 15.5
     - calib, system
   * - Comparator offset, sigma of 30 samples (mV)
     - at most 2
     - 1.07
     -  
     -  
     - comparator, samples
   * - TIA differential margin, lower of zero and full scale (deg)
     - at least 55
     - 94.2
     - 96.1
     - 89.8
     - tia_loop
   * - CMFB margin, lower of zero and full scale (deg)
     - at least 55
     - 75.6
     - 79.7
     - 69.6
     - tia_loop
   * - V-I loop margin (deg)
     - at least 55
     - 71.0
     - 68.6
     - 74.6
     - bias_loop
   * - Start-up, from the start of a 10 us ramp (us)
     - at most 20
     - 11.4
     - 12.4
     - 10.7
     - startup
   * - Smallest generator drain margin, Vds - Vdsat (mV)
     - reported
     - 96.1
     - 90.9
     - 109.0
     - system
   * - Phase gap at the farthest cell, shortest and longest (ns)
     - 1.5 to 3 (own rows)
     - 2.05, 2.19
     - 2.73, 2.88
     - 1.62, 1.71
     - phase_gap
   * - Model against transistors at 1/8, 1/2, 7/8 (% FS)
     - at most 0.5
     - 0.100, 0.000, 0.101
     - 0.087, 0.003, 0.098
     - 0.002, 0.001, 0.004
     - system, *model* and transistors
   * - Final trim code of the model's search
     - reported
     - 16.5
     - 16.5
     - 15.5
     - system, *model*
   * - P/N imbalance after the model's search, nominal die (%)
     - at most 3 (own row)
     - 0.192
     - 0.138
     - 0.077
     - model_search, *model*, CI of b2bc964
   * - P/N imbalance, worst of 1,000 mismatch draws (%)
     - at most 3
     - 1.31
     - 1.27
     - 1.06
     - model, *model*
   * - Second harmonic, 1 kHz half-scale sine (dBc)
     - at most -70 (stretch)
     - -97.1
     - -97.1
     - -97.0
     - model, *model*
   * - Tilt noise, 700 Hz and Q = 100 mirror, full scale (mdeg rms)
     - recorded
     - 2.66
     - 2.61
     - 2.76
     - model, *model* density
   * - Output noise 10 Hz to 50 kHz, full scale (uV rms)
     - reported
     - 52.5
     - 51.4
     - 55.1
     - model, *model* density
   * - Logic bench failures, of 1,249 checks
     - 0
     - 0
     -  
     -  
     - logic, no corner, *model* around the logic
   * - Output bits unknown after reset
     - 0
     - 0
     -  
     -  
     - logic, reset test, no corner
   * - Detailed-route violations of the logic
     - 0
     - 0
     -  
     -  
     - flow, no corner
   * - Worst setup or hold slack of the logic, slow, slow_hot and fast Liberty, 5% derate (ns)
     - at least 0
     - 0.761, 0.727, 0.225
     -  
     -  
     - flow, no corner

4.1 Curves
~~~~~~~~~~

The curves below are drawn by ``make plots`` (scripts/plots.tcl) from the run
folders of the CI run of 4c4e55d, the run of the table above. Each caption
says whether a curve comes from the transistors with the generator arrays
extracted or from the model.

.. figure:: dc_density.png

   DC level error against stream density. The points are the system runs of
   the transistors with the arrays extracted at 1/8, 1/2 and 7/8. The lines
   are the model without noise on each corner's block parameters, every 1/32
   of density, and lie within 0.002% of full scale of a straight line.

.. figure:: noise_corners.png

   Static output noise density at full scale and at midscale, the .noise
   estimate of the transistors with the arrays extracted at each corner, with
   the model's own full-scale density at tt. The full-scale figures are 53.3,
   52.3 and 55.7 uV rms from 10 Hz to 50 kHz, and the midscale figures 17.3,
   18.0 and 16.6 uV rms.

.. figure:: step_tt.png

   The system run at 7/8 at tt, transistors with the arrays extracted: supply
   ramp, search, 1/8 and the step to 7/8, and the step against the 1% band of
   its own 128-clock mean. The grey band in the left panel marks the 40 us
   after the step that the settling row allows. The clock means enter the
   1% band 20.0 us after the step.

.. figure:: calibration_draws.png

   P/N imbalance of the worse bench after the search in the model's 1,000
   seeded mismatch draws at each corner, with the comparator's and the TIA's
   offsets, beside the same draws at code 16 before any trim. The worst draws
   after the search are 1.31%, 1.27% and 1.06% (means 0.36%, 0.37% and 0.34%),
   against the limit of 3%.

.. figure:: h2_tt.png

   Spectrum of the model's 1 kHz half-scale sine at tt with its noise, 2,048
   means of 32 clocks under a Hann window. The second harmonic reads
   -97.1 dBc, where a pure sine of the same frequency through the same
   transform reads -97.6 dBc, so the figure is the floor of the transform
   rather than a distortion of the model. The third harmonic reads -98.2 dBc
   on the model's noise.

.. figure:: tilt_noise.png

   Tilt-angle noise density through the 700 Hz, Q = 100 mirror from the
   model's full-scale output density, with the rms from 10 Hz up at tt. The
   figures are 2.66, 2.61 and 2.76 mdeg rms. At tt the rms from 10 Hz to
   650 Hz is 0.58 mdeg, so the band above 650 Hz, which holds the
   resonance, carries 2.60 mdeg (the root of 2.66 squared less 0.58
   squared), 95% of the noise power.

.. figure:: calib_hold.png

   P/N imbalance after the search at the corner's own temperature, and with
   the code found there held at 0 C and at 85 C, transistors with the arrays
   extracted (calib_hold). The worst is 0.85%, against the 3% of the
   project's own row.

5. Blocks
---------

The table below lists the leaves with their main devices and their VDD
current at tt. The currents are read off the CI run of 29e2177. The TIA's is
the operating point of tia_loop at zero input, and each array's is the sum
of its 32 P generator currents in the model bench's block run. The system
record at 1/2 gives 0.546 mA in reset and 0.563 mA in operation, so steer
with phase_gen is the difference, and bias with trim_dac, vcm and the
comparator at rest is what remains of the reset current. No run separates
these four.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Function
     - Main devices
     - VDD current at tt (uA)
   * - bias
     - V-I converter and cascoded mirrors
     - pfet_01v8_lvt amplifier that drives the P master gate directly, P master
       of 5 x 25 fingers of W=4.31 L=4 in the generator unit's model bin
       (134 unit areas), R_REF of 8 units of R_F (50 kOhm, I_REF 10 uA), N
       master of 23 separate W=4 L=19.9 devices in the N unit's model bin
     - 97, with trim_dac, vcm and the comparator
   * - trim_dac
     - 5-bit binary N-side trim and half-step unit
     - series stacks of the P generator unit, steered between the N master and
       a dump, 0.5% a step
     - in bias
   * - vcm
     - VDD/2 reference
     - res_high_po divider of 10 kOhm Thevenin resistance, 10 pF MIM
     - in bias
   * - gen_array
     - 32 cascoded P/N generator pairs of 2 uA
     - pfet_01v8 W=4 L=4 and nfet_01v8 W=4 L=8 generators, L=1 cascodes,
       each one W=4 finger, drawn (section 6)
     - 63.9 each
   * - steer
     - three P and three N switches, tap latch with gated feedback, decode
       with CAL override
     - pfet_01v8_lvt and nfet_01v8_lvt switches, 77 fF MIM on each drain
     - 17.6 with phase_gen, switching at 2 MHz
   * - phase_gen
     - non-overlapping phases and buffered CAL lines for 64 cells
     - RC delay of res_high_po and MIM for a gap that spreads less than gate
       delays over the corners
     - in steer
   * - tia
     - two-stage fully differential TIA with CMFB
     - nfet_01v8_lvt input pair, folded cascode, class-A output stage, R_F
       6.25 kOhm, C_F 255 pF and 20 pF Miller capacitor a side
     - 320.6, of which about 18 flow into the loads
   * - comparator
     - StrongARM latch with SR output latch
     - nfet_01v8 input pair W=16 L=2
     - in bias

6. Layout
---------

6.1 Generator array
~~~~~~~~~~~~~~~~~~~

One bench's generator array is drawn by layout/gen_array.tcl from the kit's
device generators (``make layout``). Every generator and cascode is one W=4
finger, as in the schematic and the bias masters, and a generator shares its
inner diffusion with its cascode. The eight active rows are N P P N N P P N
from top to bottom, mirrored about the middle tap strip, so the bench's P
total and N total share the array's centroid. A ring of 72 dummies with
every terminal tied to its supply surrounds them, with three substrate and
two well tap strips. Every P diffusion lies at least 2 um inside its n-well
edge, so that the well proximity effect, which the kit's models do not carry
and extraction does not see, leaves the P units as it leaves the undrawn P
master. The four bias lines are shared buses, and each pair's P and N outputs
run side by side on equal metal3 tracks to the top or bottom edge. VDD and
VSS are ports on the straps at both ends, so that the supply is fed from
both sides of the taps, and the 70 ports carry 72 labels.

The array measures 134.8 um by 66.0 um (8,896.8 um2). ``signoff run
signoff/gen_array.toml`` finds no DRC error in the kit's KLayout deck or in
Magic's full rules, and LVS matches 128 devices and 70 ports. The extraction
is capacitance only, so the supply slope that the two-ended feed removes is
not simulated. The table below gives its capacitance on the main nets of one
array, coupling included.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitance (fF)
   * - P_k, N_k (outer and inner columns)
     - 5.3 to 6.6
   * - internal generator drains
     - 1.1 to 1.3
   * - VBP, VCP, VBN, VCN
     - 191, 130, 263, 134
   * - VDD, VSS
     - 636, 692

Every whole-circuit bench simulates this extraction in place of the
schematic array.

.. figure:: gen_array_layout.png

   One generator array as drawn, showing the n-well, diffusion, poly, local
   interconnect, metal 1 to 3, via 1 and via 2 layers. The plot is to scale
   and spans the whole cell, 134.8 um wide and 66.0 um high. The P units lie
   in the dotted n-well rows, and the outer ring holds the dummies.

6.2 Logic
~~~~~~~~~

The logic is taken through the stock OpenROAD flow on the kit's sky130hd
cells by flow/flow.tcl (``make flow``), with one thread and a fixed seed. It
is timed and repaired at the slow (ss, -40 C, 1.60 V), slow_hot (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of the kit with a 2 MHz clock
and a 5% derate on cell and net delays both ways. At 1.60 V the ss cells lie
near their temperature inversion, so both ss temperatures are timed. The
supplies lie outside 1.71 V to 1.89 V, so they bound the IP's range. The
detailed-route violations count the router's errors, the antenna violations
after repair, and the final report's slew, capacitance and fanout
violations. Neither the Liberty nor the constraints set a fanout limit, so
the fanout count cannot be other than zero. The interface delays of flow/constraint.sdc follow the benches'
edges and the steer latches of section 3.1. Synthesis merges TAP2[k] with FIR
bit k + 1, which holds the same value, so 81 of the 112 registers remain. The
table below gives the figures of the flow's own reports in the flow bench's
run in the clean-clone CI of b2bc964.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - standard cells, of them registers
     - 306, 81
   * - cell area, die area (um2)
     - 3,665, 6,981
   * - detailed-route violations
     - 0
   * - worst slack, slow corner, setup and hold (ns)
     - 0.761 (hold, TAP2 register)
   * - worst slack, slow_hot corner, setup and hold (ns)
     - 0.727 (hold, TAP2 register)
   * - worst slack, fast corner, setup and hold (ns)
     - 0.225 (hold)
   * - worst setup slack over the three corners (ns)
     - 7.02 (CMPCLK output)
   * - flow time with one thread (s)
     - 101 wall, 80 CPU in the steps' logs

7. Real-number model
--------------------

model/esstilt_model.sv is a real-number SystemVerilog model of the analog part,
run in Icarus with the product logic (rtl/esstilt_logic.sv) around it. Each of
the 64 pairs has its own P and N current with its own mismatch draw, its own
white and 1/f noise, which does not depend on the code, and its own activation
delay. The two benches alternate in DRZ, and each pair delivers a full half
period shifted by its delay, since the charge stored on a floating drain in
the gap reaches the next connected node. The TIA is its DC transimpedance and
one pole, and the coherent noise of the bias lines is one process for both
benches, scaled by the delivering bench's code c = (2n - 32) / 32, so that its
power goes with c squared. The trim factor multiplies every N current, and the
comparator decides at the rising edge of CMPCLK against its threshold. The
pole is integrated exactly between clock edges and activation times.

Every parameter comes from block runs that the bench using the model makes at
its own corner, with the generator array extracted. The table below lists
them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - Unit currents, trim weights
     - bias, trim_dac and both arrays, every drain held at VDD/2, one
       operating point a trim state
   * - Pair and bias noise densities
     - the same circuit, .noise of one pair alone and of one bench at full
       scale, separated into the pair's own part and the coherent part, each
       fitted as white x (1 + corner / f) from 10 Hz to 50 kHz
   * - Transimpedance, pole, TIA offset and noise
     - tia on its own bias block with the harness loads, operating points at
       0 and 64 uA, .ac and .noise
   * - Comparator threshold
     - comparator on the TIA's source impedance, bisection with a fresh
       transient a trial
   * - Activation delays
     - phase_gen driving all 64 steer cells through the phase lines, each
       cell's A and B current sensed on its own
   * - Mismatch sigmas (model bench only)
     - a header copy with the kit's mismatch switch on and a fixed seed,
       six dies of bias, trim_dac and one array, ten of the TIA and ten of
       the comparator, with a nominal copy that must give the plain header's
       I_REF and R_F within 0.1%

The model bench runs 1,000 seeded mismatch draws of the search with the
comparator's and the TIA's offsets, a 1 kHz half-scale sine from a
second-order modulator for the second harmonic (a Hann-windowed transform of
2,048 means of 32 clocks), and a 16 ms record at full scale whose noise must
agree with the model's own density. The tilt noise is that density times the
squared response of the mirror of the Frigerio paper (*Modeling and
Experimental Verification of the Impact of Noise Sources on Projection
Accuracy of MEMS Linear Micromirrors for Raster Scanning Applications*,
section 3.1, equation 1: 700 Hz, Q of 100, 13 degrees for 0.8 V), integrated
from 10 Hz to 50 kHz at full scale, since a record long enough for the mirror
to ring up would take seconds of 2 MHz clocks.

The system bench and the model_search bench make only what a record without
noise needs: the unit currents and trim weights, the transimpedance, pole and
offset, and the comparator threshold, with no noise analysis and no
activation run. Without delays the model's pairs switch at the clock edge.
On the records of the CI run of 29e2177 this moved the model's level by at
most 1.5 uV (slow_cold, 7/8) at the nine corners and densities and left every
trim code where it was, since a delay shifts both ends of a pair's half alike.
The model_search bench runs the model's search on the nominal die of its
corner's block runs, with the noise off, and its row holds the imbalance after
the search to the 3% of the imbalance rows.

The model holds no static nonlinearity of the TIA and no modulation of its
virtual ground, which the Frigerio paper names (section 4) as the cause of a
second harmonic near -72 dBc in its circuit simulations. DRZ with unit taps
leaves the model linear in the tap bits, so its second harmonic shows the
modulator and the model's noise alone.

In the CI runs of 37f22fc and 4c4e55d the model's full-scale output noise from
its own density (52.5, 51.4 and 55.1 uV rms at tt, slow_cold and fast_hot)
lies within 2% of the transistors' .noise estimate (53.3, 52.3 and 55.7 uV
rms), and its DC levels lie within 0.101% of full scale of the transistors'.
The model's search ends on 16.5 at tt and slow_cold, where the transistors end
on 15.5, because the pre-trim imbalance at code 16 is 0.06% to 0.11%, a
fraction of the 0.5% step, so the first decision rests on about half a
millivolt. That step makes most of the 0.1% between the two at 1/8 and 7/8. At
fast_hot both end on 15.5 and agree within 0.004%.

8. Verification
---------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figures are a stationary .noise estimate with full-scale
taps held static, and they say so. A static bench sees one bench delivering all
the time, which overstates generator flicker by about 3 dB against DRZ.
The resistors' own noise contributions were not listed in these runs.

The logic bench (benches/logic_bench.sv) runs the product logic around the
model in Icarus, on a nominal parameter file with the noise off. It programs
ten P/N imbalances, among them one at each end of the trim range and one
whose truncated code leaves more than half a step, and checks every search
clock by clock against the code that the model's currents call for: the
settling slot, each CMPCLK pulse and decision, TRIMH, the verify slot, DONE,
and the residue within half a step after TRIMH. It takes resets at both full
scales, during operation off the clock edges and during a CMPCLK pulse, and
checks 64 clocks of taps on both edges and the output level at five
densities. The reset test (benches/logic_reset.sv) starts with every input
and register unknown, asserts RST_N while the other inputs are still unknown,
and counts every output bit that is unknown or floating from then on, through
the search and 100 clocks of operation.

Each configuration carries planted faults, each a patch that the run applies
to a copy of the project and a slip that a designer could make. The table
below lists them with the row that must catch them.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tia_miller_cap_small
     - the TIA's Miller capacitor too small
     - tia_phase_margin (tia_loop)
   * - trim_switches_inverted
     - the trim switches' gates taken from the buffered bit
     - model_search_nominal (model_search)
   * - search_bit_on_wrong_level
     - the search clears its trial bit when CMP is high
     - logic_bench (logic)
   * - floating_dummy_gate
     - the dummy generators' gates left untied
     - lvs of the gen_array configuration

Figures not yet met stand in signoff/pending.
