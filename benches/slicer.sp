* slicer decision time, resolution, trim and power
* ==============================================================================
* slicer.sp  Slicer testbench at 1 GHz through clk_buf
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDS  vdds  0 {vdd}
VEN   en    0 {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
VCK   ckr   0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK   ckr   ckin 50
XBUF  ckin  en ck ckb vdd 0 clk_buf

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* RSIG and CSIG stand for the mirror_diff output (rppd loads and drains),
* the SIG wire and the other slicer inputs. RTH and CTH stand for the thr_dac
* tap tree and its cap_cmim decoupling.
VSIG  sigr  0 pulse(0.45 0.45 1.0n 30p 30p 970p 2n)
RSIG  sigr  sig 1k
CSIG  sig   0 200f
VTH   thr   0 0.45
RTH   thr   th 2k
CTH   th    0 0.7p

* trim code sources
VT5   t5    0 0
VT4   t4    0 0
VT3   t3    0 0
VT2   t2    0 0
VT1   t1    0 0
VT0   t0    0 0

* ------------------------------------------------------------------------------
* Slicer under test and its loads
* ------------------------------------------------------------------------------
XDUT  sig th ck outp outn t5 t4 t3 t2 t1 t0 vdds 0 slicer
XLAT  outp ck q vdd 0 retime_latch
CWQ   q     0 12f                $ demux4 D input and wire
CWON  outn  0 2f                 $ stub of the unused output

* other slicers and latches of the phase, clk_div and clock wiring
CCK   ck    0 50f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------

* Each threshold is found by bisection on a DC input. The third decision is
* read, because the kickback ripple on CTH needs two clock periods to reach
* its periodic state. The threshold then holds the slicer offset and the
* offset that kickback leaves across the two source impedances. State is kept
* in the const plot and in control variables, since other vectors do not
* outlive their analysis.
let low = 0
let high = 0
let mid = 0
let vdd0 = 0
let delay_worst = 0
let resolve_ok = 1
let retime_ok = 1
let slicer_power = 0
let kick = 0
op
let const.vdd0 = v(vdd)

set cmlist   = ( 0.22 0.45 0.70 0.45 0.45 0.45 )
set codelist = ( 0    0    0    8    31   -31  )
set thresholds = ( )
foreach index 1 2 3 4 5 6
  set cm = $cmlist[$index]
  let code = $codelist[$index]
  let magnitude = abs(code)
  let bit5 = (code lt 0)*const.vdd0
  let bit4 = (floor(magnitude/16) % 2)*const.vdd0
  let bit3 = (floor(magnitude/8) % 2)*const.vdd0
  let bit2 = (floor(magnitude/4) % 2)*const.vdd0
  let bit1 = (floor(magnitude/2) % 2)*const.vdd0
  let bit0 = (magnitude % 2)*const.vdd0
  alter VT5 dc = $&bit5
  alter VT4 dc = $&bit4
  alter VT3 dc = $&bit3
  alter VT2 dc = $&bit2
  alter VT1 dc = $&bit1
  alter VT0 dc = $&bit0
  alter VTH dc = $cm
  let const.low = -0.15
  let const.high = 0.15
  repeat 9
    let const.mid = (const.low + const.high)/2
    let vin = $cm + const.mid
    alter @VSIG[pulse] = [ $&vin $&vin 1.0n 30p 30p 970p 2n ]
    tran 5p 3.55n
    meas tran vout find v(outp) at=3.5n
    if vout gt const.vdd0/2
      let const.high = const.mid
    else
      let const.low = const.mid
    end
  end
  let threshold = (const.low + const.high)/2
  set thresholds = ( $thresholds $&threshold )
end
echo "thresholds $thresholds"

* ------------------------------------------------------------------------------
* Decision time and resolution, +-2 mV about the threshold
* ------------------------------------------------------------------------------
alter VT5 dc = 0
alter VT4 dc = 0
alter VT3 dc = 0
alter VT2 dc = 0
alter VT1 dc = 0
alter VT0 dc = 0
foreach index 1 2 3
  set cm = $cmlist[$index]
  let above = $cm + $thresholds[$index] + 0.002
  let below = $cm + $thresholds[$index] - 0.002
  alter VTH dc = $cm
  alter @VSIG[pulse] = [ $&above $&below 1.0n 30p 30p 970p 2n ]
  tran 2p 7.2n
  let half = const.vdd0/2
  let settled_high = 0.9*const.vdd0
  let settled_low = 0.1*const.vdd0
  * SIG lies below the threshold before the even edges. The first two
  * decisions are skipped because the kickback ripple is not yet periodic.
  foreach edge 3 4 5 6
    meas tran tck when v(ck)=$&half rise=$edge
    let tsample = tck + 0.9n
    meas tran vout find v(outp) at=$&tsample
    meas tran qout find v(q) at=$&tsample
    let expect = $edge % 2
    let got = vout gt half
    if got ne expect
      let const.resolve_ok = 0
    end
    * the retime latch is transparent here and must pass the decision on
    let passed = qout gt half
    if passed ne got
      let const.retime_ok = 0
    end
    let tout = 1
    if expect eq 1
      meas tran tout when v(outp)=$&settled_high cross=1 from=$&tck
    else
      meas tran tout when v(outp)=$&settled_low cross=1 from=$&tck
    end
    * a decision that never settles leaves tout at its sentinel
    let delay = (tout - tck)*1e12
    if tout eq 1
      let delay = 1e6
      let const.resolve_ok = 0
    end
    if delay gt const.delay_worst
      let const.delay_worst = delay
    end
  end
  if $index eq 2
    meas tran supply avg i(VDDS) from=2n to=6n
    let const.slicer_power = -supply*const.vdd0*1e3
  end
end

* ------------------------------------------------------------------------------
* Kickback on SIG, DC input at 0.45 V
* ------------------------------------------------------------------------------
alter VTH dc = 0.45
alter @VSIG[pulse] = [ 0.45 0.45 1.0n 30p 30p 970p 2n ]
tran 2p 6.2n
meas tran sig_max max v(sig) from=2n to=6n
meas tran sig_min min v(sig) from=2n to=6n
let kick = sig_max - 0.45
if 0.45 - sig_min gt kick
  let kick = 0.45 - sig_min
end
let const.kick = kick*1e3

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
let offset_cm022 = $thresholds[1]*1e3
let offset_cm045 = $thresholds[2]*1e3
let offset_cm070 = $thresholds[3]*1e3
let trim_lsb = ($thresholds[4] - $thresholds[2])/8*1e3
let reach_positive = ($thresholds[5] - $thresholds[2])*1e3
let reach_negative = ($thresholds[2] - $thresholds[6])*1e3
let trim_range = reach_positive
if reach_negative lt reach_positive
  let trim_range = reach_negative
end
let delay_worst = const.delay_worst
let resolve_ok = const.resolve_ok
let retime_ok = const.retime_ok
let slicer_power = const.slicer_power
let kick = const.kick

echo "delay_ps = $&delay_worst"
echo "resolve_ok = $&resolve_ok"
echo "retime_ok = $&retime_ok"
echo "offset_cm022_mv = $&offset_cm022"
echo "offset_cm045_mv = $&offset_cm045"
echo "offset_cm070_mv = $&offset_cm070"
echo "trim_lsb_mv = $&trim_lsb"
echo "trim_range_mv = $&trim_range"
echo "slicer_power_mw = $&slicer_power"
echo "kick_mv = $&kick"
.endc
.end
