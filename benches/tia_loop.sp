esstilt tia loop margins
* ----------------------------------------------------------------------------
* tia_loop.sp  differential and common-mode loop margins of tia
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, reference and common mode
* ----------------------------------------------------------------------------
* The amplifier has a supply of its own, so that idd_ua stays its current.
VDD       vdd       0         {vdd}
VSUPPLY   vddbias   0         {vdd}
VREFSRC   vrefsrc   0         0.5
RREFSRC   vrefsrc   vref      1k
VCMS      vcms      0         {vdd/2}
RCM       vcms      vcm       10k
CCM       vcm       0         10p

* ----------------------------------------------------------------------------
* Bias and trim at code 16, wired as in the top level
* ----------------------------------------------------------------------------
* The arrays are left out. Only the DC current of ITIA reaches the amplifier.
XBIAS     vddbias 0 vref vbp vbp vcp vbn vcn itia bias
XTRIM     vddbias 0 trim0 trim1 trim2 trim3 trim4 trimh vbp vbn trim_dac
VTRIMLOW  trimlow   0         0
VTRIMHIGH trimhigh  0         {vdd}
RTRIM0    trimlow   trim0     1k
RTRIM1    trimlow   trim1     1k
RTRIM2    trimlow   trim2     1k
RTRIM3    trimlow   trim3     1k
RTRIM4    trimhigh  trim4     1k
RTRIMH    trimlow   trimh     1k

* bias current sense
VIBIAS    ibias     itia      dc 0

* ----------------------------------------------------------------------------
* Amplifier and loads
* ----------------------------------------------------------------------------
XDUT      vdd 0 vcm ibias a b outp outn fbp fbn cmo cmi tia

* next stage on each output
CLP       outp      0         5p
RLP       outp      0         100k
CLN       outn      0         5p
RLN       outn      0         100k

* array capacitance on each input
CA        a         0         5p
CB        b         0         5p

* input current into A and out of B, set in the analysis
IA        0         a         dc 0
IB        b         0         dc 0

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* Each break holds a series voltage source and a shunt current source for
* the double injection of Middlebrook, since neither side of either break is
* an ideal source or load. The OUTN side is wired in reverse, so that the same
* ac magnitude drives the two sides in antiphase.
VDP       fbp       outp      dc 0 ac 0
IDP       0         outp      dc 0 ac 0
VDN       outn      fbn       dc 0 ac 0
IDN       outn      0         dc 0 ac 0
VCB       cmi       cmo       dc 0 ac 0
ICB       0         cmo       dc 0 ac 0

* keeps the operating point of each ac analysis as a plot of its own
.option keepopinfo

* With the sparse solver, gmin and source stepping failed on some operating
* points at slow_cold, and ngspice found them by a transient instead, which
* ended off the operating point when the loop was unstable (Miller caps 10x
* small). With KLU, stepping converged on every one at all three corners.
.option klu

.control
* A shell variable, because a vector set inside one plot is not seen from
* the next, and the constant plot would then answer with its stale 1.
set valid = 1

* ----------------------------------------------------------------------------
* Full-scale current from R_F at the operating point
* ----------------------------------------------------------------------------
* Full scale is 0.4 V a side, so each input takes 0.4 V over its own R_F.
* R_F is read as voltage over current under a provisional 64 uA a side,
* since no current flows in it at zero input. The kit's poly resistors are
* linear, so the provisional current leaves R_F as it is.
alter ia dc=64u
alter ib dc=64u
op
let rf_a = (v(a) - v(fbn)) / @r.xdut.xrfa.x0.rbody[i]
let rf_b = (v(b) - v(fbp)) / @r.xdut.xrfb.x0.rbody[i]
if rf_a <= 0
  set valid = 0
  let rf_a = 1
end
if rf_b <= 0
  set valid = 0
  let rf_b = 1
end
let ifs_a = 0.4 / rf_a
let ifs_b = 0.4 / rf_b
set ifs_a = "$&ifs_a"
set ifs_b = "$&ifs_b"
set rf_a = "$&rf_a"
set rf_b = "$&rf_b"

* ----------------------------------------------------------------------------
* Zero input
* ----------------------------------------------------------------------------
alter ia dc=0
alter ib dc=0
op
set plot_op_zero = $curplot
set ops_zero = ( $curplot )
let idd_ua = -i(vdd)*1e6
let ibias_ua = i(vibias)*1e6
let iref_ua = @r.xbias.xrref0.x0.rbody[i]*1e6

* differential, voltage then current injection
alter vdp acmag=1
alter vdn acmag=1
ac dec 20 10 1g
let tv_dm_zero = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
set plot_tv_dm_zero = $curplot
setplot previous
set ops_zero = ( $ops_zero $curplot )
setplot $plot_tv_dm_zero
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
ac dec 20 10 1g
let ti_dm_zero = (2 + i(vdp) + i(vdn))/(-i(vdp) - i(vdn))
set plot_ti_dm_zero = $curplot
setplot previous
set ops_zero = ( $ops_zero $curplot )
setplot $plot_ti_dm_zero
alter idp acmag=0
alter idn acmag=0

* common mode, voltage then current injection
alter vcb acmag=1
ac dec 20 10 1g
let tv_cm_zero = -v(cmo)/v(cmi)
set plot_tv_cm_zero = $curplot
setplot previous
set ops_zero = ( $ops_zero $curplot )
setplot $plot_tv_cm_zero
alter vcb acmag=0
alter icb acmag=1
ac dec 20 10 1g
let ti_cm_zero = -(i(vcb) + 1)/i(vcb)
set plot_ti_cm_zero = $curplot
setplot previous
set ops_zero = ( $ops_zero $curplot )
setplot $plot_ti_cm_zero
alter icb acmag=0

* ----------------------------------------------------------------------------
* Full-scale input, into A and out of B
* ----------------------------------------------------------------------------
alter ia dc=$ifs_a
alter ib dc=$ifs_b
op
set ops_fs = ( $curplot )

alter vdp acmag=1
alter vdn acmag=1
ac dec 20 10 1g
let tv_dm_fs = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
set plot_tv_dm_fs = $curplot
setplot previous
set ops_fs = ( $ops_fs $curplot )
setplot $plot_tv_dm_fs
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
ac dec 20 10 1g
let ti_dm_fs = (2 + i(vdp) + i(vdn))/(-i(vdp) - i(vdn))
set plot_ti_dm_fs = $curplot
setplot previous
set ops_fs = ( $ops_fs $curplot )
setplot $plot_ti_dm_fs
alter idp acmag=0
alter idn acmag=0

alter vcb acmag=1
ac dec 20 10 1g
let tv_cm_fs = -v(cmo)/v(cmi)
set plot_tv_cm_fs = $curplot
setplot previous
set ops_fs = ( $ops_fs $curplot )
setplot $plot_tv_cm_fs
alter vcb acmag=0
alter icb acmag=1
ac dec 20 10 1g
let ti_cm_fs = -(i(vcb) + 1)/i(vcb)
set plot_ti_cm_fs = $curplot
setplot previous
set ops_fs = ( $ops_fs $curplot )
setplot $plot_ti_cm_fs
alter icb acmag=0

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
* Each ac analysis solves its own operating point, which keepopinfo keeps as
* the plot before it, so every one of them is checked. The bias loop holds
* V(FB) at V(VREF) within 1%, and full scale is 0.8 V.
foreach point $ops_zero
  setplot $point
  if abs((v(outp) + v(outn))/2 - v(vcm)) > 0.02
    set valid = 0
  end
  if abs(v(outp) - v(outn)) > 0.01
    set valid = 0
  end
  if abs(v(xbias.fb) - v(vref)) > 0.01*v(vref)
    set valid = 0
  end
end
foreach point $ops_fs
  setplot $point
  if abs((v(outp) + v(outn))/2 - v(vcm)) > 0.02
    set valid = 0
  end
  if abs(v(outp) - v(outn) - 0.8) > 0.016
    set valid = 0
  end
  if abs(v(xbias.fb) - v(vref)) > 0.01*v(vref)
    set valid = 0
  end
end
setplot $plot_ti_cm_fs

* ----------------------------------------------------------------------------
* Loop gains and margins
* ----------------------------------------------------------------------------
let t_dm_zero = ({$plot_tv_dm_zero}.tv_dm_zero*{$plot_ti_dm_zero}.ti_dm_zero - 1)/({$plot_tv_dm_zero}.tv_dm_zero + {$plot_ti_dm_zero}.ti_dm_zero + 2)
let t_cm_zero = ({$plot_tv_cm_zero}.tv_cm_zero*{$plot_ti_cm_zero}.ti_cm_zero - 1)/({$plot_tv_cm_zero}.tv_cm_zero + {$plot_ti_cm_zero}.ti_cm_zero + 2)
let t_dm_fs   = ({$plot_tv_dm_fs}.tv_dm_fs*{$plot_ti_dm_fs}.ti_dm_fs - 1)/({$plot_tv_dm_fs}.tv_dm_fs + {$plot_ti_dm_fs}.ti_dm_fs + 2)
let t_cm_fs   = ({$plot_tv_cm_fs}.tv_cm_fs*{$plot_ti_cm_fs}.ti_cm_fs - 1)/({$plot_tv_cm_fs}.tv_cm_fs + {$plot_ti_cm_fs}.ti_cm_fs + 2)
let dm_gain_db = db(t_dm_fs[0])
let fr = real(frequency)
let npts = length(fr)

* Margin at the first downward unity crossing, interpolated in log frequency.
* A loop that never crosses, or is already below unity at 10 Hz, is invalid.
* The common-mode return ratio starts near -180 deg at a finite gain, because
* the inputs follow the outputs through R_F and the tail then adds a positive
* common-mode path. That path has faded long before the crossing.
foreach loop t_dm_zero t_dm_fs t_cm_zero t_cm_fs
  let tmag = db($loop)
  let tph = 180/pi*cph($loop)
  let kx = -1
  let k = 0
  repeat 2000
    if kx < 0
      if k < npts - 1
        if tmag[k] >= 0
          if tmag[k+1] < 0
            let kx = k
          end
        end
      end
    end
    let k = k + 1
  end
  if kx < 0
    set valid = 0
    let kx = 0
  end
  let w = tmag[kx]/(tmag[kx] - tmag[kx+1])
  let pm_$loop = 180 + tph[kx] + w*(tph[kx+1] - tph[kx])
  repeat 4
    if pm_$loop > 180
      let pm_$loop = pm_$loop - 360
    end
    if pm_$loop <= -180
      let pm_$loop = pm_$loop + 360
    end
  end
  let fu_$loop = fr[kx]*(fr[kx+1]/fr[kx])^w
end

let pm_dm_deg = pm_t_dm_zero
if pm_t_dm_fs < pm_dm_deg
  let pm_dm_deg = pm_t_dm_fs
end
let pm_cm_deg = pm_t_cm_zero
if pm_t_cm_fs < pm_cm_deg
  let pm_cm_deg = pm_t_cm_fs
end
let ugf_dm_mhz = fu_t_dm_zero/1e6
let ugf_cm_mhz = fu_t_cm_zero/1e6
let idd_total_ua = {$plot_op_zero}.idd_ua
let ibias_total_ua = {$plot_op_zero}.ibias_ua
let iref_total_ua = {$plot_op_zero}.iref_ua
let ifs_a_ua = $ifs_a*1e6
let ifs_b_ua = $ifs_b*1e6
let rf_a_kohm = $rf_a/1e3
let rf_b_kohm = $rf_b/1e3

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $valid = 1
  echo "pm_dm_deg = $&pm_dm_deg"
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "pm_dm_zero_deg = $&pm_t_dm_zero"
  echo "pm_dm_fs_deg = $&pm_t_dm_fs"
  echo "pm_cm_zero_deg = $&pm_t_cm_zero"
  echo "pm_cm_fs_deg = $&pm_t_cm_fs"
  echo "ugf_dm_mhz = $&ugf_dm_mhz"
  echo "ugf_cm_mhz = $&ugf_cm_mhz"
  echo "dm_gain_db = $&dm_gain_db"
  echo "idd_ua = $&idd_total_ua"
  echo "ibias_ua = $&ibias_total_ua"
  echo "iref_ua = $&iref_total_ua"
  echo "ifs_a_ua = $&ifs_a_ua"
  echo "ifs_b_ua = $&ifs_b_ua"
  echo "rf_a_kohm = $&rf_a_kohm"
  echo "rf_b_kohm = $&rf_b_kohm"
else
  echo "tia_loop: operating point or unity crossing not as intended, no figures"
end
.endc

.end
