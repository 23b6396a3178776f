* decisions of both slicer3 at +-2 mV about each threshold, in CAL and in normal operation
.include analog/afe.sp
* ==============================================================================
* slicer3.sp  slicer3 testbench behind the afe and the preamps
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDDA   vdda   0 {vdd}
VDDB   vddb   0 {vdd}
VDDP   vddp   0 {vdd}
VDDS   vdds   0 {vdd}
VDDC   vddc   0 {vdd}
VDDL   vddl   0 {vdd}
VEN    en     0 {vdd}
VSH    short  0 0
VCALS  cals   0 0
RCAL   cals   cal 1k
CWCAL  cal    0 8f                  $ 80 um of Metal2 from the logic to three preamps

* Trim lines, six a slicer with the sign first. Every slicer has its own, so
* that all six can search for their trip codes in the same transient.
VT15   t15   0 0                  $ HI, 0 degrees
VT14   t14   0 0
VT13   t13   0 0
VT12   t12   0 0
VT11   t11   0 0
VT10   t10   0 0
VT25   t25   0 0                  $ MID, 0 degrees
VT24   t24   0 0
VT23   t23   0 0
VT22   t22   0 0
VT21   t21   0 0
VT20   t20   0 0
VT35   t35   0 0                  $ LO, 0 degrees
VT34   t34   0 0
VT33   t33   0 0
VT32   t32   0 0
VT31   t31   0 0
VT30   t30   0 0
VT45   t45   0 0                  $ HI, 180 degrees
VT44   t44   0 0
VT43   t43   0 0
VT42   t42   0 0
VT41   t41   0 0
VT40   t40   0 0
VT55   t55   0 0                  $ MID, 180 degrees
VT54   t54   0 0
VT53   t53   0 0
VT52   t52   0 0
VT51   t51   0 0
VT50   t50   0 0
VT65   t65   0 0                  $ LO, 180 degrees
VT64   t64   0 0
VT63   t63   0 0
VT62   t62   0 0
VT61   t61   0 0
VT60   t60   0 0

* ------------------------------------------------------------------------------
* Pads, 50 ohm a side, common mode left to the receiver
* ------------------------------------------------------------------------------
VDP    srcp   cm   dc 0
EDN    cm     srcn srcp cm 1
RCM    cm     0    1g
RSP    srcp   padp 50
RSN    srcn   padn 50

* ------------------------------------------------------------------------------
* Front end, bias and thresholds
* ------------------------------------------------------------------------------
XBG    vbn vkeep vddb 0 bias_gen
XAFE   padp padn short sig vbn vkeep en vdda 0 afe
CWSIG  sig    0 30f                 $ 200 um of Metal3, afe to three preamps

* Each threshold is held behind the tap resistance and reservoir of thr_dac.
VTHH   thhr   0 0.6
RTHH   thhr   thh 1.5k
CTHH   thh    0 0.3p
VTHM   thmr   0 0.45
RTHM   thmr   thm 1.5k
CTHM   thm    0 0.3p
VTHL   thlr   0 0.3
RTHL   thlr   thl 1.5k
CTHL   thl    0 0.3p

* ------------------------------------------------------------------------------
* Preamps
* ------------------------------------------------------------------------------
XPH    sig thh cal ph pnh vbn en vddp 0 thr_preamp_hi
XPM    sig thm cal pm pnm vbn en vddp 0 thr_preamp_mid
XPL    sig thl cal pl pnl vbn en vddp 0 thr_preamp_lo
CWPH   ph     0 6f                  $ 60 um of Metal3 to both slicer3
CWPNH  pnh    0 6f
CWPM   pm     0 6f
CWPNM  pnm    0 6f
CWPL   pl     0 6f
CWPNL  pnl    0 6f

* ------------------------------------------------------------------------------
* Clocks through clk_buf, both phases
* ------------------------------------------------------------------------------
VCK0   cks0   0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
VCK180 cks180 0 pulse(0 {vdd} 1.0n 40p 40p 460p 1n)
RCK0   cks0   ck0in 50
RCK180 cks180 ck180in 50
XCB0   ck0in   en ckb0   ckb0n   vddc 0 clk_buf
XCB180 ck180in en ckb180 ckb180n vddc 0 clk_buf
CCK0   ckb0   0 45f                 $ clk_div and wire
CCK180 ckb180 0 45f                 $ matching dummy and wire

* ------------------------------------------------------------------------------
* Both slicer3 and their retime latches
* ------------------------------------------------------------------------------
XS0    ph pnh pm pnm pl pnl ckb0
+      t15 t14 t13 t12 t11 t10 t25 t24 t23 t22 t21 t20 t35 t34 t33 t32 t31 t30
+      oh0 om0 ol0 vdds 0 slicer3
XS180  ph pnh pm pnm pl pnl ckb180
+      t45 t44 t43 t42 t41 t40 t55 t54 t53 t52 t51 t50 t65 t64 t63 t62 t61 t60
+      oh1 om1 ol1 vdds 0 slicer3
XRH0   oh0 ckb0   rh0 vddl 0 retime_latch
XRM0   om0 ckb0   rm0 vddl 0 retime_latch
XRL0   ol0 ckb0   rl0 vddl 0 retime_latch
XRH1   oh1 ckb180 rh1 vddl 0 retime_latch
XRM1   om1 ckb180 rm1 vddl 0 retime_latch
XRL1   ol1 ckb180 rl1 vddl 0 retime_latch

* The SR latches come up in either state. Before the first clock each output
* is pulled to the side opposite the decision under test, so that every first
* decision moves its output and is timed.
IPH0   oh0    0 pwl(0 0 1p 0 300p 0 301p 0)
IPM0   om0    0 pwl(0 0 1p 0 300p 0 301p 0)
IPL0   ol0    0 pwl(0 0 1p 0 300p 0 301p 0)
IPH1   oh1    0 pwl(0 0 1p 0 300p 0 301p 0)
IPM1   om1    0 pwl(0 0 1p 0 300p 0 301p 0)
IPL1   ol1    0 pwl(0 0 1p 0 300p 0 301p 0)

.control
set num_threads=1

* State lives in the const plot, because vectors of an analysis plot do not
* outlive it.
let vdd0 = 0
let crossing = vector(3)*0
let delay = vector(24)*0
let worst = 0
let wrong = 0
let slot = 0
let threshold = 0
let sign = 0
let level = 0
let expect_high = 0
let push = 0
let weights = vector(6)
let found = vector(6)*0
let code = vector(6)*0
let expect = vector(6)*0
let time_low = vector(6)*0
let time_high = vector(6)*0
let trip = vector(6)*0
let position = 0
op
let const.vdd0 = v(vdda)
let supply = const.vdd0
let const.weights = 32/2^const.weights

* ------------------------------------------------------------------------------
* Threshold levels
* ------------------------------------------------------------------------------
* HI and LO sit at 2/3 of the outer level at the pads and MID at zero input.
* Each threshold is set to SIG's level there with the clocks held low.
set pads  = ( 0.2667 0 -0.2667 )
alter @VCK0[pulse] = [ 0 0 0.5n 40p 40p 460p 1n ]
alter @VCK180[pulse] = [ 0 0 1.0n 40p 40p 460p 1n ]
foreach index 1 2 3
  alter VDP dc = $pads[$index]
  op
  let const.crossing[$index - 1] = v(sig)
end
let supply = const.vdd0
alter @VCK0[pulse] = [ 0 $&supply 0.5n 40p 40p 460p 1n ]
alter @VCK180[pulse] = [ 0 $&supply 1.0n 40p 40p 460p 1n ]
let level = const.crossing[0]
alter VTHH dc = $&level
let level = const.crossing[1]
alter VTHM dc = $&level
let level = const.crossing[2]
alter VTHL dc = $&level

set outputs = ( oh0 om0 ol0 oh1 om1 ol1 )
set presets = ( IPH0 IPM0 IPL0 IPH1 IPM1 IPL1 )
set clocks  = ( ckb0 ckb0 ckb0 ckb180 ckb180 ckb180 )
set lines   = ( VT15 VT14 VT13 VT12 VT11 VT10 VT25 VT24 VT23 VT22 VT21 VT20
+               VT35 VT34 VT33 VT32 VT31 VT30 VT45 VT44 VT43 VT42 VT41 VT40
+               VT55 VT54 VT53 VT52 VT51 VT50 VT65 VT64 VT63 VT62 VT61 VT60 )

* ------------------------------------------------------------------------------
* Calibration through CAL
* ------------------------------------------------------------------------------
* CAL joins both inputs of every preamp to its threshold, so only the trim
* moves a slicer's decision. A positive code adds capacitance on DP, which
* lowers the output.

* Every step reads the fourth decision of each phase, not the first. The kick
* of the earlier decisions charges the HI preamp's CAL input behind its series
* switch, so HI's trip code moves by up to five codes over the first three
* decisions after the operating point.

* Steps 1 to 6 are a successive approximation on each slicer's own lines. The
* code under trial is the last high code found plus the step's weight, counted
* from -32, so the search ends on the highest code that still decides high
* (H). Steps 7 and 8 time H and H + 1, and the slower of the two is taken as
* the trip code, because it lies nearer the crossing. Steps 9 and 10 are
* judged two codes above and two below the trip code, which leaves 1.5 to 2.5
* trim steps (1.9 to 4.7 mV at SIG) of overdrive on each side. One code was
* too few for the drawn HI slicers, whose decisions through CAL keep about
* one step of memory of the kick on that preamp's CAL input.

* H and H + 1 are compared by an integral of the output over the 850 ps after
* the clock, which stays finite when the output never moves. It includes the
* SR latch's difference between a rising and a falling output.
set reads   = ( 4.45n 4.45n 4.45n 4.95n 4.95n 4.95n )
set rereads = ( 5.45n 5.45n 5.45n 5.95n 5.95n 5.95n )
set presets_at = ( 3.2n 3.2n 3.2n 3.7n 3.7n 3.7n )
let supply = const.vdd0
alter VDP dc = 0
alter VCALS dc = $&supply
foreach step 1 2 3 4 5 6 7 8 9 10

  * codes and expected decisions
  foreach index 1 2 3 4 5 6
    let slicer = $index - 1
    if $step le 6
      let const.code[slicer] = const.found[slicer] + const.weights[$step - 1] - 32
    end
    if $step eq 7
      let const.code[slicer] = const.found[slicer] - 32
      let const.expect[slicer] = 1
    end
    if $step eq 8
      let const.code[slicer] = const.found[slicer] - 31
      let const.expect[slicer] = 0
    end
    if $step eq 9
      let const.code[slicer] = const.trip[slicer] + 2
      let const.expect[slicer] = 0
    end
    if $step eq 10
      let const.code[slicer] = const.trip[slicer] - 2
      let const.expect[slicer] = 1
    end
  end

  * trim lines
  let const.position = 0
  foreach line $lines
    let slicer = floor(const.position/6)
    let column = const.position - 6*slicer
    let magnitude = abs(const.code[slicer])
    let level = const.vdd0*(floor(magnitude/const.weights[column]) % 2)
    if column eq 0
      let level = const.vdd0*(const.code[slicer] lt 0)
    end
    alter $line dc = $&level
    let const.position = const.position + 1
  end

  * Timed steps preset each output against its decision while its clock is
  * low before the fourth edge, ending 190 ps before the edge as in normal
  * operation.
  foreach index 1 2 3 4 5 6
    let slicer = $index - 1
    let push = 0
    if $step ge 7
      let push = 1m*(2*const.expect[slicer] - 1)
    end
    let start = $presets_at[$index]
    let on = start + 1p
    let off = start + 200p
    let stop = off + 1p
    set preset = $presets[$index]
    alter @{$preset}[pwl] = [ $&start 0 $&on $&push $&off $&push $&stop 0 ]
  end

  if $step le 8
    tran 5p 4.96n 0 5p
  else
    tran 5p 5.96n 0 5p
  end
  let half = const.vdd0/2
  let settled_high = 0.9*const.vdd0
  let settled_low = 0.1*const.vdd0
  foreach index 1 2 3 4 5 6
    let slicer = $index - 1

    * successive approximation
    if $step le 6
      let decision = -1
      meas tran decision find v($outputs[$index]) at=$reads[$index]
      if decision gt half
        let const.found[slicer] = const.found[slicer] + const.weights[$step - 1]
      end
    end

    * time at H and H + 1
    if ($step eq 7) | ($step eq 8)
      let tck = -1
      meas tran tck when v($clocks[$index])=$&half rise=4
      let window_end = tck + 850p
      let area = 0
      meas tran area integ v($outputs[$index]) from=$&tck to=$&window_end
      if $step eq 7
        let const.time_high[slicer] = 850p - area/const.vdd0
      else
        let const.time_low[slicer] = area/const.vdd0
      end
      if tck lt 0
        let const.wrong = const.wrong + 1
        echo "step $step: no fourth clock edge at $outputs[$index]"
      end
    end

    * judged decisions
    if $step ge 9
      let tck = -1
      let tout = -1
      let tend = -1
      meas tran tck when v($clocks[$index])=$&half rise=4
      if const.expect[slicer]
        meas tran tout when v($outputs[$index])=$&settled_high rise=1 from=$&tck
      else
        meas tran tout when v($outputs[$index])=$&settled_low fall=1 from=$&tck
      end
      meas tran tend find v($outputs[$index]) at=$rereads[$index]
      if (tck lt 0) | (tout lt 0) | (tout - tck gt 0.99n)
        let const.wrong = const.wrong + 1
        echo "step $step: $outputs[$index] made no timed decision"
      else
        let const.delay[12 + 6*($step - 9) + slicer] = tout - tck
        let const.slot = const.slot + 1
        let const.worst = max(const.worst, tout - tck)
      end
      if (const.expect[slicer] & (tend lt settled_high)) | ((const.expect[slicer] eq 0) & (tend gt settled_low))
        let const.wrong = const.wrong + 1
        echo "step $step: $outputs[$index] left its decision by the next edge"
      end
    end
  end

  * A trip code at either end of the range leaves no code to judge beyond it.
  if $step eq 6
    foreach index 1 2 3 4 5 6
      let slicer = $index - 1
      if (const.found[slicer] lt 2) | (const.found[slicer] gt 60)
        let const.wrong = const.wrong + 1
        echo "step $step: $outputs[$index] trips at the end of the trim range"
        let const.found[slicer] = min(max(const.found[slicer], 2), 60)
      end
    end
  end

  * trip code, the slower of H and H + 1
  if $step eq 8
    foreach index 1 2 3 4 5 6
      let slicer = $index - 1
      let const.trip[slicer] = const.found[slicer] - 32 + (const.time_low[slicer] ge const.time_high[slicer])
    end
  end
end

* ------------------------------------------------------------------------------
* Normal operation
* ------------------------------------------------------------------------------
* Runs 1 to 6 hold SIG 2 mV above and below each threshold, with CAL low and
* every slicer at its own trip code, as the lane runs after calibration. Only
* that threshold's two slicers are judged, on the fourth decision of each
* phase after the same preset as the calibration steps.
set run_pad    = ( 0.2667 0.2667 0 0 -0.2667 -0.2667 )
set run_source = ( VTHH VTHH VTHM VTHM VTHL VTHL )
set run_sign   = ( 1 -1 1 -1 1 -1 )
alter VCALS dc = 0
let const.position = 0
foreach line $lines
  let slicer = floor(const.position/6)
  let column = const.position - 6*slicer
  let magnitude = abs(const.trip[slicer])
  let level = const.vdd0*(floor(magnitude/const.weights[column]) % 2)
  if column eq 0
    let level = const.vdd0*(const.trip[slicer] lt 0)
  end
  alter $line dc = $&level
  let const.position = const.position + 1
end
foreach run 1 2 3 4 5 6
  let level = const.crossing[0]
  alter VTHH dc = $&level
  let level = const.crossing[1]
  alter VTHM dc = $&level
  let level = const.crossing[2]
  alter VTHL dc = $&level
  alter VDP dc = $run_pad[$run]
  let const.threshold = floor(($run - 1)/2)
  let const.sign = $run_sign[$run]
  let const.level = const.crossing[const.threshold] - const.sign*2m
  let level = const.level
  alter $run_source[$run] dc = $&level
  let const.expect_high = const.sign gt 0

  * preset against the decision
  foreach index 1 2 3 4 5 6
    let push = 1m*(2*const.expect_high - 1)
    let start = $presets_at[$index]
    let on = start + 1p
    let off = start + 200p
    let stop = off + 1p
    set preset = $presets[$index]
    alter @{$preset}[pwl] = [ $&start 0 $&on $&push $&off $&push $&stop 0 ]
  end

  tran 5p 5.96n 0 5p
  let half = const.vdd0/2
  let settled_high = 0.9*const.vdd0
  let settled_low = 0.1*const.vdd0
  foreach index 1 2 3 4 5 6
    let kind = floor(($index - 1)/3)*(-3) + $index - 1
    if kind eq const.threshold
      let tck = -1
      let tout = -1
      let tend = -1
      meas tran tck when v($clocks[$index])=$&half rise=4
      if const.expect_high
        meas tran tout when v($outputs[$index])=$&settled_high rise=1 from=$&tck
      else
        meas tran tout when v($outputs[$index])=$&settled_low fall=1 from=$&tck
      end
      meas tran tend find v($outputs[$index]) at=$rereads[$index]
      if (tck lt 0) | (tout lt 0) | (tout - tck gt 0.99n)
        let const.wrong = const.wrong + 1
        echo "run $run: $outputs[$index] made no timed decision"
      else
        let const.delay[2*($run - 1) + floor(($index - 1)/3)] = tout - tck
        let const.slot = const.slot + 1
        let const.worst = max(const.worst, tout - tck)
      end
      if (const.expect_high & (tend lt settled_high)) | ((const.expect_high eq 0) & (tend gt settled_low))
        let const.wrong = const.wrong + 1
        echo "run $run: $outputs[$index] left its decision by the next edge"
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
* Delays 0 to 11 follow the normal runs, two slicers a run, and 12 to 23 the
* six slicers at the trip code plus two, then minus two.
if (const.wrong gt 0) | (const.slot ne 24)
  echo "error: $&const.wrong decisions were wrong or untimed"
else
  let d = 1e12*const.delay
  let decision_ps = 1e12*const.worst
  let normal_ps = vecmax(d[0,11])
  let cal_ps = vecmax(d[12,23])
  let normal_hi_ps = vecmax(d[0,3])
  let normal_mid_ps = vecmax(d[4,7])
  let normal_lo_ps = vecmax(d[8,11])
  let cal_hi_ps = max(max(d[12], d[15]), max(d[18], d[21]))
  let cal_mid_ps = max(max(d[13], d[16]), max(d[19], d[22]))
  let cal_lo_ps = max(max(d[14], d[17]), max(d[20], d[23]))
  let sig_hi_v = const.crossing[0]
  let sig_mid_v = const.crossing[1]
  let sig_lo_v = const.crossing[2]
  let trip_hi0 = const.trip[0]
  let trip_mid0 = const.trip[1]
  let trip_lo0 = const.trip[2]
  let trip_hi1 = const.trip[3]
  let trip_mid1 = const.trip[4]
  let trip_lo1 = const.trip[5]
  echo "sig_hi_v = $&sig_hi_v"
  echo "sig_mid_v = $&sig_mid_v"
  echo "sig_lo_v = $&sig_lo_v"
  echo "trip_hi0 = $&trip_hi0"
  echo "trip_mid0 = $&trip_mid0"
  echo "trip_lo0 = $&trip_lo0"
  echo "trip_hi1 = $&trip_hi1"
  echo "trip_mid1 = $&trip_mid1"
  echo "trip_lo1 = $&trip_lo1"
  echo "normal_hi_ps = $&normal_hi_ps"
  echo "normal_mid_ps = $&normal_mid_ps"
  echo "normal_lo_ps = $&normal_lo_ps"
  echo "cal_hi_ps = $&cal_hi_ps"
  echo "cal_mid_ps = $&cal_mid_ps"
  echo "cal_lo_ps = $&cal_lo_ps"
  echo "normal_ps = $&normal_ps"
  echo "cal_ps = $&cal_ps"
  echo "decision_ps = $&decision_ps"
end

* CPU time
shell python3 $ROOT/benches/cpu_time.py record cpu_s.txt
.endc
.end
