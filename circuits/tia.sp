* ----------------------------------------------------------------------------
* tia.sp  fully differential transimpedance amplifier
* ----------------------------------------------------------------------------
.subckt tia VDD VSS VCM IBIAS A B OUTP OUTN FBP FBN CMO CMI

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* PMOS unit, 10 uA at Vdsat near 0.2 V. lvt puts IBIAS near VDD - 0.8 V,
* which leaves the bias block its sink compliance at 1.71 V.
XBP0    IBIAS  IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XBP1    VBN    IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XBP2    VCN    IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XBP3    VBS    IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58

* NMOS unit, 10 uA at Vdsat near 0.1 V
XBN0    VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XBN1    VCP    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* folded sink diode, L=4 for flicker
XBSK    VBS    VBS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58

* cascode gates, weak diodes for about 0.3 V across the shielded devices
XBCN    VCN    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.4  l=4    ad=0.406 as=0.406 pd=3.38   ps=3.38
XBCP    VCP    VCP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* tail, 40 uA
XT0     TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XT1     TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XT2     TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XT3     TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* input pair, lvt for the tail headroom at VCM = 0.855 V, 32 um2 for flicker
XINA    FOLDA  A      TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=32   l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58
XINB    FOLDB  B      TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=32   l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58

* top sources, 30 uA a side
* All of the top current is under common-mode control. A fixed share larger
* than the sink current lets the amplifier rest with both outputs at VSS and
* the input pair off, since the inputs follow the outputs through R_F.
XTPA0   FOLDA  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPA1   FOLDA  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPA2   FOLDA  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPA3   FOLDA  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPA4   FOLDA  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPA5   FOLDA  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPB0   FOLDB  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPB1   FOLDB  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPB2   FOLDB  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPB3   FOLDB  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPB4   FOLDB  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XTPB5   FOLDB  CMI    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58

* cascodes
XPCA    XA     VCP    FOLDA  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
XPCB    XB     VCP    FOLDB  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
XNCA    XA     VCN    SINKA  VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XNCB    XB     VCN    SINKB  VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* folded sinks, 10 uA, L=4 because their flicker reaches the input almost whole
XSKA    SINKA  VBS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XSKB    SINKB  VBS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Standard Vt and W=100 keep XA above the NMOS cascode at 167 uA (slow, cold)
* and XB below the PMOS cascode at 30 uA (fast, hot).
XOPA    OUTP   XA     VDD    VDD  sky130_fd_pr__pfet_01v8     w=100  l=0.5  ad=29    as=29    pd=200.58 ps=200.58
XOPB    OUTN   XB     VDD    VDD  sky130_fd_pr__pfet_01v8     w=100  l=0.5  ad=29    as=29    pd=200.58 ps=200.58

* class-A sinks, 90 uA a side
XONA0   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA1   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA2   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA3   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA4   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA5   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA6   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA7   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONA8   OUTP   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB0   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB1   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB2   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB3   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB4   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB5   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB6   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB7   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XONB8   OUTN   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* Miller compensation, 20 pF with 2.5 kOhm
XRZA    XA     ZA     VSS         sky130_fd_pr__res_high_po_0p35 l=1.5
XCCA    ZA     OUTP               sky130_fd_pr__cap_mim_m3_1  w=100  l=100
XRZB    XB     ZB     VSS         sky130_fd_pr__res_high_po_0p35 l=1.5
XCCB    ZB     OUTN               sky130_fd_pr__cap_mim_m3_1  w=100  l=100

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* output sense, 200 kOhm a side
XRSA    OUTP   SENSE  VSS         sky130_fd_pr__res_high_po_0p35 l=200
XRSB    OUTN   SENSE  VSS         sky130_fd_pr__res_high_po_0p35 l=200

* error amplifier, 10 uA tail
* Diode loads hold its gain near 0.6, so that the common-mode loop crosses
* below the differential one.
XCT     CTAIL  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XCMS    CMO    SENSE  CTAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XCMR    CREF   VCM    CTAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XCDS    CMO    CMO    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XCDR    CREF   CREF   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------
* R_F 6.25 kOhm, the unit of R_REF so that the gain tracks
XRFB    B      FBP    VSS         sky130_fd_pr__res_high_po_1p41 l=25.93
XRFA    A      FBN    VSS         sky130_fd_pr__res_high_po_1p41 l=25.93

* C_F 255 pF a side for the 100 kHz pole
XCFB0   B      FBP                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFB1   B      FBP                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFB2   B      FBP                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFB3   B      FBP                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFA0   A      FBN                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFA1   A      FBN                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFA2   A      FBN                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3
XCFA3   A      FBN                sky130_fd_pr__cap_mim_m3_1  w=178.3 l=178.3

.ends tia
