* ----------------------------------------------------------------------------
* harness_circuit.sp  circuit, loads and pin resistors of the outputs
* ----------------------------------------------------------------------------
* The including deck drives the logic outputs at their source nodes ST1_0 to
* ST2_31, STRIM0 to STRIM4, STRIMH, SCAL, SCMPCLK and SDONE.

* ----------------------------------------------------------------------------
* Logic outputs through 1 kOhm
* ----------------------------------------------------------------------------
RTAP1_31 ST1_31   TAP1_31 1k
RTAP1_30 ST1_30   TAP1_30 1k
RTAP1_29 ST1_29   TAP1_29 1k
RTAP1_28 ST1_28   TAP1_28 1k
RTAP1_27 ST1_27   TAP1_27 1k
RTAP1_26 ST1_26   TAP1_26 1k
RTAP1_25 ST1_25   TAP1_25 1k
RTAP1_24 ST1_24   TAP1_24 1k
RTAP1_23 ST1_23   TAP1_23 1k
RTAP1_22 ST1_22   TAP1_22 1k
RTAP1_21 ST1_21   TAP1_21 1k
RTAP1_20 ST1_20   TAP1_20 1k
RTAP1_19 ST1_19   TAP1_19 1k
RTAP1_18 ST1_18   TAP1_18 1k
RTAP1_17 ST1_17   TAP1_17 1k
RTAP1_16 ST1_16   TAP1_16 1k
RTAP1_15 ST1_15   TAP1_15 1k
RTAP1_14 ST1_14   TAP1_14 1k
RTAP1_13 ST1_13   TAP1_13 1k
RTAP1_12 ST1_12   TAP1_12 1k
RTAP1_11 ST1_11   TAP1_11 1k
RTAP1_10 ST1_10   TAP1_10 1k
RTAP1_9  ST1_9    TAP1_9  1k
RTAP1_8  ST1_8    TAP1_8  1k
RTAP1_7  ST1_7    TAP1_7  1k
RTAP1_6  ST1_6    TAP1_6  1k
RTAP1_5  ST1_5    TAP1_5  1k
RTAP1_4  ST1_4    TAP1_4  1k
RTAP1_3  ST1_3    TAP1_3  1k
RTAP1_2  ST1_2    TAP1_2  1k
RTAP1_1  ST1_1    TAP1_1  1k
RTAP1_0  ST1_0    TAP1_0  1k
RTAP2_31 ST2_31   TAP2_31 1k
RTAP2_30 ST2_30   TAP2_30 1k
RTAP2_29 ST2_29   TAP2_29 1k
RTAP2_28 ST2_28   TAP2_28 1k
RTAP2_27 ST2_27   TAP2_27 1k
RTAP2_26 ST2_26   TAP2_26 1k
RTAP2_25 ST2_25   TAP2_25 1k
RTAP2_24 ST2_24   TAP2_24 1k
RTAP2_23 ST2_23   TAP2_23 1k
RTAP2_22 ST2_22   TAP2_22 1k
RTAP2_21 ST2_21   TAP2_21 1k
RTAP2_20 ST2_20   TAP2_20 1k
RTAP2_19 ST2_19   TAP2_19 1k
RTAP2_18 ST2_18   TAP2_18 1k
RTAP2_17 ST2_17   TAP2_17 1k
RTAP2_16 ST2_16   TAP2_16 1k
RTAP2_15 ST2_15   TAP2_15 1k
RTAP2_14 ST2_14   TAP2_14 1k
RTAP2_13 ST2_13   TAP2_13 1k
RTAP2_12 ST2_12   TAP2_12 1k
RTAP2_11 ST2_11   TAP2_11 1k
RTAP2_10 ST2_10   TAP2_10 1k
RTAP2_9  ST2_9    TAP2_9  1k
RTAP2_8  ST2_8    TAP2_8  1k
RTAP2_7  ST2_7    TAP2_7  1k
RTAP2_6  ST2_6    TAP2_6  1k
RTAP2_5  ST2_5    TAP2_5  1k
RTAP2_4  ST2_4    TAP2_4  1k
RTAP2_3  ST2_3    TAP2_3  1k
RTAP2_2  ST2_2    TAP2_2  1k
RTAP2_1  ST2_1    TAP2_1  1k
RTAP2_0  ST2_0    TAP2_0  1k
RTRIM4   STRIM4   TRIM4   1k
RTRIM3   STRIM3   TRIM3   1k
RTRIM2   STRIM2   TRIM2   1k
RTRIM1   STRIM1   TRIM1   1k
RTRIM0   STRIM0   TRIM0   1k
RTRIMH   STRIMH   TRIMH   1k
RCAL     SCAL     CAL     1k
RCMPCLK  SCMPCLK  CMPCLK  1k
RDONE    SDONE    DONE    1k
CDONE  DONE  VSS   10f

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
CCMP   CMP   VSS   10f
