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
before the first time point. ``bench::run_ngspice`` now writes a .spiceinit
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
enough to give a systematic offset of 1.39 mV. The comparator bench runs with
reltol=1e-6, vntol=1e-10 and abstol=1e-15, and a further tightening to 1e-7
gave the same figures.

5. Comparator output glitched at each decision
----------------------------------------------

SET and RESET of the output SR latch could pulse together while the StrongARM
outputs were still both falling. The inverters in front of the SR latch now
switch at about 0.7 V, so only the winning side crosses.
