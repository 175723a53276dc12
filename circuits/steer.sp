* ----------------------------------------------------------------------------
* steer.sp  steering switches, tap latch and decode of one pair
* ----------------------------------------------------------------------------
* PH and PHB are the own bench's phase, PHO and PHOB the other bench's. CAL is
* the buffered calibration line, high with both phases parked low, and CALB its
* complement.
.subckt steer VDD VSS TAP PH PHB PHO PHOB CAL CALB P N A B VCM

* ----------------------------------------------------------------------------
* Tap inverter
* ----------------------------------------------------------------------------
* minimum devices, the tap line sees one gate
XTIN  TAPB TAP  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP  TAPB TAP  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Data latch, transparent while PH is low
* ----------------------------------------------------------------------------
* LX holds the inverted tap, D the tap and DN its complement
XLTN  TAPB PHB  LX   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLTP  TAPB PH   LX   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLIN  D    LX   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLIP  D    LX   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLDN  DN   D    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP  DN   D    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* feedback gate, closed only while PH is high
* DN already carries the level of LX, so the loop needs no third inverter.
* The feedback is open whenever the input gate conducts, so a write never
* fights it and works at any ratio of sizes.
XLFN  DN   PH   LX   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLFP  DN   PHB  LX   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Decode
* ----------------------------------------------------------------------------
* Every switch gate is one stage from the phase lines. The VCM gates copy
* the B-side gates with the data input tied, so data and VCM gates see the
* same delay at every corner and the non-overlap reaches them whole.

* GPA low steers P to A: not (PH and D, or CAL)
XAPN1 GPA  PH   APX  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAPN2 APX  D    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAPN3 GPA  CAL  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAPP1 APY  PH   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAPP2 APY  D    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAPP3 GPA  CAL  APY  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GNA high steers N to A: not ((PHB or D) and CALB)
* The pull-down is a stack of two, so each is twice the width of a single
* pull-down, and N to A turns off with the delay of GNB and GNV.
XANN1 ANX  PHB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XANN2 ANX  D    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XANN3 GNA  CALB ANX  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XANP1 ANY  PHB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XANP2 GNA  D    ANY  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XANP3 GNA  CALB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GPB low steers P to B: not (PH and DN)
XBPN1 GPB  PH   BPX  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBPN2 BPX  DN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBPP1 GPB  PH   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBPP2 GPB  DN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GNB high steers N to B: not (PHB or DN)
XBNN1 GNB  PHB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBNN2 GNB  DN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBNP1 BNY  PHB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNP2 GNB  DN   BNY  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GPV low steers P to VCM: not PHO, a copy of the GPB gate with DN tied high
* The tied-off PMOS of the copy is left out and its drain junction is
* carried by XVPP1, so that GPV sees the load of GPB.
XVPN1 GPV  PHO  VPX  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVPN2 VPX  VDD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVPP1 GPV  PHO  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.24 as=0.12 pd=2.84 ps=1.42

* GNV high steers N to VCM: not PHOB, a copy of the GNB gate with DN tied low
* The tied-off NMOS is left out in the same way and XVNN1 carries its drain.
XVNN1 GNV  PHOB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.24 as=0.12 pd=2.84 ps=1.42
XVNP1 VNY  PHOB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XVNP2 GNV  VSS  VNY  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* lvt on both sides, since the buses sit near 0.86 V at 1.71 V, and small
* to keep charge injection low
XSPA  A    GPA  P    VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSPB  B    GPB  P    VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSPV  VCM  GPV  P    VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSNA  A    GNA  N    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNB  B    GNB  N    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNV  VCM  GNV  N    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Drain capacitors
* ----------------------------------------------------------------------------
* 77 fF of MIM. With the junctions the drain still carries 72 fF at low
* capacitance, which holds it within 0.1 V at 2.4 uA over a 3 ns gap.
XCP   P    VSS  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCN   N    VSS  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

.ends steer
