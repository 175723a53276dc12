esstilt phase generator gaps
* ----------------------------------------------------------------------------
* phase_gen.sp  phase gaps, calibration release and supply current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and logic drivers
* ----------------------------------------------------------------------------
VDD     vdd       0      {vdd}
VSS     vss       0      0

* 2 MHz clock, high from 1.1 us to 1.35 us and so on
VCLK    clkdrive  0      pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK    clkdrive  clk    1k

* calibration released while CLK is high
VCAL    caldrive  0      pwl(0 {vdd} 1200n {vdd} 1201n 0)
RCAL    caldrive  cal    1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT    vdd vss clk cal ph1 ph1b ph2 ph2b cald caldb phase_gen

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------
* 64 steer cells per line, 300 Ohm wire as a pi of 0.4 pF at each end
CPH1N   ph1       0         0.4p
RPH1    ph1       ph1far    300
CPH1F   ph1far    0         0.4p
CPH1BN  ph1b      0         0.4p
RPH1B   ph1b      ph1bfar   300
CPH1BF  ph1bfar   0         0.4p
CPH2N   ph2       0         0.4p
RPH2    ph2       ph2far    300
CPH2F   ph2far    0         0.4p
CPH2BN  ph2b      0         0.4p
RPH2B   ph2b      ph2bfar   300
CPH2BF  ph2bfar   0         0.4p
CCALDN  cald      0         0.4p
RCALD   cald      caldfar   300
CCALDF  caldfar   0         0.4p
CCALBN  caldb     0         0.4p
RCALB   caldb     caldbfar  300
CCALBF  caldbfar  0         0.4p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each crossing time starts at -1 and the supply current at +1, because a
* failed meas keeps whatever the vector held before. One value left there
* blocks every figure. The meas results go to /dev/null so that only the
* figures below are printed.
.control
tran 0.02n 3.2u 0 0.05n
let half  = v(vdd)[0] / 2
let valid = 1

* times of the far-end crossings
let ph1_fall = vector(3)
let ph1_rise = vector(3)
let ph2_fall = vector(3)
let ph2_rise = vector(3)
let k = 0
while k < 3
  let count = k + 1
  let crossing = -1
  meas tran crossing when v(ph1far)=$&half fall=$&count td=1.3u > /dev/null
  let ph1_fall[k] = crossing
  let crossing = -1
  meas tran crossing when v(ph2far)=$&half rise=$&count td=1.3u > /dev/null
  let ph2_rise[k] = crossing
  let crossing = -1
  meas tran crossing when v(ph2far)=$&half fall=$&count td=1.3u > /dev/null
  let ph2_fall[k] = crossing
  let crossing = -1
  meas tran crossing when v(ph1far)=$&half rise=$&count td=1.3u > /dev/null
  let ph1_rise[k] = crossing
  let k = k + 1
end

* calibration release
let cald_fall = -1
meas tran cald_fall when v(caldfar)=$&half fall=1 > /dev/null
let ph1_first = -1
meas tran ph1_first when v(ph1far)=$&half rise=1 > /dev/null
let ph2_first = -1
meas tran ph2_first when v(ph2far)=$&half rise=1 > /dev/null

* supply current over three whole periods
let supply = 1
meas tran supply avg i(vdd) from=1.6u to=3.1u > /dev/null

if vecmin(ph1_fall) < 0 | vecmin(ph1_rise) < 0 | vecmin(ph2_fall) < 0 | vecmin(ph2_rise) < 0
  let valid = 0
end
if cald_fall < 0 | ph1_first < 0 | ph2_first < 0 | supply > 0
  let valid = 0
end

if valid > 0.5
  let gap12 = 1e9 * (ph2_rise - ph1_fall)
  let gap21 = 1e9 * (ph1_rise - ph2_fall)
  let gap12_last = gap12[2]
  let gap21_last = gap21[2]
  let gap_min = vecmin(gap12)
  if vecmin(gap21) < gap_min
    let gap_min = vecmin(gap21)
  end
  let gap_max = vecmax(gap12)
  if vecmax(gap21) > gap_max
    let gap_max = vecmax(gap21)
  end
  let first_rise = ph1_first
  if ph2_first < first_rise
    let first_rise = ph2_first
  end
  let cal_gap = 1e9 * (first_rise - cald_fall)
  let idd = -1e6 * supply
  echo "gap12_ns = $&gap12_last"
  echo "gap21_ns = $&gap21_last"
  echo "gap_min_ns = $&gap_min"
  echo "gap_max_ns = $&gap_max"
  echo "cal_gap_ns = $&cal_gap"
  echo "idd_ua = $&idd"
end
.endc

.end
