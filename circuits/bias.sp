* ----------------------------------------------------------------------------
* bias.sp  V-I converter and cascoded mirror bias
* ----------------------------------------------------------------------------
.subckt bias VDD VSS VREF LBO VBP VCP VBN VCN ITIA

* ----------------------------------------------------------------------------
* V-I amplifier
* ----------------------------------------------------------------------------
* tail 8 uA, 4 P units
XTAIL          tail         VBP      VDD          VDD  sky130_fd_pr__pfet_01v8     w=16    l=4    ad=4.64   as=4.64   pd=34.32   ps=34.32   nf=4

* The amplifier drives the master gate directly. An NMOS pass device
* cannot feed the master, since VBP falls to 0.41 V at ss, 1.71 V and 0 C.

* lvt pair, large area for flicker on I_REF
XINREF         drainref     VREF     tail         VDD  sky130_fd_pr__pfet_01v8_lvt w=24    l=4    ad=6.96   as=6.96   pd=48.58   ps=48.58
XINFB          drainfb      FB       tail         VDD  sky130_fd_pr__pfet_01v8_lvt w=24    l=4    ad=6.96   as=6.96   pd=48.58   ps=48.58

* mirror loads, long for flicker
XLOADREF       drainref     drainref VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58    ps=8.58
XLOADFB        drainfb      drainfb  VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSINKUP        up           drainref VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSINKOUT       LBO          drainfb  VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58    ps=8.58
* lvt mirror puts its node near the NMOS diode voltage
XPULLUP        up           up       VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSOURCEOUT     LBO          up       VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* P master and reference resistor
* ----------------------------------------------------------------------------
* 5 in series by 25 in parallel of the P generator unit, 10 uA
* Each level is one device of 25 fingers. The models bin on finger width, and
* one 100 um finger carries 22 % less per micron at tt. The five-high stack
* carries 6 % less than the single generator unit at the same gate voltage,
* so each finger is 4.31 um wide, in the unit's width bin (3 um to 5 um),
* to hold each generator at 2 uA with I_REF at 10 uA. Within the bin the
* current grows by about 0.8 % for each 1 % of width, so 4.25 um fell 1.15 %
* short.
XPM0           masterp1     VBP      VDD          VDD  sky130_fd_pr__pfet_01v8     w=107.75 l=4    ad=31.25  as=31.25  pd=230    ps=230    nf=25
XPM1           masterp2     VBP      masterp1     VDD  sky130_fd_pr__pfet_01v8     w=107.75 l=4    ad=31.25  as=31.25  pd=230    ps=230    nf=25
XPM2           masterp3     VBP      masterp2     VDD  sky130_fd_pr__pfet_01v8     w=107.75 l=4    ad=31.25  as=31.25  pd=230    ps=230    nf=25
XPM3           masterp4     VBP      masterp3     VDD  sky130_fd_pr__pfet_01v8     w=107.75 l=4    ad=31.25  as=31.25  pd=230    ps=230    nf=25
XPM4           masterpdrain VBP      masterp4     VDD  sky130_fd_pr__pfet_01v8     w=107.75 l=4    ad=31.25  as=31.25  pd=230    ps=230    nf=25

* master cascode at the array current density, 5 units
XPMC           FB           VCP      masterpdrain VDD  sky130_fd_pr__pfet_01v8     w=20    l=1    ad=5.8    as=5.8    pd=42.9    ps=42.9    nf=5

* R_REF of 8 units of R_F, 50 kOhm for I_REF = 10 uA
* Every piece is the R_F unit, so the gain V_REF x R_F / R_REF tracks.
XRREF0         FB           rref1    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF1         rref1        rref2    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF2         rref2        rref3    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF3         rref3        rref4    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF4         rref4        rref5    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF5         rref5        rref6    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF6         rref6        rref7    VSS sky130_fd_pr__res_high_po_1p41 l=25.93
XRREF7         rref7        VSS      VSS sky130_fd_pr__res_high_po_1p41 l=25.93

* ----------------------------------------------------------------------------
* N master
* ----------------------------------------------------------------------------
* N copy, 46 W=4 fingers a level, 1.73 times the P master or 17.3 uA
XNC0           copy1        VBP      VDD          VDD  sky130_fd_pr__pfet_01v8     w=184   l=4    ad=53.36  as=53.36  pd=394.68  ps=394.68  nf=46
XNC1           copy2        VBP      copy1        VDD  sky130_fd_pr__pfet_01v8     w=184   l=4    ad=53.36  as=53.36  pd=394.68  ps=394.68  nf=46
XNC2           copy3        VBP      copy2        VDD  sky130_fd_pr__pfet_01v8     w=184   l=4    ad=53.36  as=53.36  pd=394.68  ps=394.68  nf=46
XNC3           copy4        VBP      copy3        VDD  sky130_fd_pr__pfet_01v8     w=184   l=4    ad=53.36  as=53.36  pd=394.68  ps=394.68  nf=46
XNC4           copydrain    VBP      copy4        VDD  sky130_fd_pr__pfet_01v8     w=184   l=4    ad=53.36  as=53.36  pd=394.68  ps=394.68  nf=46
XNCC           VBN          VCP      copydrain    VDD  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=85.8    ps=85.8    nf=10

* 23 long N devices in one level, 18.8 uA at code 16
* The kit scales its ss and ff threshold shift by the total width of an
* instance, so every finger is its own W=4 instance like the generator unit.
* The unit gains 3.8 % on a series stack of units from slow_cold to fast_hot,
* mostly with temperature. One level at L=19.9 stays in the unit's model bin
* (8 um to 20.2 um) and follows it within 0.3 %. L sets N equal to P at
* code 16.
XNMC           VBN          VCN      masterndrain VSS  sky130_fd_pr__nfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=85.8    ps=85.8    nf=10
XNM0           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM1           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM2           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM3           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM4           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM5           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM6           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM7           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM8           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM9           masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM10          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM11          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM12          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM13          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM14          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM15          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM16          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM17          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM18          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM19          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM20          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM21          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58
XNM22          masterndrain VBN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=19.9 ad=1.16   as=1.16   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* VCN diode, sized for generator Vds of Vdsat + 0.1 V
XVCNP          vcnsource    VBP      VDD          VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XVCNPC         VCN          VCP      vcnsource    VDD  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58    ps=8.58
XVCN           VCN          VCN      VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* reference diode at 0.4 uA a unit, so its sinks work at low Vds
XREFP          refsource    VBP      VDD          VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XREFPC         VBT          VCP      refsource    VDD  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58    ps=8.58
XREF           VBT          VBT      VSS          VSS  sky130_fd_pr__nfet_01v8     w=20    l=8    ad=5.8    as=5.8    pd=42.9    ps=42.9    nf=5

* VCP diode, sized for generator Vsd of Vdsat + 0.1 V
XVCP           VCP          VCP      VDD          VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=2.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XVCPSINK       VCP          VBT      VSS          VSS  sky130_fd_pr__nfet_01v8     w=20    l=8    ad=5.8    as=5.8    pd=42.9    ps=42.9    nf=5

* ----------------------------------------------------------------------------
* TIA reference
* ----------------------------------------------------------------------------
* 10 uA cascoded sink, 25 reference units
XTIAC          ITIA         VCN      tiasource    VSS  sky130_fd_pr__nfet_01v8     w=20    l=1    ad=5.8    as=5.8    pd=42.9    ps=42.9    nf=5
XTIA           tiasource    VBT      VSS          VSS  sky130_fd_pr__nfet_01v8     w=100   l=8    ad=29     as=29     pd=214.5   ps=214.5   nf=25

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* weak pull-up
XKICKUP0       start1       VSS      VDD          VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XKICKUP1       start2       VSS      start1       VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XKICKUP2       start3       VSS      start2       VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XKICKUP3       kick         VSS      start3       VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* released by the reference current
XKICKDN        kick         VBT      VSS          VSS  sky130_fd_pr__nfet_01v8     w=20    l=8    ad=5.8    as=5.8    pd=42.9    ps=42.9    nf=5

* kick VBP and VCP while no reference current flows
XKICKBP        VBP          kick     VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XKICKCP        VCP          kick     VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42    ps=1.42

.ends bias
