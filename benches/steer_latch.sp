esstilt steer latch write and hold
* ----------------------------------------------------------------------------
* steer_latch.sp  tap latch write and hold with the real phases
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and drivers
* ----------------------------------------------------------------------------
VDD     vdd       0      {vdd}
VSS     vss       0      0
VMID    mid       0      {vdd/2}

* 2 MHz clock, high from 100 ns to 350 ns and so on
VCLK    clkdrive  0      pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK    clkdrive  clk    1k

* calibration released at 1.2 us, while CLK is high
VCAL    caldrive  0      pwl(0 {vdd} 1200n {vdd} 1201n 0)
RCAL    caldrive  cal    1k

* taps
* Each tap changes 5 ns after the edge that starts its bench's idle half, as
* the logic does. While the bench delivers, the tap is flipped for 40 ns, which
* the opaque latch must ignore.
VTAP1   tap1drive 0      pwl(0 0
+ 356n 0 357n {vdd} 700n {vdd} 701n 0 740n 0 741n {vdd}
+ 856n {vdd} 857n 0 1200n 0 1201n {vdd} 1240n {vdd} 1241n 0
+ 1356n 0 1357n {vdd} 1700n {vdd} 1701n 0 1740n 0 1741n {vdd}
+ 1856n {vdd} 1857n 0 2200n 0 2201n {vdd} 2240n {vdd} 2241n 0
+ 2356n 0 2357n 0 2700n 0 2701n {vdd} 2740n {vdd} 2741n 0
+ 2856n 0 2857n {vdd} 3200n {vdd} 3201n 0 3240n 0 3241n {vdd}
+ 3356n {vdd} 3357n {vdd} 3700n {vdd} 3701n 0 3740n 0 3741n {vdd}
+ 3856n {vdd} 3857n 0 4200n 0 4201n {vdd} 4240n {vdd} 4241n 0
+ 4356n 0 4357n {vdd} 4700n {vdd} 4701n 0 4740n 0 4741n {vdd})
RTAP1   tap1drive tap1   1k
VTAP2   tap2drive 0      pwl(0 {vdd}
+ 605n {vdd} 606n 0 951n 0 952n {vdd} 991n {vdd} 992n 0
+ 1105n 0 1106n {vdd} 1451n {vdd} 1452n 0 1491n 0 1492n {vdd}
+ 1605n {vdd} 1606n 0 1951n 0 1952n {vdd} 1991n {vdd} 1992n 0
+ 2105n 0 2106n 0 2451n 0 2452n {vdd} 2491n {vdd} 2492n 0
+ 2605n 0 2606n {vdd} 2951n {vdd} 2952n 0 2991n 0 2992n {vdd}
+ 3105n {vdd} 3106n {vdd} 3451n {vdd} 3452n 0 3491n 0 3492n {vdd}
+ 3605n {vdd} 3606n 0 3951n 0 3952n {vdd} 3991n {vdd} 3992n 0
+ 4105n 0 4106n {vdd} 4451n {vdd} 4452n 0 4491n 0 4492n {vdd}
+ 4605n {vdd} 4606n 0 4951n 0 4952n {vdd} 4991n {vdd} 4992n 0)
RTAP2   tap2drive tap2   1k

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
XPH     vdd vss clk cal ph1 ph1b ph2 ph2b cald caldb phase_gen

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
* Cells under test, one of each bench at the far end
* ----------------------------------------------------------------------------
XS1     vdd vss tap1 ph1far ph1bfar ph2far ph2bfar caldfar caldbfar p1 n1 mid mid mid steer
XS2     vdd vss tap2 ph2far ph2bfar ph1far ph1bfar caldfar caldbfar p2 n2 mid mid mid steer

* generators
IP1     vdd       p1     2u
IN1     n1        0      2u
IP2     vdd       p2     2u
IN2     n2        0      2u

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* While calibration holds, both cells must steer P and N to A. In each
* delivering half the latch nodes and all six switch gates are read twice,
* during the flipped tap and 100 ns after it, against the tap written in the
* idle half before. The other cell is idle then, so its VCM gates must be on.
* Levels within 10% of a rail pass. Every write that changes the data is
* timed from the tap edge to D at half supply.
.control
tran 0.1n 5.2u 0 1n
let half      = v(vdd)[0] / 2
let high      = 0.9 * v(vdd)[0]
let low       = 0.1 * v(vdd)[0]
let errors    = 0
let checks    = 0
let write_max = 0
let writes    = 0

* tap of each period, as the sources write it
compose bits1 values 0 1 0 1 0 0 1 1 0 1
compose bits2 values 1 0 1 0 0 1 1 0 1 0

* expected levels of lx d dn gpa gpb gpv gna gnb gnv, 2 for any
let count   = 62
let cell_of = vector(count)
let time_of = vector(count)
let want    = vector(9 * count)
let n = 0

* calibration, both cells
let c = 1
while c < 3
  let cell_of[n] = c
  let time_of[n] = 1000n
  compose row values 2 2 2 0 1 1 1 0 0
  let i = 0
  while i < 9
    let want[9 * n + i] = row[i]
    let i = i + 1
  end
  let n = n + 1
  let c = c + 1
end

* each bench delivering, the other idle
let k = 2
while k < 10
  let j = 0
  while j < 2
    let c = 1
    while c < 3
      if c = 1
        let bit = bits1[k]
        let t_check = 500n * k + 220n + 100n * j
      else
        let bit = bits2[k]
        let t_check = 500n * k + 471n + 100n * j
      end
      if c = 2 | k > 2
        let nbit = 1 - bit
        compose row values $&nbit $&bit $&nbit $&nbit $&bit 1 $&nbit $&bit 0
        let cell_of[n] = c
        let time_of[n] = t_check
        let i = 0
        while i < 9
          let want[9 * n + i] = row[i]
          let i = i + 1
        end
        let n = n + 1
        compose row values 2 2 2 1 1 0 0 0 1
        let cell_of[n] = 3 - c
        let time_of[n] = t_check
        let i = 0
        while i < 9
          let want[9 * n + i] = row[i]
          let i = i + 1
        end
        let n = n + 1
      end
      let c = c + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* levels
let m = 0
while m < n
  if cell_of[m] = 1
    set cell = xs1
  else
    set cell = xs2
  end
  let t_check = time_of[m]
  let i = 0
  foreach node lx d dn gpa gpb gpv gna gnb gnv
    let w = want[9 * m + i]
    if w < 1.5
      let level = -1
      meas tran level find v({$cell}.$node) at=$&t_check > /dev/null
      if (w > 0.5 & level < high) | (w < 0.5 & level > low) | level < -0.5
        let errors = errors + 1
        echo "error: {$cell}.$node reads $&level V at $&t_check s, expected $&w"
      end
      let checks = checks + 1
    end
    let i = i + 1
  end
  let m = m + 1
end

* write times
let k = 1
while k < 10
  let c = 1
  while c < 3
    if c = 1
      set cell = xs1
      let t_edge = 500n * k - 144n
      let change = bits1[k] - bits1[k - 1]
    else
      set cell = xs2
      let t_edge = 500n * k + 105n
      let change = bits2[k] - bits2[k - 1]
    end
    if change <> 0
      let crossing = -1
      meas tran crossing when v({$cell}.d)=$&half cross=1 td=$&t_edge > /dev/null
      let delay = crossing - t_edge
      if crossing < 0 | delay > 50n
        let errors = errors + 1
        echo "error: {$cell}.d missed the write at $&t_edge s"
      else
        let writes = writes + 1
        if delay > write_max
          let write_max = delay
        end
      end
    end
    let c = c + 1
  end
  let k = k + 1
end

let write_ns = 1e9 * write_max
echo "latch_checks = $&checks"
echo "latch_writes = $&writes"
echo "latch_errors = $&errors"
echo "write_max_ns = $&write_ns"
.endc

.end
