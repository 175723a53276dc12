gen_array noise at full scale
* ----------------------------------------------------------------------------
* array_noise.sp  output noise of the generator array alone
* ----------------------------------------------------------------------------
.option sparse

* ----------------------------------------------------------------------------
* Supply and held inputs
* ----------------------------------------------------------------------------
VDD     vdd     0       {vdd}
VSS     vss     0       0
VCM     cm      0       dc {vdd/2} ac 1
VA      a       cm      0
VB      b       cm      0

* ----------------------------------------------------------------------------
* Bias references, each device at 2 uA
* ----------------------------------------------------------------------------
* P and N units with their cascodes. Each generator's gate is taken from its
* cascode's drain, so it sits at the array's drain-source voltage.
XRPG    rsp     rbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58 ps=8.58
XRPC    rbp     rcp     rsp     vdd  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16   as=1.16   pd=8.58 ps=8.58
IRP     rbp     0       2u
XRNC    rbn     rcn     rsn     vss  sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16   as=1.16   pd=8.58 ps=8.58
XRNG    rsn     rbn     vss     vss  sky130_fd_pr__nfet_01v8 w=4    l=8   ad=1.16   as=1.16   pd=8.58 ps=8.58
IRN     vdd     rbn     2u

* cascode gate diodes of the bias block
XRCP    rcp     rcp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IRCP    rcp     0       2u
XRCN    rcn     rcn     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IRCN    vdd     rcn     2u

* ----------------------------------------------------------------------------
* Held bias lines
* ----------------------------------------------------------------------------
* Each source starts with its units off and is set to its reference's level
* after a first operating point. No branch joins a reference to the array,
* so only the array's own devices reach the outputs.
VHBP    vbp     0       {vdd}
VHCP    vcp     0       {vdd}
VHBN    vbn     0       0
VHCN    vcn     0       0

* ----------------------------------------------------------------------------
* Array at full scale
* ----------------------------------------------------------------------------
* Every tap at 1 sends each P drain into A and draws each N drain out of B.
* The drains go straight to the held inputs through zero-volt sensing
* sources. The steer switches would carry the same currents and are left out,
* so that their noise stays out of the figure.
XARR vdd vss vbp vcp vbn vcn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dp14 dp15 dp16 dp17 dp18 dp19 dp20 dp21 dp22 dp23 dp24 dp25 dp26 dp27 dp28 dp29 dp30 dp31
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 dn19
+ dn20 dn21 dn22 dn23 dn24 dn25 dn26 dn27 dn28 dn29 dn30 dn31 gen_array

VP0     dp0     a       0
VP1     dp1     a       0
VP2     dp2     a       0
VP3     dp3     a       0
VP4     dp4     a       0
VP5     dp5     a       0
VP6     dp6     a       0
VP7     dp7     a       0
VP8     dp8     a       0
VP9     dp9     a       0
VP10    dp10    a       0
VP11    dp11    a       0
VP12    dp12    a       0
VP13    dp13    a       0
VP14    dp14    a       0
VP15    dp15    a       0
VP16    dp16    a       0
VP17    dp17    a       0
VP18    dp18    a       0
VP19    dp19    a       0
VP20    dp20    a       0
VP21    dp21    a       0
VP22    dp22    a       0
VP23    dp23    a       0
VP24    dp24    a       0
VP25    dp25    a       0
VP26    dp26    a       0
VP27    dp27    a       0
VP28    dp28    a       0
VP29    dp29    a       0
VP30    dp30    a       0
VP31    dp31    a       0

VN0     b       dn0     0
VN1     b       dn1     0
VN2     b       dn2     0
VN3     b       dn3     0
VN4     b       dn4     0
VN5     b       dn5     0
VN6     b       dn6     0
VN7     b       dn7     0
VN8     b       dn8     0
VN9     b       dn9     0
VN10    b       dn10    0
VN11    b       dn11    0
VN12    b       dn12    0
VN13    b       dn13    0
VN14    b       dn14    0
VN15    b       dn15    0
VN16    b       dn16    0
VN17    b       dn17    0
VN18    b       dn18    0
VN19    b       dn19    0
VN20    b       dn20    0
VN21    b       dn21    0
VN22    b       dn22    0
VN23    b       dn23    0
VN24    b       dn24    0
VN25    b       dn25    0
VN26    b       dn26    0
VN27    b       dn27    0
VN28    b       dn28    0
VN29    b       dn29    0
VN30    b       dn30    0
VN31    b       dn31    0

* ----------------------------------------------------------------------------
* Transimpedance and pole of the TIA
* ----------------------------------------------------------------------------
* The current into A less the current into B, through R_F = 6.25 kOhm and a
* 100 kHz pole, both noiseless.
FA      0       out     VA      1
FB      out     0       VB      1
RF      out     0       6.25k   noisy=0
CF      out     0       254.65p

.control
set valid = 1

* ----------------------------------------------------------------------------
* Bias levels from the references
* ----------------------------------------------------------------------------
op
let vdsat_pg = abs(@m.xrpg.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_ng = abs(@m.xrng.msky130_fd_pr__nfet_01v8[vdsat])
let supply = v(vdd)
alter vhbp dc = v(rbp)
alter vhcp dc = v(rcp)
alter vhbn dc = v(rbn)
alter vhcn dc = v(rcn)
set plot_levels = $curplot

* ----------------------------------------------------------------------------
* Operating point of the array
* ----------------------------------------------------------------------------
* Each unit within 3 % of 2 uA, every generator with more drain-source voltage
* than its reference's saturation voltage.
op
set plot_op = $curplot
let unit_min_ua = 1e3
let unit_max_ua = 0
let margin_p_mv = 1e3
let margin_n_mv = 1e3
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach unit i(vp$k) i(vn$k)
    if $unit * 1e6 < unit_min_ua
      let unit_min_ua = $unit * 1e6
    end
    if $unit * 1e6 > unit_max_ua
      let unit_max_ua = $unit * 1e6
    end
  end
  let margin = (v(vdd) - v(xarr.sp$k) - {$plot_levels}.vdsat_pg) * 1e3
  if margin < margin_p_mv
    let margin_p_mv = margin
  end
  let margin = (v(xarr.sn$k) - {$plot_levels}.vdsat_ng) * 1e3
  if margin < margin_n_mv
    let margin_n_mv = margin
  end
end
let unit_ua = (i(va) - i(vb)) * 1e6 / 64
let out_fs_v = v(out)
if unit_min_ua < 1.94
  set valid = 0
end
if unit_max_ua > 2.06
  set valid = 0
end
if margin_p_mv <= 0
  set valid = 0
end
if margin_n_mv <= 0
  set valid = 0
end

* ----------------------------------------------------------------------------
* Noise, 10 Hz to 50 kHz
* ----------------------------------------------------------------------------
* The plot left current by noise holds the integrated noise.
noise v(out) vcm dec 25 10 50k
let fs_uvrms = onoise_total * 1e6
set plot_fs = $curplot

* The same with every unit off leaves the bench's own noise.
alter vhbp dc = {$plot_levels}.supply
alter vhbn dc = 0
noise v(out) vcm dec 25 10 50k
let off_uvrms = onoise_total * 1e6
let fs_uvrms = {$plot_fs}.fs_uvrms
if off_uvrms > 0.01 * fs_uvrms
  set valid = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
foreach name unit_ua unit_min_ua unit_max_ua out_fs_v margin_p_mv margin_n_mv
  let $name = {$plot_op}.$name
end
if $valid = 1
  echo "fs_uvrms = $&fs_uvrms"
  echo "off_uvrms = $&off_uvrms"
  echo "unit_ua = $&unit_ua"
  echo "unit_min_ua = $&unit_min_ua"
  echo "unit_max_ua = $&unit_max_ua"
  echo "out_fs_v = $&out_fs_v"
  echo "gen_margin_p_mv = $&margin_p_mv"
  echo "gen_margin_n_mv = $&margin_n_mv"
else
  echo "array_noise: operating point or bench noise not as intended, no figures"
end
.endc

.end
