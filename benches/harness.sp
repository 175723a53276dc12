* ----------------------------------------------------------------------------
* harness.sp  whole-circuit surroundings shared by the esstilt benches
* ----------------------------------------------------------------------------
* The including deck supplies the sources of CLK, BS and RST_N (nodes CLKS, BSS
* and RSTS, before their source resistors) and the d_cosim model named logic.

.include harness_supply.sp

* ----------------------------------------------------------------------------
* Logic through bridges at half the supply
* ----------------------------------------------------------------------------
* The logic's 2 MHz clock is digital, with rising edges at 250 ns + k x 500 ns.
* The analog CLK pin gets the same edges from the deck only where phase_gen
* has phases to make, because every analog clock edge costs the whole circuit
* some twenty time points, and while CAL is high phase_gen parks both phases.
VCTL   CTL   0     0
ACLOCK CTL   DCLK  logic_clock
.model logic_clock d_osc cntl_array=[0 1] freq_array=[2meg 2meg] duty_cycle=0.5 init_phase=0
AIN    [RST_N BS CMP] [DRST DBS DCMP] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
ALOGIC [DCLK DRST DBS DCMP] [DT1_31 DT1_30 DT1_29 DT1_28 DT1_27 DT1_26 DT1_25 DT1_24
+ DT1_23 DT1_22 DT1_21 DT1_20 DT1_19 DT1_18 DT1_17 DT1_16 DT1_15 DT1_14 DT1_13 DT1_12
+ DT1_11 DT1_10 DT1_9 DT1_8 DT1_7 DT1_6 DT1_5 DT1_4 DT1_3 DT1_2 DT1_1 DT1_0 DT2_31
+ DT2_30 DT2_29 DT2_28 DT2_27 DT2_26 DT2_25 DT2_24 DT2_23 DT2_22 DT2_21 DT2_20 DT2_19
+ DT2_18 DT2_17 DT2_16 DT2_15 DT2_14 DT2_13 DT2_12 DT2_11 DT2_10 DT2_9 DT2_8 DT2_7 DT2_6
+ DT2_5 DT2_4 DT2_3 DT2_2 DT2_1 DT2_0 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0 DTRIMH DCAL
+ DCMPCLK DDONE] logic
AOUT [DT1_31 DT1_30 DT1_29 DT1_28 DT1_27 DT1_26 DT1_25 DT1_24 DT1_23 DT1_22 DT1_21
+ DT1_20 DT1_19 DT1_18 DT1_17 DT1_16 DT1_15 DT1_14 DT1_13 DT1_12 DT1_11 DT1_10 DT1_9
+ DT1_8 DT1_7 DT1_6 DT1_5 DT1_4 DT1_3 DT1_2 DT1_1 DT1_0 DT2_31 DT2_30 DT2_29 DT2_28
+ DT2_27 DT2_26 DT2_25 DT2_24 DT2_23 DT2_22 DT2_21 DT2_20 DT2_19 DT2_18 DT2_17 DT2_16
+ DT2_15 DT2_14 DT2_13 DT2_12 DT2_11 DT2_10 DT2_9 DT2_8 DT2_7 DT2_6 DT2_5 DT2_4 DT2_3
+ DT2_2 DT2_1 DT2_0 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0 DTRIMH DCAL DCMPCLK DDONE]
+ [ST1_31 ST1_30 ST1_29 ST1_28 ST1_27 ST1_26 ST1_25 ST1_24 ST1_23 ST1_22 ST1_21 ST1_20
+ ST1_19 ST1_18 ST1_17 ST1_16 ST1_15 ST1_14 ST1_13 ST1_12 ST1_11 ST1_10 ST1_9 ST1_8
+ ST1_7 ST1_6 ST1_5 ST1_4 ST1_3 ST1_2 ST1_1 ST1_0 ST2_31 ST2_30 ST2_29 ST2_28 ST2_27
+ ST2_26 ST2_25 ST2_24 ST2_23 ST2_22 ST2_21 ST2_20 ST2_19 ST2_18 ST2_17 ST2_16 ST2_15
+ ST2_14 ST2_13 ST2_12 ST2_11 ST2_10 ST2_9 ST2_8 ST2_7 ST2_6 ST2_5 ST2_4 ST2_3 ST2_2
+ ST2_1 ST2_0 STRIM4 STRIM3 STRIM2 STRIM1 STRIM0 STRIMH SCAL SCMPCLK SDONE] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.include harness_circuit.sp
