* raw and trimmed offset of the six slicers behind their preamps
* ==============================================================================
* offset.sp  Raw and trimmed offset of the six slicers
* ==============================================================================
.include analog/afe.sp

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDDA   vdda   0 {vdd}
VDDB   vddb   0 {vdd}
VDDP   vddp   0 {vdd}
VDDS   vdds   0 {vdd}
VDDC   vddc   0 {vdd}
VEN    en     0 {vdd}
VSH    short  0 0
VCAL   cal    0 0
CWCAL  cal    0 8f                  $ 80 um of Metal2 from the logic to three preamps

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
VDP    srcp   cm   dc 0
EDN    cm     srcn srcp cm 1
RCM    cm     0    1g
RSP    srcp   padp 50
RSN    srcn   padn 50
XBG    vbn vkeep vddb 0 bias_gen
XAFE   padp padn short sig vbn vkeep en vdda 0 afe
CWSIG  sig    0 30f                 $ 200 um of Metal3, afe to three preamps

* ------------------------------------------------------------------------------
* Threshold lines and test levels
* ------------------------------------------------------------------------------
* Each threshold line is held at its working level through the tap
* resistance and reservoir of thr_dac. SIG stays at the middle level, and a
* DC source in series with each preamp's SIG input lifts that input to its
* own threshold's level and steps it during a search. The source has no
* impedance, so the preamp still sees the afe's output and its kickback, and
* the three thresholds are searched at once.
VTHH   thhr   0 0.6
RTHH   thhr   thh 1.5k
CTHH   thh    0 0.3p
VTHM   thmr   0 0.45
RTHM   thmr   thm 1.5k
CTHM   thm    0 0.3p
VTHL   thlr   0 0.3
RTHL   thlr   thl 1.5k
CTHL   thl    0 0.3p
VSEH   sigh   sig 0
VSEM   sigm   sig 0
VSEL   sigl   sig 0

* ------------------------------------------------------------------------------
* Preamps
* ------------------------------------------------------------------------------
XPH    sigh thh cal ph pnh vbn en vddp 0 thr_preamp_hi
XPM    sigm thm cal pm pnm vbn en vddp 0 thr_preamp_mid
XPL    sigl thl cal pl pnl vbn en vddp 0 thr_preamp_lo
CWPH   ph     0 6f                  $ 60 um of Metal3 to both phases' slicers
CWPNH  pnh    0 6f
CWPM   pm     0 6f
CWPNM  pnm    0 6f
CWPL   pl     0 6f
CWPNL  pnl    0 6f

* ------------------------------------------------------------------------------
* Clocks through clk_buf, both phases
* ------------------------------------------------------------------------------
VCK0   cks0   0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
VCK180 cks180 0 pulse(0 {vdd} 0.6n 40p 40p 460p 1n)
RCK0   cks0   ck0in 50
RCK180 cks180 ck180in 50
XCB0   ck0in   en ckp0  ck0n   vddc 0 clk_buf
XCB180 ck180in en ckp1  ck180n vddc 0 clk_buf
CCK0   ckp0   0 65f                 $ retime latches, clk_div and wire
CCK180 ckp1   0 65f                 $ matching dummy and wire

* ------------------------------------------------------------------------------
* Trim codes, bit 5 the sign
* ------------------------------------------------------------------------------
* Slicers 1 to 3 are HI, MID and LO of the 0 degree phase, 4 to 6 those of
* the 180 degree phase.
VB5S1  b5s1   0 0
VB4S1  b4s1   0 0
VB3S1  b3s1   0 0
VB2S1  b2s1   0 0
VB1S1  b1s1   0 0
VB0S1  b0s1   0 0
VB5S2  b5s2   0 0
VB4S2  b4s2   0 0
VB3S2  b3s2   0 0
VB2S2  b2s2   0 0
VB1S2  b1s2   0 0
VB0S2  b0s2   0 0
VB5S3  b5s3   0 0
VB4S3  b4s3   0 0
VB3S3  b3s3   0 0
VB2S3  b2s3   0 0
VB1S3  b1s3   0 0
VB0S3  b0s3   0 0
VB5S4  b5s4   0 0
VB4S4  b4s4   0 0
VB3S4  b3s4   0 0
VB2S4  b2s4   0 0
VB1S4  b1s4   0 0
VB0S4  b0s4   0 0
VB5S5  b5s5   0 0
VB4S5  b4s5   0 0
VB3S5  b3s5   0 0
VB2S5  b2s5   0 0
VB1S5  b1s5   0 0
VB0S5  b0s5   0 0
VB5S6  b5s6   0 0
VB4S6  b4s6   0 0
VB3S6  b3s6   0 0
VB2S6  b2s6   0 0
VB1S6  b1s6   0 0
VB0S6  b0s6   0 0

* ------------------------------------------------------------------------------
* Six slicers, as in both slicer3
* ------------------------------------------------------------------------------
* The residual offset is judged on the schematic, so the slicers are placed
* one by one and the drawn slicer3 stays out of this bench.
XS0HI    ph  pnh ckp0 o1 on1 b5s1 b4s1 b3s1 b2s1 b1s1 b0s1 vdds 0 slicer
XS0MID   pm  pnm ckp0 o2 on2 b5s2 b4s2 b3s2 b2s2 b1s2 b0s2 vdds 0 slicer
XS0LO    pl  pnl ckp0 o3 on3 b5s3 b4s3 b3s3 b2s3 b1s3 b0s3 vdds 0 slicer
XS180HI  ph  pnh ckp1 o4 on4 b5s4 b4s4 b3s4 b2s4 b1s4 b0s4 vdds 0 slicer
XS180MID pm  pnm ckp1 o5 on5 b5s5 b4s5 b3s5 b2s5 b1s5 b0s5 vdds 0 slicer
XS180LO  pl  pnl ckp1 o6 on6 b5s6 b4s6 b3s6 b2s6 b1s6 b0s6 vdds 0 slicer

* wire loads of both slicer3, as estimated before the layout
CWSIN1   ph     0 6f                  $ 20 um of Metal3 to each phase's HI slicer
CWSIN2   pnh    0 6f
CWSIN3   pm     0 6f
CWSIN4   pnm    0 6f
CWSIN5   pl     0 6f
CWSIN6   pnl    0 6f
CWCLK0   ckp0   0 9f                  $ 60 um of Metal3 along three clock pins
CWCLK1   ckp1   0 9f
CWOUT1   o1     0 3f                  $ 20 um of Metal2 to the cell edge
CWOUT2   o2     0 3f
CWOUT3   o3     0 3f
CWOUT4   o4     0 3f
CWOUT5   o5     0 3f
CWOUT6   o6     0 3f
CWON1    on1    0 3f                  $ unused output, stub as long as the output
CWON2    on2    0 3f
CWON3    on3    0 3f
CWON4    on4    0 3f
CWON5    on5    0 3f
CWON6    on6    0 3f
CO1    o1     0 12f                 $ retime_latch input and wire
CO2    o2     0 12f
CO3    o3     0 12f
CO4    o4     0 12f                 $ demux4 input and wire
CO5    o5     0 12f
CO6    o6     0 12f

.control
set num_threads=1

* State lives in the const plot, so that it does not depend on the plot
* that is current while the transient is paused.
let vdd0 = 0
let level = vector(3)*0
let ckdelay = vector(2)*0
let code = vector(6)*0
let code_low = vector(6)*0
let code_high = vector(6)*0
let last = vector(6)*0
let quiet = vector(3)*0
let low = vector(6)*0
let high = vector(6)*0
let low_seen = vector(6)*0
let high_seen = vector(6)*0
let probe = vector(6)*0
let stride = vector(6)*0
let edge_hit = vector(6)*0
let skip = vector(6)*0
let raw = vector(6)*0
let raw_ok = vector(6)*0
let answer = vector(6)*0
let idle = 0
let upper = vector(6)*0
let upper_ok = vector(6)*0
let lower = vector(6)*0
let lower_ok = vector(6)*0
let edge = 0
let busy = 0
let tests = 0
let late = 0
let rail = 0
let slow = 0
let unread = 0
let wrong_way = 0
let span = 0

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------
* The transient is paused after each decision, and the next trim code or
* test level is set in the reset phase before that slicer's next clock. A
* decision is read 0.85 ns after its clock edge at the source, and the
* differential input is taken where the slicer's clock crosses VDD/2.
*
* Near its threshold a StrongARM can still be regenerating when its clock
* falls, and the SR latch then finishes the decision in the reset phase.
* Such a decision is read again 60 ps before that slicer's next clock edge
* and counts as the rail it has reached, which it must have reached by then.
* The level it leads to is set late, so the next decision of that phase is
* not used.
let period = 1n
let read = 0.85n
let late_margin = 60p
let warmup = 2
let restart = 3
let raw_range = 0.25
let residual_range = 0.02
let residual_first = 0.5m
let raw_step = 1m
let trim_lsb = 1.5m
let residual_step = 0.1m
let most_tests = 14
set names = ( hi0 mid0 lo0 hi180 mid180 lo180 )
set lines = ( h m l h m l )

* ------------------------------------------------------------------------------
* Working levels
* ------------------------------------------------------------------------------
* SIG with the pads at 2/3 of the outer level (+-400 mV open circuit) is
* where the HI and LO thresholds sit, and SIG at zero input is MID.
set pads = ( 0.2667 0 -0.2667 )
foreach group 1 2 3
  alter VDP dc = $pads[$group]
  op
  let const.level[$group - 1] = v(sig)
end
let const.vdd0 = v(vdda)
alter VDP dc = 0
let level_hi = const.level[0]
let level_mid = const.level[1]
let level_lo = const.level[2]
alter VTHH dc = $&level_hi
alter VTHM dc = $&level_mid
alter VTHL dc = $&level_lo
echo "sig_hi_v = $&level_hi"
echo "sig_mid_v = $&level_mid"
echo "sig_lo_v = $&level_lo"

save v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(ckp0) v(ckp1)
+    v(sig) v(sigh) v(sigm) v(sigl) v(thh) v(thm) v(thl)

* ------------------------------------------------------------------------------
* Searches
* ------------------------------------------------------------------------------
* Stage 1 searches the trim code of all six slicers through CAL, which ties
* each preamp's SIG input to its own threshold line. A positive code raises
* the threshold, so code_low (decision one) and code_high (decision zero)
* close in on the crossing from -32 and +32, which stand for the ends of
* the range.
*
* Stages 2 to 7 then find, with CAL low, the level at which each slicer of
* one phase flips: at code_high and code_low for each phase, then at code 0.
* The three thresholds are searched together. A search steps out from its
* start with a doubling step until the decision changes, then bisects. It
* keeps the highest level that gave a zero and the lowest that gave a one,
* as measured at the sampling instant. The preamps carry a slow tail of a
* large step into the next nanoseconds, so the searches near zero come
* first and every step stays close to the last one.
let supply = const.vdd0
alter VCAL dc = $&supply
let const.code_low = vector(6)*0 - 32
let const.code_high = vector(6)*0 + 32
let const.edge = const.warmup
stop when time > 0.05n
tran 5p 120n 0 20p

set kinds = ( 0 1 2 1 2 0 0 )
set sides = ( 0 0 0 1 1 0 1 )
foreach stage 1 2 3 4 5 6 7
  set kind = $kinds[$stage]
  set side = $sides[$stage]

  * stage set-up, then one idle period for the codes and levels to settle
  if $stage eq 1
    let const.code = floor((const.code_low + const.code_high)/2)
    let const.tests = 6
  else
    if $stage eq 2

      * A new transient from the operating point with CAL low and every
      * slicer at code_high, because releasing CAL leaves tens of mV on the
      * MID preamp's divider taps, which take about 3 ns each to decay.
      let const.code = min(const.code_high, 31)
      foreach slicer 1 2 3 4 5 6
        let slot = $slicer - 1
        let magnitude = abs(const.code[slot])
        let bit5 = (const.code[slot] lt 0)*const.vdd0
        let bit4 = (floor(magnitude/16) % 2)*const.vdd0
        let bit3 = (floor(magnitude/8) % 2)*const.vdd0
        let bit2 = (floor(magnitude/4) % 2)*const.vdd0
        let bit1 = (floor(magnitude/2) % 2)*const.vdd0
        let bit0 = (magnitude % 2)*const.vdd0
        alter VB5S$slicer dc = $&bit5
        alter VB4S$slicer dc = $&bit4
        alter VB3S$slicer dc = $&bit3
        alter VB2S$slicer dc = $&bit2
        alter VB1S$slicer dc = $&bit1
        alter VB0S$slicer dc = $&bit0
      end
      alter VCAL dc = 0
      let const.span = time[length(time) - 1]
      let const.edge = const.restart
      delete all
      save v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(ckp0) v(ckp1)
      +    v(sig) v(sigh) v(sigm) v(sigl) v(thh) v(thm) v(thl)
      stop when time > 0.05n
      tran 5p 120n 0 20p
      let const.quiet[0] = v(sig)[0] - v(thh)[0]
      let const.quiet[1] = v(sig)[0] - v(thm)[0]
      let const.quiet[2] = v(sig)[0] - v(thl)[0]
    end
    foreach slicer 1 2 3 4 5 6
      let slot = $slicer - 1
      if floor(slot/3) eq $side
        let const.low[slot] = -1
        let const.high[slot] = 1
        let const.low_seen[slot] = 0
        let const.high_seen[slot] = 0
        let const.edge_hit[slot] = 0
        let const.skip[slot] = 0
        if $kind eq 1
          let const.code[slot] = min(const.code_high[slot], 31)
          let const.probe[slot] = 0
          let const.stride[slot] = const.residual_first
        end
        if $kind eq 2
          let const.code[slot] = max(const.code_low[slot], -31)
          let const.high[slot] = const.upper[slot]
          let const.high_seen[slot] = const.upper_ok[slot]
          let const.probe[slot] = -abs(const.upper[slot])
          let const.stride[slot] = const.residual_first
          if const.upper[slot] le 0
            let const.skip[slot] = 1
          end
        end

        * The code 0 search starts where the step between the two codes
        * about the crossing puts it, or the other phase's step where this
        * one was not measured, and steps out by the error that a step 15 %
        * off would give.
        if $kind eq 0
          let const.code[slot] = 0
          let upper_code = min(const.code_high[slot], 31)
          let lsb = const.trim_lsb
          let other = (slot + 3) % 6
          if (const.lower_ok[other] eq 1) & (const.upper[other] - const.lower[other] gt 0.3*const.trim_lsb)
            let lsb = const.upper[other] - const.lower[other]
          end
          if (const.lower_ok[slot] eq 1) & (const.upper[slot] - const.lower[slot] gt 0.3*const.trim_lsb)
            let lsb = const.upper[slot] - const.lower[slot]
          end
          let const.probe[slot] = const.upper[slot] - upper_code*lsb
          let const.stride[slot] = const.raw_step + 0.15*abs(upper_code*lsb)
        end
      end
    end
    let const.tests = const.most_tests
    let const.edge = const.edge + 1
  end
  let const.last = vector(6)*0 - 1

  * trim bits of all six slicers
  foreach slicer 1 2 3 4 5 6
    let slot = $slicer - 1
    let magnitude = abs(const.code[slot])
    let bit5 = (const.code[slot] lt 0)*const.vdd0
    let bit4 = (floor(magnitude/16) % 2)*const.vdd0
    let bit3 = (floor(magnitude/8) % 2)*const.vdd0
    let bit2 = (floor(magnitude/4) % 2)*const.vdd0
    let bit1 = (floor(magnitude/2) % 2)*const.vdd0
    let bit0 = (magnitude % 2)*const.vdd0
    alter VB5S$slicer dc = $&bit5
    alter VB4S$slicer dc = $&bit4
    alter VB3S$slicer dc = $&bit3
    alter VB2S$slicer dc = $&bit2
    alter VB1S$slicer dc = $&bit1
    alter VB0S$slicer dc = $&bit0
  end

  let const.busy = 1
  while const.busy gt 0
    foreach phase 0 1
      if ($stage eq 1) | ($side eq $phase)

        * test levels of this phase's three slicers, through the series
        * sources, from SIG less the threshold line at the last sample
        if $stage gt 1
          foreach slicer 1 2 3 4 5 6
            let slot = $slicer - 1
            if floor(slot/3) eq $phase
              set line = $lines[$slicer]
              let group = slot % 3
              let shift = const.probe[slot] - const.quiet[group]
              alter VSE$line dc = $&shift
            end
          end
        end

        * run to the decision of this phase
        let edge_time = const.edge*const.period + 0.1n + 0.5n*$phase
        let stop_time = edge_time + const.read
        delete all
        stop when time > $&stop_time
        resume
        if time[length(time) - 1] lt stop_time
          let const.unread = const.unread + 1
        end
        if const.ckdelay[$phase] eq 0
          let half = const.vdd0/2
          let clock_at = -1
          meas tran clock_at when v(ckp$phase)=$&half rise=last
          if clock_at lt 0
            let const.unread = const.unread + 1
          end
          let const.ckdelay[$phase] = clock_at - edge_time
        end
        let sample_time = edge_time + const.ckdelay[$phase]
        let held_time = sample_time + 30p

        * read each decision, and a slow one again before the next clock
        let waiting = 0
        foreach slicer 1 2 3 4 5 6
          let slot = $slicer - 1
          if floor(slot/3) eq $phase
            let now = length(time) - 1
            let const.answer[slot] = v(o$slicer)[now]
            if (const.answer[slot] gt 0.2*const.vdd0) & (const.answer[slot] lt 0.8*const.vdd0)
              let waiting = waiting + 1
            end
          end
        end
        if waiting gt 0
          let late_time = sample_time + const.period - const.late_margin
          delete all
          stop when time > $&late_time
          resume
          if time[length(time) - 1] lt late_time
            let const.unread = const.unread + 1
          end
          foreach slicer 1 2 3 4 5 6
            let slot = $slicer - 1
            if floor(slot/3) eq $phase
              let out = const.answer[slot]
              if (out gt 0.2*const.vdd0) & (out lt 0.8*const.vdd0)
                let now = length(time) - 1
                let out = v(o$slicer)[now]
                if (out gt 0.2*const.vdd0) & (out lt 0.8*const.vdd0)
                  let const.rail = const.rail + 1
                else
                  let const.slow = const.slow + 1
                end
                let const.answer[slot] = out
              end
            end
          end
          let const.idle = 1
        end

        * check and use each decision
        foreach slicer 1 2 3 4 5 6
          let slot = $slicer - 1
          if floor(slot/3) eq $phase
            let out = const.answer[slot]
            let held = -1
            meas tran held find v(o$slicer) at=$&held_time
            if held lt -0.5
              let const.unread = const.unread + 1
            end
            if const.last[slot] ge 0
              if (held gt const.vdd0/2) ne (const.last[slot] gt const.vdd0/2)
                let const.late = const.late + 1
              end
            end
            let const.last[slot] = out
            let one = out gt const.vdd0/2

            * trim search step
            if $stage eq 1
              if one
                let const.code_low[slot] = const.code[slot]
              else
                let const.code_high[slot] = const.code[slot]
              end
              let const.code[slot] = floor((const.code_low[slot] + const.code_high[slot])/2)
            else

              * level search step, on the measured level
              set line = $lines[$slicer]
              let group = slot % 3
              let input_at = -1
              let line_at = -1
              meas tran input_at find v(sig$line) at=$&sample_time
              meas tran line_at find v(th$line) at=$&sample_time
              if (input_at lt 0) | (line_at lt 0)
                let const.unread = const.unread + 1
              end
              let input = input_at - line_at
              let const.quiet[group] = input - (const.probe[slot] - const.quiet[group])
              if one
                if input le const.low[slot]
                  let const.wrong_way = const.wrong_way + 1
                end
                if (const.high_seen[slot] eq 0) | (input lt const.high[slot])
                  let const.high[slot] = input
                  let const.high_seen[slot] = 1
                end
              else
                if input ge const.high[slot]
                  let const.wrong_way = const.wrong_way + 1
                end
                if (const.low_seen[slot] eq 0) | (input gt const.low[slot])
                  let const.low[slot] = input
                  let const.low_seen[slot] = 1
                end
              end

              * A one at -|t| at code_low leaves code_high the nearer code.
              if ($kind eq 2) & one & (input le 1e-5 - abs(const.upper[slot]))
                let const.skip[slot] = 1
              end

              * next level: step out until both sides are seen, then bisect
              let range = const.residual_range
              if $kind eq 0
                let range = const.raw_range
              end
              if const.low_seen[slot]*const.high_seen[slot] eq 1
                let const.probe[slot] = (const.low[slot] + const.high[slot])/2
              else
                let wanted = input + const.stride[slot]
                if one
                  let wanted = input - const.stride[slot]
                end
                let const.stride[slot] = 2*const.stride[slot]
                if abs(wanted) gt range
                  if abs(const.probe[slot]) ge range
                    let const.edge_hit[slot] = 1
                  end
                  let wanted = range*sgn(wanted)
                end
                let const.probe[slot] = wanted
              end
            end
          end
        end

        * next trim codes, set while this phase is in reset
        if $stage eq 1
          foreach slicer 1 2 3 4 5 6
            let slot = $slicer - 1
            if floor(slot/3) eq $phase
              let magnitude = abs(const.code[slot])
              let bit5 = (const.code[slot] lt 0)*const.vdd0
              let bit4 = (floor(magnitude/16) % 2)*const.vdd0
              let bit3 = (floor(magnitude/8) % 2)*const.vdd0
              let bit2 = (floor(magnitude/4) % 2)*const.vdd0
              let bit1 = (floor(magnitude/2) % 2)*const.vdd0
              let bit0 = (magnitude % 2)*const.vdd0
              alter VB5S$slicer dc = $&bit5
              alter VB4S$slicer dc = $&bit4
              alter VB3S$slicer dc = $&bit3
              alter VB2S$slicer dc = $&bit2
              alter VB1S$slicer dc = $&bit1
              alter VB0S$slicer dc = $&bit0
            end
          end
        end
      end
    end

    * End of a test period. One more follows in the trim search, because
    * the first decision after a code change still carries the switching
    * of the trim gates, and after a slow decision, whose next level was
    * set late.
    let const.edge = const.edge + 1
    if ($stage eq 1) | (const.idle gt 0)
      let const.edge = const.edge + 1
      let const.last = vector(6)*0 - 1
    end
    let const.idle = 0
    let const.tests = const.tests - 1
    if const.tests le 0
      let const.busy = 0
    end
    if $stage gt 1
      let open = 0
      foreach slicer 1 2 3 4 5 6
        let slot = $slicer - 1
        if floor(slot/3) eq $side
          let width = const.high[slot] - const.low[slot]
          let resolution = const.residual_step
          if $kind eq 0
            let resolution = const.raw_step
          end
          if (const.edge_hit[slot] eq 0) & (const.skip[slot] eq 0) & ((const.low_seen[slot]*const.high_seen[slot] eq 0) | (width gt resolution))
            let open = 1
          end
        end
      end
      if open eq 0
        let const.busy = 0
      end
    end
  end

  * results of the stage
  if $stage gt 1
    foreach slicer 1 2 3 4 5 6
      let slot = $slicer - 1
      if floor(slot/3) eq $side
        let middle = (const.low[slot] + const.high[slot])/2
        let width = const.high[slot] - const.low[slot]
        let resolution = const.residual_step
        if $kind eq 0
          let resolution = const.raw_step
        end
        let seen = const.low_seen[slot]*const.high_seen[slot]*(width le resolution)
        if $kind eq 0
          let const.raw[slot] = middle
          let const.raw_ok[slot] = seen
        end
        if $kind eq 1
          let const.upper[slot] = middle
          let const.upper_ok[slot] = seen
        end
        if $kind eq 2
          let const.lower[slot] = middle
          let const.lower_ok[slot] = seen*(1 - const.skip[slot])
        end
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
* The residual is the smaller threshold of the two codes about the crossing,
* as the calibration keeps the code whose share of ones is nearer one half.
* A search that reaches the end of its range or does not close prints no
* figure.
let clock_delay_ps = 1e12*const.ckdelay
let simulated_ns = 1e9*(const.span + time[length(time) - 1])
echo "clock delay at the slicers $&clock_delay_ps ps, $&simulated_ns ns simulated"
let trusted = 1
if const.unread gt 0
  echo "error: $&const.unread measures found no value"
  let trusted = 0
end
if const.rail gt 0
  echo "error: $&const.rail decisions were not at a rail before the next clock"
  let trusted = 0
end
if const.slow gt 0
  echo "note: $&const.slow decisions reached a rail after the read and before the next clock"
end
if const.late gt 0
  echo "error: $&const.late decisions changed after they were read"
  let trusted = 0
end
if const.wrong_way gt 0
  echo "note: $&const.wrong_way decisions disagreed with an earlier bracket"
end

let raw_found = trusted
let residual_found = trusted
let raw_max = 0
let residual_max = 0
foreach slicer 1 2 3 4 5 6
  let slot = $slicer - 1
  set name = $names[$slicer]
  let raw_mv = 1e3*const.raw[slot]
  let upper_mv = 1e3*const.upper[slot]
  let lower_mv = 1e3*const.lower[slot]
  let step_mv = upper_mv - lower_mv
  let upper_code = min(const.code_high[slot], 31)
  let lower_code = max(const.code_low[slot], -31)
  if (const.code_low[slot] lt -31) | (const.code_high[slot] gt 31)
    echo "slicer $name: offset beyond the trim range"
  end
  if const.raw_ok[slot] eq 0
    echo "error: slicer $name, search at code 0 did not close within +-250 mV"
    let raw_found = 0
  else
    echo "raw_{$name}_mv = $&raw_mv"
    let raw_max = max(raw_max, abs(raw_mv))
  end
  if const.upper_ok[slot] eq 0
    echo "error: slicer $name, search at code $&upper_code did not close within +-20 mV"
    let residual_found = 0
  else
    let residual = abs(const.upper[slot])
    let chosen = upper_code
    if const.lower_ok[slot] eq 1
      if abs(const.lower[slot]) lt residual
        let residual = abs(const.lower[slot])
        let chosen = lower_code
      end
      echo "slicer $name: code $&lower_code flips at $&lower_mv mV, code $&upper_code at $&upper_mv mV"
      echo "step_{$name}_mv = $&step_mv"
    else
      echo "slicer $name: code $&upper_code flips at $&upper_mv mV, nearer than code $&lower_code"
    end
    let residual_mv = 1e3*residual
    echo "residual_{$name}_mv = $&residual_mv"
    echo "code_{$name} = $&chosen"
    let residual_max = max(residual_max, residual_mv)
  end
end
if raw_found eq 1
  echo "raw_max_mv = $&raw_max"
end
if residual_found eq 1
  echo "residual_max_mv = $&residual_max"
end

* CPU time
* ngspice keeps no output of a shell command, so the time goes to a file that
* the bench's post script prints.
shell python3 $ROOT/benches/cpu_time.py record cpu_s.txt
.endc
.end
