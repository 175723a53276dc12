* ----------------------------------------------------------------------------
* vcm.sp  mid-supply common-mode reference
* ----------------------------------------------------------------------------
.subckt vcm VDD VSS VCM

* divider
* two 10 kOhm units a side, 10 kOhm Thevenin at 45 uA
XRT1  VDD  RT1  VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XRT2  RT1  VCM  VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XRB1  VCM  RB1  VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XRB2  RB1  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=42.2

* decoupling
* 10 pF, corner near 1.6 MHz with the 10 kOhm source
XCD1  VCM  VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD2  VCM  VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends vcm
