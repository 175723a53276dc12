esstilt phase gap at the switch gates
* ----------------------------------------------------------------------------
* phase_gap.sp  non-overlap and drain excursion at the farthest steer cells
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and drivers
* ----------------------------------------------------------------------------
VDD     vdd       0      {vdd}
VSS     vss       0      0
VMID    mid       0      {vdd/2}
VREFSRC vrefsrc   0      0.5
RREFSRC vrefsrc   vref   1k

* 10 MHz clock, high from 10 ns to 60 ns and so on
* The gaps do not depend on the clock rate, and every node settles within a
* half period, so a fast clock shortens the run.
VCLK    clkdrive  0      pulse(0 {vdd} 10n 1n 1n 49n 100n)
RCLK    clkdrive  clk    1k

* calibration released at 20 ns, while CLK is high
VCAL    caldrive  0      pwl(0 {vdd} 20n {vdd} 21n 0)
RCAL    caldrive  cal    1k

* taps
* Each bench's taps change 5 ns after the edge that starts its idle half. Odd
* and even cells take opposite data, and every cell toggles each period, so
* the far cells use the A and the B switches in turn.
VT1E    tap1even  0      pulse(0 {vdd} 65n 1n 1n 99n 200n)
VT1O    tap1odd   0      pulse({vdd} 0 65n 1n 1n 99n 200n)
VT2E    tap2even  0      pulse(0 {vdd} 15n 1n 1n 99n 200n)
VT2O    tap2odd   0      pulse({vdd} 0 15n 1n 1n 99n 200n)

* trim at code 16
VTRIMLO trimlow   0      0
VTRIMHI trimhigh  0      {vdd}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
XPHASE  vdd vss clk cal ph1 ph1b ph2 ph2b cald caldb phase_gen

* phase and calibration lines, the wire estimate of the top level
RW_PH1_A   ph1     ph1m    150
RW_PH1_B   ph1m    ph1f    150
CW_PH1_D   ph1     vss     0.1p
CW_PH1_M   ph1m    vss     0.15p
CW_PH1_F   ph1f    vss     0.15p
RW_PH1B_A  ph1b    ph1bm   150
RW_PH1B_B  ph1bm   ph1bf   150
CW_PH1B_D  ph1b    vss     0.1p
CW_PH1B_M  ph1bm   vss     0.15p
CW_PH1B_F  ph1bf   vss     0.15p
RW_PH2_A   ph2     ph2m    150
RW_PH2_B   ph2m    ph2f    150
CW_PH2_D   ph2     vss     0.1p
CW_PH2_M   ph2m    vss     0.15p
CW_PH2_F   ph2f    vss     0.15p
RW_PH2B_A  ph2b    ph2bm   150
RW_PH2B_B  ph2bm   ph2bf   150
CW_PH2B_D  ph2b    vss     0.1p
CW_PH2B_M  ph2bm   vss     0.15p
CW_PH2B_F  ph2bf   vss     0.15p
RW_CALD_A  cald    caldm   150
RW_CALD_B  caldm   caldf   150
CW_CALD_D  cald    vss     0.1p
CW_CALD_M  caldm   vss     0.15p
CW_CALD_F  caldf   vss     0.15p
RW_CALDB_A caldb   caldbm  150
RW_CALDB_B caldbm  caldbf  150
CW_CALDB_D caldb   vss     0.1p
CW_CALDB_M caldbm  vss     0.15p
CW_CALDB_F caldbf  vss     0.15p

* ----------------------------------------------------------------------------
* Bias and generators
* ----------------------------------------------------------------------------
* A, B and VCM are held at half supply, as the amplifier and the VCM divider
* hold them.
XBIAS   vdd vss vref vbp vbp vcp vbn vcn itia bias
XTRIM   vdd vss trimlow trimlow trimlow trimlow trimhigh trimlow vbp vbn trim_dac

* bias diode in place of the amplifier, 10 uA
XTIADIODE itia    itia   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

XGEN1   vdd vss vbp vcp vbn vcn
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 p1_8 p1_9 p1_10 p1_11 p1_12 p1_13 p1_14 p1_15
+ p1_16 p1_17 p1_18 p1_19 p1_20 p1_21 p1_22 p1_23 p1_24 p1_25 p1_26 p1_27 p1_28 p1_29
+ p1_30 p1_31g
+ n1_0 n1_1 n1_2 n1_3 n1_4 n1_5 n1_6 n1_7 n1_8 n1_9 n1_10 n1_11 n1_12 n1_13 n1_14 n1_15
+ n1_16 n1_17 n1_18 n1_19 n1_20 n1_21 n1_22 n1_23 n1_24 n1_25 n1_26 n1_27 n1_28 n1_29
+ n1_30 n1_31g
+ gen_array
XGEN2   vdd vss vbp vcp vbn vcn
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 p2_9 p2_10 p2_11 p2_12 p2_13 p2_14 p2_15
+ p2_16 p2_17 p2_18 p2_19 p2_20 p2_21 p2_22 p2_23 p2_24 p2_25 p2_26 p2_27 p2_28 p2_29
+ p2_30 p2_31g
+ n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6 n2_7 n2_8 n2_9 n2_10 n2_11 n2_12 n2_13 n2_14 n2_15
+ n2_16 n2_17 n2_18 n2_19 n2_20 n2_21 n2_22 n2_23 n2_24 n2_25 n2_26 n2_27 n2_28 n2_29
+ n2_30 n2_31g
+ gen_array

* current sense on the far pair of each bench
VSP1    p1_31g    p1_31  0
VSN1    n1_31     n1_31g 0
VSP2    p2_31g    p2_31  0
VSN2    n2_31     n2_31g 0

* ----------------------------------------------------------------------------
* Steering, cells 0 to 15 on the near segment as in the top level
* ----------------------------------------------------------------------------
XS1_0   vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_0   n1_0   mid mid mid steer
XS1_1   vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_1   n1_1   mid mid mid steer
XS1_2   vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_2   n1_2   mid mid mid steer
XS1_3   vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_3   n1_3   mid mid mid steer
XS1_4   vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_4   n1_4   mid mid mid steer
XS1_5   vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_5   n1_5   mid mid mid steer
XS1_6   vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_6   n1_6   mid mid mid steer
XS1_7   vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_7   n1_7   mid mid mid steer
XS1_8   vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_8   n1_8   mid mid mid steer
XS1_9   vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_9   n1_9   mid mid mid steer
XS1_10  vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_10  n1_10  mid mid mid steer
XS1_11  vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_11  n1_11  mid mid mid steer
XS1_12  vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_12  n1_12  mid mid mid steer
XS1_13  vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_13  n1_13  mid mid mid steer
XS1_14  vdd vss tap1even ph1m ph1bm ph2m ph2bm caldm caldbm p1_14  n1_14  mid mid mid steer
XS1_15  vdd vss tap1odd  ph1m ph1bm ph2m ph2bm caldm caldbm p1_15  n1_15  mid mid mid steer
XS1_16  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_16  n1_16  mid mid mid steer
XS1_17  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_17  n1_17  mid mid mid steer
XS1_18  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_18  n1_18  mid mid mid steer
XS1_19  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_19  n1_19  mid mid mid steer
XS1_20  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_20  n1_20  mid mid mid steer
XS1_21  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_21  n1_21  mid mid mid steer
XS1_22  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_22  n1_22  mid mid mid steer
XS1_23  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_23  n1_23  mid mid mid steer
XS1_24  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_24  n1_24  mid mid mid steer
XS1_25  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_25  n1_25  mid mid mid steer
XS1_26  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_26  n1_26  mid mid mid steer
XS1_27  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_27  n1_27  mid mid mid steer
XS1_28  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_28  n1_28  mid mid mid steer
XS1_29  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_29  n1_29  mid mid mid steer
XS1_30  vdd vss tap1even ph1f ph1bf ph2f ph2bf caldf caldbf p1_30  n1_30  mid mid mid steer
XS1_31  vdd vss tap1odd  ph1f ph1bf ph2f ph2bf caldf caldbf p1_31  n1_31  mid mid mid steer

XS2_0   vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_0   n2_0   mid mid mid steer
XS2_1   vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_1   n2_1   mid mid mid steer
XS2_2   vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_2   n2_2   mid mid mid steer
XS2_3   vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_3   n2_3   mid mid mid steer
XS2_4   vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_4   n2_4   mid mid mid steer
XS2_5   vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_5   n2_5   mid mid mid steer
XS2_6   vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_6   n2_6   mid mid mid steer
XS2_7   vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_7   n2_7   mid mid mid steer
XS2_8   vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_8   n2_8   mid mid mid steer
XS2_9   vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_9   n2_9   mid mid mid steer
XS2_10  vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_10  n2_10  mid mid mid steer
XS2_11  vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_11  n2_11  mid mid mid steer
XS2_12  vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_12  n2_12  mid mid mid steer
XS2_13  vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_13  n2_13  mid mid mid steer
XS2_14  vdd vss tap2even ph2m ph2bm ph1m ph1bm caldm caldbm p2_14  n2_14  mid mid mid steer
XS2_15  vdd vss tap2odd  ph2m ph2bm ph1m ph1bm caldm caldbm p2_15  n2_15  mid mid mid steer
XS2_16  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_16  n2_16  mid mid mid steer
XS2_17  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_17  n2_17  mid mid mid steer
XS2_18  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_18  n2_18  mid mid mid steer
XS2_19  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_19  n2_19  mid mid mid steer
XS2_20  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_20  n2_20  mid mid mid steer
XS2_21  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_21  n2_21  mid mid mid steer
XS2_22  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_22  n2_22  mid mid mid steer
XS2_23  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_23  n2_23  mid mid mid steer
XS2_24  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_24  n2_24  mid mid mid steer
XS2_25  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_25  n2_25  mid mid mid steer
XS2_26  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_26  n2_26  mid mid mid steer
XS2_27  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_27  n2_27  mid mid mid steer
XS2_28  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_28  n2_28  mid mid mid steer
XS2_29  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_29  n2_29  mid mid mid steer
XS2_30  vdd vss tap2even ph2f ph2bf ph1f ph1bf caldf caldbf p2_30  n2_30  mid mid mid steer
XS2_31  vdd vss tap2odd  ph2f ph2bf ph1f ph1bf caldf caldbf p2_31  n2_31  mid mid mid steer

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each CLK edge from the first after release opens a 40 ns window. In it,
* every switch gate of the far cells that swings rail to rail is timed at half
* supply, and each data gate is paired with a VCM gate that moves the other
* way. The gap runs from the gate whose switch opens to the gate whose switch
* closes, so an overlap is negative. P gates are paired with GPV and N gates
* with GNV, and pairs across sides are printed apart. The drain capacitance
* comes from the slope of the floating drain in the middle of each gap, at the
* generator's own current.
.option klu

.control
save v(vdd) i(vsp1) i(vsp2) i(vsn1) i(vsn2) v(p1_31) v(p2_31) v(n1_31) v(n2_31)
save v(xs1_31.gpa) v(xs1_31.gpb) v(xs1_31.gpv) v(xs1_31.gna) v(xs1_31.gnb) v(xs1_31.gnv)
save v(xs2_31.gpa) v(xs2_31.gpb) v(xs2_31.gpv) v(xs2_31.gna) v(xs2_31.gnb) v(xs2_31.gnv)

* Keep TMAX at 0.1 ns. At 0.2 ns the gaps read up to 40 ps short, and 0.05 ns
* agreed with 0.1 ns within 25 ps.
tran 0.02n 250n 0 0.1n
let vsupply = v(vdd)[0]
let half    = vsupply / 2
compose edges values 60n 110n 160n 210n
let gaps     = vector(200)
let same     = vector(200)
let count    = 0
let drain_p  = 0
let drain_n  = 0
let slope_p  = 0
let slope_n  = 0
let slopes_p = 0
let slopes_n = 0

* generator currents, both far pairs
let ip1 = 0
let ip2 = 0
let in1 = 0
let in2 = 0
meas tran ip1 avg i(vsp1) from=50n to=240n > /dev/null
meas tran ip2 avg i(vsp2) from=50n to=240n > /dev/null
meas tran in1 avg i(vsn1) from=50n to=240n > /dev/null
meas tran in2 avg i(vsn2) from=50n to=240n > /dev/null
let igen_p = (ip1 + ip2) / 2
let igen_n = (in1 + in2) / 2

let w = 0
while w < length(edges)
  let t_start = edges[w]
  let t_stop  = t_start + 40n
  foreach b 1 2

    * crossings of gpa gpb gpv gna gnb gnv
    let t_cross = vector(6)
    let closing = vector(6)
    let i = 0
    foreach node gpa gpb gpv gna gnb gnv
      let t_cross[i] = -1
      let lowest = 0
      let highest = 0
      meas tran lowest min v(xs{$b}_31.$node) from=$&t_start to=$&t_stop > /dev/null
      meas tran highest max v(xs{$b}_31.$node) from=$&t_start to=$&t_stop > /dev/null
      if lowest < 0.2 * vsupply & highest > 0.8 * vsupply
        let before = 0
        meas tran before find v(xs{$b}_31.$node) at=$&t_start > /dev/null
        let crossing = 0
        meas tran crossing when v(xs{$b}_31.$node)=$&half cross=1 td=$&t_start > /dev/null
        let t_cross[i] = crossing
        let rising = before lt half
        if i < 3
          let closing[i] = 1 - rising
        else
          let closing[i] = rising
        end
      end
      let i = i + 1
    end

    * data gate against VCM gate
    foreach d 0 1 3 4
      foreach v 2 5
        if t_cross[$d] > 0 & t_cross[$v] > 0 & closing[$d] <> closing[$v]
          if closing[$v] > 0.5
            let t_open  = t_cross[$d]
            let t_close = t_cross[$v]
          else
            let t_open  = t_cross[$v]
            let t_close = t_cross[$d]
          end
          let gaps[count] = t_close - t_open
          let same[count] = (($d lt 2) & ($v eq 2)) | (($d gt 2) & ($v eq 5))
          if same[count] > 0.5 & t_close > t_open
            let t_one = t_open + 0.35 * (t_close - t_open)
            let t_two = t_open + 0.65 * (t_close - t_open)
            let v_one = 0
            let v_two = 0
            if $v = 2
              meas tran v_one find v(p{$b}_31) at=$&t_one > /dev/null
              meas tran v_two find v(p{$b}_31) at=$&t_two > /dev/null
              let slope_p = slope_p + (v_two - v_one) / (t_two - t_one)
              let slopes_p = slopes_p + 1
            else
              meas tran v_one find v(n{$b}_31) at=$&t_one > /dev/null
              meas tran v_two find v(n{$b}_31) at=$&t_two > /dev/null
              let slope_n = slope_n + (v_one - v_two) / (t_two - t_one)
              let slopes_n = slopes_n + 1
            end
          end
          let count = count + 1
        end
      end
    end

    * drain excursion from the connected level
    let start = 0
    let peak = 0
    meas tran start find v(p{$b}_31) at=$&t_start > /dev/null
    meas tran peak max v(p{$b}_31) from=$&t_start to=$&t_stop > /dev/null
    if peak - start > drain_p
      let drain_p = peak - start
    end
    meas tran start find v(n{$b}_31) at=$&t_start > /dev/null
    meas tran peak min v(n{$b}_31) from=$&t_start to=$&t_stop > /dev/null
    if start - peak > drain_n
      let drain_n = start - peak
    end
  end
  let w = w + 1
end

* figures
let gap_min   = 1
let gap_max   = -1
let cross_min = 1
let cross_max = -1
let pairs     = 0
let k = 0
while k < count
  if same[k] > 0.5
    let pairs = pairs + 1
    if gaps[k] < gap_min
      let gap_min = gaps[k]
    end
    if gaps[k] > gap_max
      let gap_max = gaps[k]
    end
  else
    if gaps[k] < cross_min
      let cross_min = gaps[k]
    end
    if gaps[k] > cross_max
      let cross_max = gaps[k]
    end
  end
  let k = k + 1
end

if pairs > 8 & slopes_p > 0 & slopes_n > 0
  let gap_min_ns   = 1e9 * gap_min
  let gap_max_ns   = 1e9 * gap_max
  let cross_min_ns = 1e9 * cross_min
  let cross_max_ns = 1e9 * cross_max
  let igen_p_ua    = 1e6 * igen_p
  let igen_n_ua    = 1e6 * igen_n
  let cdrain_p     = igen_p / (slope_p / slopes_p)
  let cdrain_n     = igen_n / (slope_n / slopes_n)
  let cdrain_p_ff  = 1e15 * cdrain_p
  let cdrain_n_ff  = 1e15 * cdrain_n
  let drain_p_mv   = 1e3 * drain_p
  let drain_n_mv   = 1e3 * drain_n
  let rise_3ns_p   = 1e3 * igen_p * 3n / cdrain_p
  let rise_3ns_n   = 1e3 * igen_n * 3n / cdrain_n
  let ceiling_p_ns = 1e9 * 0.1 * cdrain_p / igen_p
  let ceiling_n_ns = 1e9 * 0.1 * cdrain_n / igen_n
  echo "gap_pairs = $&pairs"
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "gap_across_min_ns = $&cross_min_ns"
  echo "gap_across_max_ns = $&cross_max_ns"
  echo "igen_p_ua = $&igen_p_ua"
  echo "igen_n_ua = $&igen_n_ua"
  echo "cdrain_p_ff = $&cdrain_p_ff"
  echo "cdrain_n_ff = $&cdrain_n_ff"
  echo "drain_p_mv = $&drain_p_mv"
  echo "drain_n_mv = $&drain_n_mv"
  echo "rise_3ns_p_mv = $&rise_3ns_p"
  echo "rise_3ns_n_mv = $&rise_3ns_n"
  echo "ceiling_p_ns = $&ceiling_p_ns"
  echo "ceiling_n_ns = $&ceiling_n_ns"
end
.endc

.end
