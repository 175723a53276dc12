esstilt comparator offset
* ----------------------------------------------------------------------------
* comparator.sp  input offset of the comparator by binary search
* ----------------------------------------------------------------------------
.param vdiff = 0

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD     vdd       0       {vdd}
VSS     vss       0       0

* TIA output impedance
VSRCP   srcp      0       {vdd/2 + vdiff/2}
VSRCN   srcn      0       {vdd/2 - vdiff/2}
RSRCP   srcp      inp     1k
RSRCN   srcn      inn     1k
CSRCP   inp       0       5p
CSRCN   inn       0       5p

* logic clock driver
VCLK    clkdrive  0       pulse(0 {vdd} 10n 1n 1n 39n 200n)
RCLK    clkdrive  cmpclk  1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT    vdd vss inp inn cmpclk cmp comparator
CLOAD   cmp       0       10f

* ----------------------------------------------------------------------------
* Accuracy
* ----------------------------------------------------------------------------
* Tighten the Newton tolerances well below their defaults, because the default
* reltol lets latch nodes err by about a millivolt at each step, which then
* regenerates into a systematic offset of more than 1 mV.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Every trial is its own transient from the operating point, so a decision
* never inherits the input kickback or the latch state of the one before.
* The decision is read after CMPCLK has fallen, when only the SR latch holds it.
.control
* The search state is kept in the const plot, because vectors made in one
* analysis plot are out of reach once the next transient starts.
setplot const
let supply = 0
let lower  = -0.02
let upper  = 0.02
let middle = 0
let valid  = 1
let npoint = 0
let level  = 0
let step   = 0
let offset = 0

op
let supply = v(vdd)

* bracket
set probe = "$&lower"
alterparam vdiff = $probe
reset
tran 0.05n 70n 0 0.1n
let npoint = length(time)
let level  = v(cmp)[npoint - 1] / supply
if time[npoint - 1] < 69.9e-9
  let valid = 0
end
if level > 0.2
  let valid = 0
end

set probe = "$&upper"
alterparam vdiff = $probe
reset
tran 0.05n 70n 0 0.1n
let npoint = length(time)
let level  = v(cmp)[npoint - 1] / supply
if time[npoint - 1] < 69.9e-9
  let valid = 0
end
if level < 0.8
  let valid = 0
end

* bisection down to 20 uV
let step = 0
while step < 11
  if valid > 0.5
    let middle = (lower + upper) / 2
    set probe = "$&middle"
    alterparam vdiff = $probe
    reset
    tran 0.05n 70n 0 0.1n
    let npoint = length(time)
    let level  = v(cmp)[npoint - 1] / supply
    if time[npoint - 1] < 69.9e-9
      let valid = 0
    end
    if level > 0.8
      let upper = middle
    else
      if level < 0.2
        let lower = middle
      else
        let valid = 0
      end
    end
  end
  let step = step + 1
end

* offset as the INP - INN at which CMP flips
if valid > 0.5
  let offset = 1000 * (lower + upper) / 2
  echo "offset_mv = $&offset"
end
.endc

.end
