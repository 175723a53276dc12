esstilt bias loop margin
* ----------------------------------------------------------------------------
* bias_loop.sp  phase margin of the V-I loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
VSUPPLY   vdd       0         {vdd}
VREFSRC   vrefsrc   0         0.5
RREFSRC   vrefsrc   vref      1k

* ----------------------------------------------------------------------------
* Bias under test, loop broken between LBO and VBP
* ----------------------------------------------------------------------------
* Series voltage and shunt current injection give the loop gain exactly, since
* neither side of the break is a clean source or load.
XBIAS     vdd 0 vref lbo vbp vcp vbn vcn itia bias
VINJECT   vbp       lbo       dc 0 ac 0
IINJECT   0         vbp       dc 0 ac 0

* ----------------------------------------------------------------------------
* Trim at code 16
* ----------------------------------------------------------------------------
XTRIM     vdd 0 trim0 trim1 trim2 trim3 trim4 trimh vbp vbn trim_dac
VTRIMLOW  trimlow   0         0
VTRIMHIGH trimhigh  0         {vdd}
RTRIM0    trimlow   trim0     1k
RTRIM1    trimlow   trim1     1k
RTRIM2    trimlow   trim2     1k
RTRIM3    trimlow   trim3     1k
RTRIM4    trimhigh  trim4     1k
RTRIMH    trimlow   trimh     1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* drains of both benches held at VCM +- 0.1 V
VPDRAIN   pdrain    0         {vdd/2+0.1}
VNDRAIN   ndrain    0         {vdd/2-0.1}
XBENCH1   vdd 0 vbp vcp vbn vcn
+ pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain
+ pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain
+ ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain
+ ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain
+ gen_array
XBENCH2   vdd 0 vbp vcp vbn vcn
+ pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain
+ pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain pdrain
+ ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain
+ ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain ndrain
+ gen_array

* TIA-like bias diode on ITIA, 10 uA
XTIADIODE itia      itia      vdd       vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
let iref = @r.xbias.xrref0.x0.rbody[i]

* voltage injection
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 20 1 1g
let tvolt = -v(lbo)/v(vbp)

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 1g
let iret = -i(vinject)
let tcurr = -iret/(1 + iret)

let loopgain = (ac1.tvolt*tcurr - 1)/(ac1.tvolt + tcurr + 2)
let gaindb = db(loopgain)
let phasedeg = 180/pi*cph(loopgain)

* first fall of the loop gain through 0 dB, interpolated on log frequency
let freq = real(frequency)
let points = length(gaindb)
let crossover = -1
let phasecross = 0
let k = 1
while k < points
  if (crossover < 0) & (gaindb[k-1] >= 0) & (gaindb[k] < 0)
    let part = gaindb[k-1]/(gaindb[k-1] - gaindb[k])
    let crossover = freq[k-1]*(freq[k]/freq[k-1])^part
    let phasecross = phasedeg[k-1] + part*(phasedeg[k] - phasedeg[k-1])
  end
  let k = k + 1
end
let margin = 180 + phasecross
let iref_ua = op1.iref*1e6

* print only from a regulating loop with a found crossover
if (crossover > 0) & (iref_ua > 6) & (iref_ua < 14)
  echo "pm_deg = $&margin"
  echo "iref_ua = $&iref_ua"
end
.endc
.end
