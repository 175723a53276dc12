esstilt static noise bench
* ----------------------------------------------------------------------------
* noise.sp  static output noise at full scale or at midscale
* ----------------------------------------------------------------------------
* benches/noise.tcl runs this circuit with mid = 0 (every tap at 1) and
* mid = 1 (odd taps at 0). CLK is held high, so bench 1 delivers and its
* latches are opaque. Their state, and every other node, comes from nodesets
* that the bench writes from a settling run at the same corner.
.include ../circuits/esstilt.sp
.option sparse

* ----------------------------------------------------------------------------
* Supply, reference and static logic levels
* ----------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VREFS  VREFS 0     dc 0.5 ac 1
RREF   VREFS VREF  1k
VHI    HI    0     {vdd}
VODD   ODD   0     {vdd * (1 - mid)}
RCLK   HI    CLK   1k
RTH    HI    TRIM4 1k
RTL0   VSS   TRIM0 1k
RTL1   VSS   TRIM1 1k
RTL2   VSS   TRIM2 1k
RTL3   VSS   TRIM3 1k
RTLH   VSS   TRIMH 1k
RCAL   VSS   CAL   1k
RCMP   VSS   CMPCLK 1k

* taps through 1 kOhm, both benches alike
RT1_0   HI   TAP1_0 1k
RT1_1   ODD  TAP1_1 1k
RT1_2   HI   TAP1_2 1k
RT1_3   ODD  TAP1_3 1k
RT1_4   HI   TAP1_4 1k
RT1_5   ODD  TAP1_5 1k
RT1_6   HI   TAP1_6 1k
RT1_7   ODD  TAP1_7 1k
RT1_8   HI   TAP1_8 1k
RT1_9   ODD  TAP1_9 1k
RT1_10  HI   TAP1_10 1k
RT1_11  ODD  TAP1_11 1k
RT1_12  HI   TAP1_12 1k
RT1_13  ODD  TAP1_13 1k
RT1_14  HI   TAP1_14 1k
RT1_15  ODD  TAP1_15 1k
RT1_16  HI   TAP1_16 1k
RT1_17  ODD  TAP1_17 1k
RT1_18  HI   TAP1_18 1k
RT1_19  ODD  TAP1_19 1k
RT1_20  HI   TAP1_20 1k
RT1_21  ODD  TAP1_21 1k
RT1_22  HI   TAP1_22 1k
RT1_23  ODD  TAP1_23 1k
RT1_24  HI   TAP1_24 1k
RT1_25  ODD  TAP1_25 1k
RT1_26  HI   TAP1_26 1k
RT1_27  ODD  TAP1_27 1k
RT1_28  HI   TAP1_28 1k
RT1_29  ODD  TAP1_29 1k
RT1_30  HI   TAP1_30 1k
RT1_31  ODD  TAP1_31 1k
RT2_0   HI   TAP2_0 1k
RT2_1   ODD  TAP2_1 1k
RT2_2   HI   TAP2_2 1k
RT2_3   ODD  TAP2_3 1k
RT2_4   HI   TAP2_4 1k
RT2_5   ODD  TAP2_5 1k
RT2_6   HI   TAP2_6 1k
RT2_7   ODD  TAP2_7 1k
RT2_8   HI   TAP2_8 1k
RT2_9   ODD  TAP2_9 1k
RT2_10  HI   TAP2_10 1k
RT2_11  ODD  TAP2_11 1k
RT2_12  HI   TAP2_12 1k
RT2_13  ODD  TAP2_13 1k
RT2_14  HI   TAP2_14 1k
RT2_15  ODD  TAP2_15 1k
RT2_16  HI   TAP2_16 1k
RT2_17  ODD  TAP2_17 1k
RT2_18  HI   TAP2_18 1k
RT2_19  ODD  TAP2_19 1k
RT2_20  HI   TAP2_20 1k
RT2_21  ODD  TAP2_21 1k
RT2_22  HI   TAP2_22 1k
RT2_23  ODD  TAP2_23 1k
RT2_24  HI   TAP2_24 1k
RT2_25  ODD  TAP2_25 1k
RT2_26  HI   TAP2_26 1k
RT2_27  ODD  TAP2_27 1k
RT2_28  HI   TAP2_28 1k
RT2_29  ODD  TAP2_29 1k
RT2_30  HI   TAP2_30 1k
RT2_31  ODD  TAP2_31 1k

* ----------------------------------------------------------------------------
* Circuit and loads
* ----------------------------------------------------------------------------
XDUT VDD VSS VREF CLK TAP1_0 TAP1_1 TAP1_2 TAP1_3 TAP1_4 TAP1_5 TAP1_6 TAP1_7 TAP1_8
+ TAP1_9 TAP1_10 TAP1_11 TAP1_12 TAP1_13 TAP1_14 TAP1_15 TAP1_16 TAP1_17 TAP1_18 TAP1_19
+ TAP1_20 TAP1_21 TAP1_22 TAP1_23 TAP1_24 TAP1_25 TAP1_26 TAP1_27 TAP1_28 TAP1_29
+ TAP1_30 TAP1_31 TAP2_0 TAP2_1 TAP2_2 TAP2_3 TAP2_4 TAP2_5 TAP2_6 TAP2_7 TAP2_8 TAP2_9
+ TAP2_10 TAP2_11 TAP2_12 TAP2_13 TAP2_14 TAP2_15 TAP2_16 TAP2_17 TAP2_18 TAP2_19
+ TAP2_20 TAP2_21 TAP2_22 TAP2_23 TAP2_24 TAP2_25 TAP2_26 TAP2_27 TAP2_28 TAP2_29
+ TAP2_30 TAP2_31 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMH CAL CMPCLK OUTP OUTN CMP esstilt
CLP    OUTP  VSS   5p
RLP    OUTP  VSS   100k
CLN    OUTN  VSS   5p
RLN    OUTN  VSS   100k

.end
