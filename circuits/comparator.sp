* ----------------------------------------------------------------------------
* comparator.sp  StrongARM latch comparator with SR output latch
* ----------------------------------------------------------------------------
.subckt comparator VDD VSS INP INN CMPCLK CMP

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
XCKN1 CLKB   CMPCLK VSS    VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCKP1 CLKB   CMPCLK VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* drives the tail and four precharge gates
XCKN2 CLKI   CLKB   VSS    VSS sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XCKP2 CLKI   CLKB   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* tail switch
XTAIL TAIL   CLKI   VSS    VSS sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* input pair, 32 um2 each for an offset sigma near 1 mV
XINP  DRAINP INP    TAIL   VSS sky130_fd_pr__nfet_01v8     w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
XINN  DRAINN INN    TAIL   VSS sky130_fd_pr__nfet_01v8     w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58

* cross-coupled pairs, L=0.5 to keep their mismatch small
XLNP  OUTN   OUTP   DRAINP VSS sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLNN  OUTP   OUTN   DRAINN VSS sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
* lvt so that regeneration starts before the winning side dips below 0.9 V
XLPP  OUTN   OUTP   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLPN  OUTP   OUTN   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* precharge
XPRP  OUTP   CLKI   VDD    VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPRN  OUTN   CLKI   VDD    VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPRDP DRAINP CLKI   VDD    VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPRDN DRAINN CLKI   VDD    VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* Weak long PMOS puts the threshold near 0.7 V. Both outputs fall together
* before regeneration, and a standard threshold would then pulse SET and
* RESET at once and glitch CMP.
XSETN SET    OUTN   VSS    VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSETP SET    OUTN   VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XRSTN RESET  OUTP   VSS    VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRSTP RESET  OUTP   VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* NOR SR latch
* ----------------------------------------------------------------------------
* Q = NOR(RESET, QB)
XQN1  Q      RESET  VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XQN2  Q      QB     VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XQP1  QS     RESET  VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQP2  Q      QB     QS     VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* QB = NOR(SET, Q)
XQBN1 QB     SET    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XQBN2 QB     Q      VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XQBP1 QBS    SET    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQBP2 QB     Q      QBS    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XOUTN CMP    QB     VSS    VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XOUTP CMP    QB     VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends comparator
