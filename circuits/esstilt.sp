* ----------------------------------------------------------------------------
* esstilt.sp  top level of the esstilt DAC
* ----------------------------------------------------------------------------
* Instances and estimated wire loads only. The leaves come from the cell list.
.subckt esstilt VDD VSS VREF CLK TAP1_0 TAP1_1 TAP1_2 TAP1_3 TAP1_4 TAP1_5 TAP1_6 TAP1_7
+ TAP1_8 TAP1_9 TAP1_10 TAP1_11 TAP1_12 TAP1_13 TAP1_14 TAP1_15 TAP1_16 TAP1_17 TAP1_18
+ TAP1_19 TAP1_20 TAP1_21 TAP1_22 TAP1_23 TAP1_24 TAP1_25 TAP1_26 TAP1_27 TAP1_28
+ TAP1_29 TAP1_30 TAP1_31 TAP2_0 TAP2_1 TAP2_2 TAP2_3 TAP2_4 TAP2_5 TAP2_6 TAP2_7 TAP2_8
+ TAP2_9 TAP2_10 TAP2_11 TAP2_12 TAP2_13 TAP2_14 TAP2_15 TAP2_16 TAP2_17 TAP2_18 TAP2_19
+ TAP2_20 TAP2_21 TAP2_22 TAP2_23 TAP2_24 TAP2_25 TAP2_26 TAP2_27 TAP2_28 TAP2_29
+ TAP2_30 TAP2_31 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMH CAL CMPCLK OUTP OUTN CMP

* ----------------------------------------------------------------------------
* Bias, trim and common mode
* ----------------------------------------------------------------------------
* the V-I loop closes through its break pair LBO and VBP
XBIAS  VDD VSS VREF VBP VBP VCP VBN VCN IBTIA bias
XTRIM  VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMH VBP VBN trim_dac
XVCM   VDD VSS VCM vcm

* bias line wires from bias to the two arrays
* The arrays' own bias buses, 0.14 pF to 0.27 pF a line in each, come with
* their extraction.
CWBP   VBP   VSS 0.2p
CWCP   VCP   VSS 0.2p
CWBN   VBN   VSS 0.2p
CWCN   VCN   VSS 0.2p

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
XPHASE VDD VSS CLK CAL PH1 PH1B PH2 PH2B CALD CALDB phase_gen

* phase and calibration lines
* about 2.5 mm across both benches, in two segments of 150 Ohm and 0.15 pF
RW_PH1_A PH1   PH1M 150
RW_PH1_B PH1M PH1F 150
CW_PH1_D PH1   VSS 0.1p
CW_PH1_M PH1M VSS 0.15p
CW_PH1_F PH1F VSS 0.15p
RW_PH1B_A PH1B  PH1BM 150
RW_PH1B_B PH1BM PH1BF 150
CW_PH1B_D PH1B  VSS 0.1p
CW_PH1B_M PH1BM VSS 0.15p
CW_PH1B_F PH1BF VSS 0.15p
RW_PH2_A PH2   PH2M 150
RW_PH2_B PH2M PH2F 150
CW_PH2_D PH2   VSS 0.1p
CW_PH2_M PH2M VSS 0.15p
CW_PH2_F PH2F VSS 0.15p
RW_PH2B_A PH2B  PH2BM 150
RW_PH2B_B PH2BM PH2BF 150
CW_PH2B_D PH2B  VSS 0.1p
CW_PH2B_M PH2BM VSS 0.15p
CW_PH2B_F PH2BF VSS 0.15p
RW_CALD_A CALD  CALDM 150
RW_CALD_B CALDM CALDF 150
CW_CALD_D CALD  VSS 0.1p
CW_CALD_M CALDM VSS 0.15p
CW_CALD_F CALDF VSS 0.15p
RW_CALDB_A CALDB CALDBM 150
RW_CALDB_B CALDBM CALDBF 150
CW_CALDB_D CALDB VSS 0.1p
CW_CALDB_M CALDBM VSS 0.15p
CW_CALDB_F CALDBF VSS 0.15p

* ----------------------------------------------------------------------------
* Benches
* ----------------------------------------------------------------------------
XGEN1 VDD VSS VBP VCP VBN VCN P1_0 P1_1 P1_2 P1_3 P1_4 P1_5 P1_6 P1_7 P1_8 P1_9 P1_10
+ P1_11 P1_12 P1_13 P1_14 P1_15 P1_16 P1_17 P1_18 P1_19 P1_20 P1_21 P1_22 P1_23 P1_24
+ P1_25 P1_26 P1_27 P1_28 P1_29 P1_30 P1_31 N1_0 N1_1 N1_2 N1_3 N1_4 N1_5 N1_6 N1_7 N1_8
+ N1_9 N1_10 N1_11 N1_12 N1_13 N1_14 N1_15 N1_16 N1_17 N1_18 N1_19 N1_20 N1_21 N1_22
+ N1_23 N1_24 N1_25 N1_26 N1_27 N1_28 N1_29 N1_30 N1_31 gen_array
XGEN2 VDD VSS VBP VCP VBN VCN P2_0 P2_1 P2_2 P2_3 P2_4 P2_5 P2_6 P2_7 P2_8 P2_9 P2_10
+ P2_11 P2_12 P2_13 P2_14 P2_15 P2_16 P2_17 P2_18 P2_19 P2_20 P2_21 P2_22 P2_23 P2_24
+ P2_25 P2_26 P2_27 P2_28 P2_29 P2_30 P2_31 N2_0 N2_1 N2_2 N2_3 N2_4 N2_5 N2_6 N2_7 N2_8
+ N2_9 N2_10 N2_11 N2_12 N2_13 N2_14 N2_15 N2_16 N2_17 N2_18 N2_19 N2_20 N2_21 N2_22
+ N2_23 N2_24 N2_25 N2_26 N2_27 N2_28 N2_29 N2_30 N2_31 gen_array

* bench 1 steering, cells 0 to 15 on the near segment
XS1_0   VDD VSS TAP1_0   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_0   N1_0   A B VCM steer
XS1_1   VDD VSS TAP1_1   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_1   N1_1   A B VCM steer
XS1_2   VDD VSS TAP1_2   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_2   N1_2   A B VCM steer
XS1_3   VDD VSS TAP1_3   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_3   N1_3   A B VCM steer
XS1_4   VDD VSS TAP1_4   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_4   N1_4   A B VCM steer
XS1_5   VDD VSS TAP1_5   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_5   N1_5   A B VCM steer
XS1_6   VDD VSS TAP1_6   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_6   N1_6   A B VCM steer
XS1_7   VDD VSS TAP1_7   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_7   N1_7   A B VCM steer
XS1_8   VDD VSS TAP1_8   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_8   N1_8   A B VCM steer
XS1_9   VDD VSS TAP1_9   PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_9   N1_9   A B VCM steer
XS1_10  VDD VSS TAP1_10  PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_10  N1_10  A B VCM steer
XS1_11  VDD VSS TAP1_11  PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_11  N1_11  A B VCM steer
XS1_12  VDD VSS TAP1_12  PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_12  N1_12  A B VCM steer
XS1_13  VDD VSS TAP1_13  PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_13  N1_13  A B VCM steer
XS1_14  VDD VSS TAP1_14  PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_14  N1_14  A B VCM steer
XS1_15  VDD VSS TAP1_15  PH1M PH1BM PH2M PH2BM CALDM CALDBM P1_15  N1_15  A B VCM steer
XS1_16  VDD VSS TAP1_16  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_16  N1_16  A B VCM steer
XS1_17  VDD VSS TAP1_17  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_17  N1_17  A B VCM steer
XS1_18  VDD VSS TAP1_18  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_18  N1_18  A B VCM steer
XS1_19  VDD VSS TAP1_19  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_19  N1_19  A B VCM steer
XS1_20  VDD VSS TAP1_20  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_20  N1_20  A B VCM steer
XS1_21  VDD VSS TAP1_21  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_21  N1_21  A B VCM steer
XS1_22  VDD VSS TAP1_22  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_22  N1_22  A B VCM steer
XS1_23  VDD VSS TAP1_23  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_23  N1_23  A B VCM steer
XS1_24  VDD VSS TAP1_24  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_24  N1_24  A B VCM steer
XS1_25  VDD VSS TAP1_25  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_25  N1_25  A B VCM steer
XS1_26  VDD VSS TAP1_26  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_26  N1_26  A B VCM steer
XS1_27  VDD VSS TAP1_27  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_27  N1_27  A B VCM steer
XS1_28  VDD VSS TAP1_28  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_28  N1_28  A B VCM steer
XS1_29  VDD VSS TAP1_29  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_29  N1_29  A B VCM steer
XS1_30  VDD VSS TAP1_30  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_30  N1_30  A B VCM steer
XS1_31  VDD VSS TAP1_31  PH1F PH1BF PH2F PH2BF CALDF CALDBF P1_31  N1_31  A B VCM steer

* bench 2 steering, cells 0 to 15 on the near segment
XS2_0   VDD VSS TAP2_0   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_0   N2_0   A B VCM steer
XS2_1   VDD VSS TAP2_1   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_1   N2_1   A B VCM steer
XS2_2   VDD VSS TAP2_2   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_2   N2_2   A B VCM steer
XS2_3   VDD VSS TAP2_3   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_3   N2_3   A B VCM steer
XS2_4   VDD VSS TAP2_4   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_4   N2_4   A B VCM steer
XS2_5   VDD VSS TAP2_5   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_5   N2_5   A B VCM steer
XS2_6   VDD VSS TAP2_6   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_6   N2_6   A B VCM steer
XS2_7   VDD VSS TAP2_7   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_7   N2_7   A B VCM steer
XS2_8   VDD VSS TAP2_8   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_8   N2_8   A B VCM steer
XS2_9   VDD VSS TAP2_9   PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_9   N2_9   A B VCM steer
XS2_10  VDD VSS TAP2_10  PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_10  N2_10  A B VCM steer
XS2_11  VDD VSS TAP2_11  PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_11  N2_11  A B VCM steer
XS2_12  VDD VSS TAP2_12  PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_12  N2_12  A B VCM steer
XS2_13  VDD VSS TAP2_13  PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_13  N2_13  A B VCM steer
XS2_14  VDD VSS TAP2_14  PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_14  N2_14  A B VCM steer
XS2_15  VDD VSS TAP2_15  PH2M PH2BM PH1M PH1BM CALDM CALDBM P2_15  N2_15  A B VCM steer
XS2_16  VDD VSS TAP2_16  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_16  N2_16  A B VCM steer
XS2_17  VDD VSS TAP2_17  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_17  N2_17  A B VCM steer
XS2_18  VDD VSS TAP2_18  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_18  N2_18  A B VCM steer
XS2_19  VDD VSS TAP2_19  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_19  N2_19  A B VCM steer
XS2_20  VDD VSS TAP2_20  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_20  N2_20  A B VCM steer
XS2_21  VDD VSS TAP2_21  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_21  N2_21  A B VCM steer
XS2_22  VDD VSS TAP2_22  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_22  N2_22  A B VCM steer
XS2_23  VDD VSS TAP2_23  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_23  N2_23  A B VCM steer
XS2_24  VDD VSS TAP2_24  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_24  N2_24  A B VCM steer
XS2_25  VDD VSS TAP2_25  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_25  N2_25  A B VCM steer
XS2_26  VDD VSS TAP2_26  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_26  N2_26  A B VCM steer
XS2_27  VDD VSS TAP2_27  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_27  N2_27  A B VCM steer
XS2_28  VDD VSS TAP2_28  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_28  N2_28  A B VCM steer
XS2_29  VDD VSS TAP2_29  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_29  N2_29  A B VCM steer
XS2_30  VDD VSS TAP2_30  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_30  N2_30  A B VCM steer
XS2_31  VDD VSS TAP2_31  PH2F PH2BF PH1F PH1BF CALDF CALDBF P2_31  N2_31  A B VCM steer

* summing and common-mode bus wires
CWA    A     VSS 0.5p
CWB    B     VSS 0.5p
CWVCM  VCM   VSS 0.5p

* ----------------------------------------------------------------------------
* Amplifier and comparator
* ----------------------------------------------------------------------------
XTIA   VDD VSS VCM IBTIA A B OUTP OUTN OUTP OUTN CMLOOP CMLOOP tia
XCMP   VDD VSS OUTP OUTN CMPCLK CMP comparator

* output wires
CWOP   OUTP  VSS 0.2p
CWON   OUTN  VSS 0.2p

.ends esstilt
