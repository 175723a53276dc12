* ----------------------------------------------------------------------------
* trim_dac.sp  5-bit steered current trim of the N master
* ----------------------------------------------------------------------------
.subckt trim_dac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMH VBP VBN

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
XINVNAhalf     halfbar     TRIMH    VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPAhalf     halfbar     TRIMH    VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XINVNBhalf     halfbuf     halfbar  VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPBhalf     halfbuf     halfbar  VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26

XINVNAbit0     bit0bar     TRIM0    VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPAbit0     bit0bar     TRIM0    VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XINVNBbit0     bit0buf     bit0bar  VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPBbit0     bit0buf     bit0bar  VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26

XINVNAbit1     bit1bar     TRIM1    VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPAbit1     bit1bar     TRIM1    VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XINVNBbit1     bit1buf     bit1bar  VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPBbit1     bit1buf     bit1bar  VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26

XINVNAbit2     bit2bar     TRIM2    VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPAbit2     bit2bar     TRIM2    VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XINVNBbit2     bit2buf     bit2bar  VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPBbit2     bit2buf     bit2bar  VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26

XINVNAbit3     bit3bar     TRIM3    VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPAbit3     bit3bar     TRIM3    VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XINVNBbit3     bit3buf     bit3bar  VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPBbit3     bit3buf     bit3bar  VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26

XINVNAbit4     bit4bar     TRIM4    VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPAbit4     bit4bar     TRIM4    VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XINVNBbit4     bit4buf     bit4bar  VSS         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XINVPBbit4     bit4buf     bit4bar  VDD         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26    ps=2.26

* ----------------------------------------------------------------------------
* Binary sources
* ----------------------------------------------------------------------------
* Each source stays on and is steered to VBN or dumped to VSS, so a code
* change leaves the long stacks at their operating point.

* 0.25 % of the N master, 40 in series by 1
XSRChalf_0     halfstack1  VBP      VDD         VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_1     halfstack2  VBP      halfstack1  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_2     halfstack3  VBP      halfstack2  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_3     halfstack4  VBP      halfstack3  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_4     halfstack5  VBP      halfstack4  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_5     halfstack6  VBP      halfstack5  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_6     halfstack7  VBP      halfstack6  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_7     halfstack8  VBP      halfstack7  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_8     halfstack9  VBP      halfstack8  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_9     halfstack10 VBP      halfstack9  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_10    halfstack11 VBP      halfstack10 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_11    halfstack12 VBP      halfstack11 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_12    halfstack13 VBP      halfstack12 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_13    halfstack14 VBP      halfstack13 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_14    halfstack15 VBP      halfstack14 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_15    halfstack16 VBP      halfstack15 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_16    halfstack17 VBP      halfstack16 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_17    halfstack18 VBP      halfstack17 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_18    halfstack19 VBP      halfstack18 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_19    halfstack20 VBP      halfstack19 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_20    halfstack21 VBP      halfstack20 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_21    halfstack22 VBP      halfstack21 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_22    halfstack23 VBP      halfstack22 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_23    halfstack24 VBP      halfstack23 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_24    halfstack25 VBP      halfstack24 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_25    halfstack26 VBP      halfstack25 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_26    halfstack27 VBP      halfstack26 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_27    halfstack28 VBP      halfstack27 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_28    halfstack29 VBP      halfstack28 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_29    halfstack30 VBP      halfstack29 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_30    halfstack31 VBP      halfstack30 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_31    halfstack32 VBP      halfstack31 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_32    halfstack33 VBP      halfstack32 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_33    halfstack34 VBP      halfstack33 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_34    halfstack35 VBP      halfstack34 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_35    halfstack36 VBP      halfstack35 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_36    halfstack37 VBP      halfstack36 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_37    halfstack38 VBP      halfstack37 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_38    halfstack39 VBP      halfstack38 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRChalf_39    halfdrain   VBP      halfstack39 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XONhalf        VBN         halfbar  halfdrain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XDUMPhalf      VSS         halfbuf  halfdrain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* 0.5 % of the N master, 20 in series by 1
XSRCbit0_0     bit0stack1  VBP      VDD         VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_1     bit0stack2  VBP      bit0stack1  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_2     bit0stack3  VBP      bit0stack2  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_3     bit0stack4  VBP      bit0stack3  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_4     bit0stack5  VBP      bit0stack4  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_5     bit0stack6  VBP      bit0stack5  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_6     bit0stack7  VBP      bit0stack6  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_7     bit0stack8  VBP      bit0stack7  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_8     bit0stack9  VBP      bit0stack8  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_9     bit0stack10 VBP      bit0stack9  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_10    bit0stack11 VBP      bit0stack10 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_11    bit0stack12 VBP      bit0stack11 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_12    bit0stack13 VBP      bit0stack12 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_13    bit0stack14 VBP      bit0stack13 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_14    bit0stack15 VBP      bit0stack14 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_15    bit0stack16 VBP      bit0stack15 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_16    bit0stack17 VBP      bit0stack16 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_17    bit0stack18 VBP      bit0stack17 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_18    bit0stack19 VBP      bit0stack18 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit0_19    bit0drain   VBP      bit0stack19 VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XONbit0        VBN         bit0bar  bit0drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XDUMPbit0      VSS         bit0buf  bit0drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* 1 % of the N master, 10 in series by 1
XSRCbit1_0     bit1stack1  VBP      VDD         VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_1     bit1stack2  VBP      bit1stack1  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_2     bit1stack3  VBP      bit1stack2  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_3     bit1stack4  VBP      bit1stack3  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_4     bit1stack5  VBP      bit1stack4  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_5     bit1stack6  VBP      bit1stack5  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_6     bit1stack7  VBP      bit1stack6  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_7     bit1stack8  VBP      bit1stack7  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_8     bit1stack9  VBP      bit1stack8  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit1_9     bit1drain   VBP      bit1stack9  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XONbit1        VBN         bit1bar  bit1drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XDUMPbit1      VSS         bit1buf  bit1drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* 2 % of the N master, 5 in series by 1
XSRCbit2_0     bit2stack1  VBP      VDD         VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit2_1     bit2stack2  VBP      bit2stack1  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit2_2     bit2stack3  VBP      bit2stack2  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit2_3     bit2stack4  VBP      bit2stack3  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XSRCbit2_4     bit2drain   VBP      bit2stack4  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
XONbit2        VBN         bit2bar  bit2drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XDUMPbit2      VSS         bit2buf  bit2drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* 4 % of the N master, 5 in series by 2
* two and four fingers a level, so that each bins as the W=4 unit
XSRCbit3_0     bit3stack1  VBP      VDD         VDD  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=17.16   ps=17.16   nf=2
XSRCbit3_1     bit3stack2  VBP      bit3stack1  VDD  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=17.16   ps=17.16   nf=2
XSRCbit3_2     bit3stack3  VBP      bit3stack2  VDD  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=17.16   ps=17.16   nf=2
XSRCbit3_3     bit3stack4  VBP      bit3stack3  VDD  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=17.16   ps=17.16   nf=2
XSRCbit3_4     bit3drain   VBP      bit3stack4  VDD  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=17.16   ps=17.16   nf=2
XONbit3        VBN         bit3bar  bit3drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XDUMPbit3      VSS         bit3buf  bit3drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* 8 % of the N master, 5 in series by 4
XSRCbit4_0     bit4stack1  VBP      VDD         VDD  sky130_fd_pr__pfet_01v8     w=16    l=4    ad=4.64   as=4.64   pd=34.32   ps=34.32   nf=4
XSRCbit4_1     bit4stack2  VBP      bit4stack1  VDD  sky130_fd_pr__pfet_01v8     w=16    l=4    ad=4.64   as=4.64   pd=34.32   ps=34.32   nf=4
XSRCbit4_2     bit4stack3  VBP      bit4stack2  VDD  sky130_fd_pr__pfet_01v8     w=16    l=4    ad=4.64   as=4.64   pd=34.32   ps=34.32   nf=4
XSRCbit4_3     bit4stack4  VBP      bit4stack3  VDD  sky130_fd_pr__pfet_01v8     w=16    l=4    ad=4.64   as=4.64   pd=34.32   ps=34.32   nf=4
XSRCbit4_4     bit4drain   VBP      bit4stack4  VDD  sky130_fd_pr__pfet_01v8     w=16    l=4    ad=4.64   as=4.64   pd=34.32   ps=34.32   nf=4
XONbit4        VBN         bit4bar  bit4drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XDUMPbit4      VSS         bit4buf  bit4drain   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

.ends trim_dac
