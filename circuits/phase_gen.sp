* ----------------------------------------------------------------------------
* phase_gen.sp  non-overlapping phase generator with calibration park
* ----------------------------------------------------------------------------
.subckt phase_gen VDD VSS CLK CAL PH1 PH1B PH2 PH2B CALD CALDB

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
XNCK1  CLKB           CLK            VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPCK1  CLKB           CLK            VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNCK2  CLKI           CLKB           VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPCK2  CLKI           CLKB           VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

XNCA1  CALB           CAL            VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPCA1  CALB           CAL            VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNCA2  CALI           CALB           VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPCA2  CALI           CALB           VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Gap delays
* ----------------------------------------------------------------------------
* Each gap is set mostly by an RC of res_high_po and MIM, which spreads about
* 1.55:1 over the corners where gate delays spread nearly 2:1. The sense
* inverter taps the driven line itself, so the gap also covers the driver.
* 18 um of 0p35 (about 18 kOhm) into 7 x 7 um of MIM (about 100 fF) gives
* 1.6 ns at fast_hot, 2.1 ns at tt and 2.8 ns at slow_cold between the data
* and VCM switch gates of the farthest cell. The threshold inverters have
* L=0.5 to hold the mismatch sigma of the gap near 25 ps.

* PH1 delayed and inverted
XNS1   PH1_SENSE      PH1            VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPS1   PH1_SENSE      PH1            VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XR1    PH1_SENSE      PH1_RAMP       VSS                sky130_fd_pr__res_high_po_0p35 l=18
XC1    PH1_RAMP       VSS                               sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XNT1   PH1_SHARP      PH1_RAMP       VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPT1   PH1_SHARP      PH1_RAMP       VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XND1   PH1_DELAYED_B  PH1_SHARP      VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPD1   PH1_DELAYED_B  PH1_SHARP      VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* PH2 delayed and inverted
XNS2   PH2_SENSE      PH2            VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPS2   PH2_SENSE      PH2            VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XR2    PH2_SENSE      PH2_RAMP       VSS                sky130_fd_pr__res_high_po_0p35 l=18
XC2    PH2_RAMP       VSS                               sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XNT2   PH2_SHARP      PH2_RAMP       VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPT2   PH2_SHARP      PH2_RAMP       VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XND2   PH2_DELAYED_B  PH2_SHARP      VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPD2   PH2_DELAYED_B  PH2_SHARP      VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* CALD delayed
XNS3   CALD_SENSE     CALD           VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPS3   CALD_SENSE     CALD           VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XR3    CALD_SENSE     CALD_RAMP      VSS                sky130_fd_pr__res_high_po_0p35 l=18
XC3    CALD_RAMP      VSS                               sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XNT3   CALD_DELAYED   CALD_RAMP      VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPT3   CALD_DELAYED   CALD_RAMP      VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Phase enable
* ----------------------------------------------------------------------------
* RUN = NOR(CALI, CALD_DELAYED)
XNRU1  RUN            CALI           VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XNRU2  RUN            CALD_DELAYED   VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPRU1  RUN_STACK      CALI           VDD           VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPRU2  RUN            CALD_DELAYED   RUN_STACK     VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* PH1_N = NAND(CLKI, PH2_DELAYED_B, RUN)
XNA11  PH1_N          CLKI           PH1_STACK1    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XNA12  PH1_STACK1     PH2_DELAYED_B  PH1_STACK2    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XNA13  PH1_STACK2     RUN            VSS           VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XPA11  PH1_N          CLKI           VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPA12  PH1_N          PH2_DELAYED_B  VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPA13  PH1_N          RUN            VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* PH2_N = NAND(CLKB, PH1_DELAYED_B, RUN)
XNA21  PH2_N          CLKB           PH2_STACK1    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XNA22  PH2_STACK1     PH1_DELAYED_B  PH2_STACK2    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XNA23  PH2_STACK2     RUN            VSS           VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XPA21  PH2_N          CLKB           VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPA22  PH2_N          PH1_DELAYED_B  VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPA23  PH2_N          RUN            VDD           VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* CALD_N = NAND(CALI, PH1_DELAYED_B, PH2_DELAYED_B)
* CALD rises only once both phases have been low for a gap, so the rising
* edge of CAL is break-before-make as well.
XNA31  CALD_N         CALI           CALD_STACK1   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNA32  CALD_STACK1    PH1_DELAYED_B  CALD_STACK2   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNA33  CALD_STACK2    PH2_DELAYED_B  VSS           VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPA31  CALD_N         CALI           VDD           VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPA32  CALD_N         PH1_DELAYED_B  VDD           VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPA33  CALD_N         PH2_DELAYED_B  VDD           VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Line drivers
* ----------------------------------------------------------------------------
* Each line carries 64 steer cells (0.8 pF behind 300 Ohm). The true phase
* has three stages and its complement four, sized so that both edges land
* together.

* PH1
XNA1A  PH1_A1         PH1_N          VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPA1A  PH1_A1         PH1_N          VDD           VDD  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XNA1B  PH1_A2         PH1_A1         VSS           VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPA1B  PH1_A2         PH1_A1         VDD           VDD  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
XNA1C  PH1            PH1_A2         VSS           VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPA1C  PH1            PH1_A2         VDD           VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

* PH1B
XNB1A  PH1B_1         PH1_N          VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98
XPB1A  PH1B_1         PH1_N          VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 ad=0.493 as=0.493 pd=3.98  ps=3.98
XNB1B  PH1B_2         PH1B_1         VSS           VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB1B  PH1B_2         PH1B_1         VDD           VDD  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XNB1C  PH1B_3         PH1B_2         VSS           VSS  sky130_fd_pr__nfet_01v8 w=5.5  l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XPB1C  PH1B_3         PH1B_2         VDD           VDD  sky130_fd_pr__pfet_01v8 w=14   l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
XNB1D  PH1B           PH1B_3         VSS           VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPB1D  PH1B           PH1B_3         VDD           VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

* PH2
XNA2A  PH2_A1         PH2_N          VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPA2A  PH2_A1         PH2_N          VDD           VDD  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XNA2B  PH2_A2         PH2_A1         VSS           VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPA2B  PH2_A2         PH2_A1         VDD           VDD  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
XNA2C  PH2            PH2_A2         VSS           VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPA2C  PH2            PH2_A2         VDD           VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

* PH2B
XNB2A  PH2B_1         PH2_N          VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98
XPB2A  PH2B_1         PH2_N          VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 ad=0.493 as=0.493 pd=3.98  ps=3.98
XNB2B  PH2B_2         PH2B_1         VSS           VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB2B  PH2B_2         PH2B_1         VDD           VDD  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XNB2C  PH2B_3         PH2B_2         VSS           VSS  sky130_fd_pr__nfet_01v8 w=5.5  l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XPB2C  PH2B_3         PH2B_2         VDD           VDD  sky130_fd_pr__pfet_01v8 w=14   l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
XNB2D  PH2B           PH2B_3         VSS           VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPB2D  PH2B           PH2B_3         VDD           VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

* CALD
XNC1   CALD_1         CALD_N         VSS           VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPC1   CALD_1         CALD_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XNC2   CALD_2         CALD_1         VSS           VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPC2   CALD_2         CALD_1         VDD           VDD  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
XNC3   CALD           CALD_2         VSS           VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPC3   CALD           CALD_2         VDD           VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

* CALDB
* four stages, as for the phase complements
XNE1   CALDB_1        CALD_N         VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98
XPE1   CALDB_1        CALD_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 ad=0.493 as=0.493 pd=3.98  ps=3.98
XNE2   CALDB_2        CALDB_1        VSS           VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPE2   CALDB_2        CALDB_1        VDD           VDD  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XNE3   CALDB_3        CALDB_2        VSS           VSS  sky130_fd_pr__nfet_01v8 w=5.5  l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XPE3   CALDB_3        CALDB_2        VDD           VDD  sky130_fd_pr__pfet_01v8 w=14   l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
XNE4   CALDB          CALDB_3        VSS           VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPE4   CALDB          CALDB_3        VDD           VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

.ends phase_gen
