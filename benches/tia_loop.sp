esstilt tia loop margins
* ----------------------------------------------------------------------------
* tia_loop.sp  differential and common-mode loop margins of tia
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------------
VDD     vdd    0      {vdd}
VCMS    vcms   0      {vdd/2}
RCM     vcms   vcm    10k
CCM     vcm    0      10p
IBS     ibias  0      10u

* ----------------------------------------------------------------------------
* Amplifier and loads
* ----------------------------------------------------------------------------
XDUT    vdd 0 vcm ibias a b outp outn fbp fbn cmo cmi tia

* next stage on each output
CLP     outp   0      5p
RLP     outp   0      100k
CLN     outn   0      5p
RLN     outn   0      100k

* array capacitance on each input
CA      a      0      5p
CB      b      0      5p

* input current, 0 or full scale
IA      0      a      dc 0
IB      b      0      dc 0

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* Each break holds a series voltage source and a shunt current source for
* the double injection of Middlebrook, since neither side of either break is
* an ideal source or load. The OUTN side is wired in reverse, so that the same
* ac magnitude drives the two sides in antiphase.
VDP     fbp    outp   dc 0 ac 0
IDP     0      outp   dc 0 ac 0
VDN     outn   fbn    dc 0 ac 0
IDN     outn   0      dc 0 ac 0
VCB     cmi    cmo    dc 0 ac 0
ICB     0      cmo    dc 0 ac 0

.control
* A shell variable, because a vector set inside one plot is not seen from
* the next, and the constant plot would then answer with its stale 1.
set valid = 1

* ----------------------------------------------------------------------------
* Zero input
* ----------------------------------------------------------------------------
op
set plot_op_zero = $curplot
let idd_ua = -i(vdd)*1e6
let cm_zero = (v(outp) + v(outn))/2 - v(vcm)
let dm_zero = v(outp) - v(outn)
if abs(cm_zero) > 0.02
  set valid = 0
end
if abs(dm_zero) > 0.01
  set valid = 0
end

* differential, voltage then current injection
alter vdp acmag=1
alter vdn acmag=1
ac dec 20 10 1g
let tv_dm_zero = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
set plot_tv_dm_zero = $curplot
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
ac dec 20 10 1g
let ti_dm_zero = (2 + i(vdp) + i(vdn))/(-i(vdp) - i(vdn))
set plot_ti_dm_zero = $curplot
alter idp acmag=0
alter idn acmag=0

* common mode, voltage then current injection
alter vcb acmag=1
ac dec 20 10 1g
let tv_cm_zero = -v(cmo)/v(cmi)
set plot_tv_cm_zero = $curplot
alter vcb acmag=0
alter icb acmag=1
ac dec 20 10 1g
let ti_cm_zero = -(i(vcb) + 1)/i(vcb)
set plot_ti_cm_zero = $curplot
alter icb acmag=0

* ----------------------------------------------------------------------------
* Full-scale input, 64 uA into A and out of B
* ----------------------------------------------------------------------------
alter ia dc=64u
alter ib dc=64u
op
let cm_fs = (v(outp) + v(outn))/2 - v(vcm)
let dm_fs = v(outp) - v(outn)
if abs(cm_fs) > 0.02
  set valid = 0
end
if dm_fs < 0.64
  set valid = 0
end
if dm_fs > 0.96
  set valid = 0
end

alter vdp acmag=1
alter vdn acmag=1
ac dec 20 10 1g
let tv_dm_fs = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
set plot_tv_dm_fs = $curplot
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
ac dec 20 10 1g
let ti_dm_fs = (2 + i(vdp) + i(vdn))/(-i(vdp) - i(vdn))
set plot_ti_dm_fs = $curplot
alter idp acmag=0
alter idn acmag=0

alter vcb acmag=1
ac dec 20 10 1g
let tv_cm_fs = -v(cmo)/v(cmi)
set plot_tv_cm_fs = $curplot
alter vcb acmag=0
alter icb acmag=1
ac dec 20 10 1g
let ti_cm_fs = -(i(vcb) + 1)/i(vcb)
set plot_ti_cm_fs = $curplot
alter icb acmag=0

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
else
  echo "tia_loop: operating point or unity crossing not as intended, no figures"
end
.endc

.end
