* kick of both slicer3 behind the preamps at SIG and the threshold lines
* ==============================================================================
* kick.sp  Kickback testbench, afe, preamps and both slicer3 at 1 GHz
* ==============================================================================
.include analog/afe.sp
.include analog/slicer3.sp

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
* Pads, 50 ohm a side, common mode left to the receiver
* ------------------------------------------------------------------------------
VDP    srcp   cm   dc 0
EDN    cm     srcn srcp cm 1
RCM    cm     0    1g
RSP    srcp   padp 50
RSN    srcn   padn 50

* ------------------------------------------------------------------------------
* Front end and its bias
* ------------------------------------------------------------------------------
XBG    vbn vkeep vddb 0 bias_gen
XAFE   padp padn short sig vbn vkeep en vdda 0 afe
CWSIG  sig    0 30f                 $ 200 um of Metal3, afe to three preamps

* Each threshold is held at the SIG level of its own crossing, through the
* tap resistance and reservoir of thr_dac.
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
CCK0   ckb0   0 65f                 $ retime latches, clk_div and wire
CCK180 ckb180 0 65f                 $ matching dummy and wire

* ------------------------------------------------------------------------------
* Both slicer3, trims at zero
* ------------------------------------------------------------------------------
XS0    ph pnh pm pnm pl pnl ckb0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      oh0 om0 ol0 vdds 0 slicer3
XS180  ph pnh pm pnm pl pnl ckb180
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      oh1 om1 ol1 vdds 0 slicer3
COH0   oh0    0 12f                 $ retime_latch input and wire
COM0   om0    0 12f
COL0   ol0    0 12f
COH1   oh1    0 12f                 $ demux4 input and wire
COM1   om1    0 12f
COL1   ol1    0 12f

.control
set num_threads=1

* State lives in the const plot, because vectors of an analysis plot do not
* outlive it.
let vdd0 = 0
let found = 1
let crossing = vector(3)*0
let quiet = vector(7)*0
let quiet_lines = vector(21)*0
let kick = vector(7)*0
let line_kick = vector(3)*0
op
let const.vdd0 = v(vdda)

* ------------------------------------------------------------------------------
* Settings of the pads
* ------------------------------------------------------------------------------
* The outer levels are +-400 mV at the pads open circuit (VDP +-0.4), the
* inner ones a third of that. HI and LO sit at 2/3 of the outer level and
* MID at zero input.
set pads  = ( 0.4 0.1333 -0.1333 -0.4 0.2667 0 -0.2667 )
set names = ( top upper lower bottom hi mid lo )
set lines = ( thh thm thl )

* ------------------------------------------------------------------------------
* Undisturbed levels, clocks held low
* ------------------------------------------------------------------------------
alter @VCK0[pulse] = [ 0 0 0.5n 40p 40p 460p 1n ]
alter @VCK180[pulse] = [ 0 0 1.0n 40p 40p 460p 1n ]
foreach group 5 6 7
  alter VDP dc = $pads[$group]
  op
  let const.crossing[$group - 5] = v(sig)
end
let level_hi = const.crossing[0]
let level_mid = const.crossing[1]
let level_lo = const.crossing[2]
alter VTHH dc = $&level_hi
alter VTHM dc = $&level_mid
alter VTHL dc = $&level_lo
foreach setting 1 2 3 4 5 6 7
  alter VDP dc = $pads[$setting]
  op
  let const.quiet[$setting - 1] = v(sig)
  let first = 3*($setting - 1)
  let const.quiet_lines[first] = v(thh)
  let const.quiet_lines[first + 1] = v(thm)
  let const.quiet_lines[first + 2] = v(thl)
end
let supply = const.vdd0
alter @VCK0[pulse] = [ 0 $&supply 0.5n 40p 40p 460p 1n ]
alter @VCK180[pulse] = [ 0 $&supply 1.0n 40p 40p 460p 1n ]

* ------------------------------------------------------------------------------
* Kick in each integration window
* ------------------------------------------------------------------------------
* A window runs from the clock crossing VDD/2 at the slicers to 150 ps after
* it, which covers the integration up to the start of regeneration at the
* slow corners. The first clock of each phase is skipped.
foreach setting 1 2 3 4 5 6 7
  alter VDP dc = $pads[$setting]
  tran 5p 3.5n 0 5p
  let base = const.quiet[$setting - 1]
  let worst = 0
  let half = const.vdd0/2
  foreach phase 0 1
    set clock = ckb0
    if $phase eq 1
      set clock = ckb180
    end
    foreach edge 2 3

      * Each edge is sought from its source's own edge, not counted from the
      * start, because the operating point can leave a clock above VDD/2.
      let start = ($edge - 1)*1n + 0.5n*(1 + $phase)
      let te = -1
      meas tran te when v($clock)=$&half rise=1 from=$&start
      if te lt 0
        let const.found = 0
        let te = 1n
      end
      let tw = te + 150p
      if tw gt 3.5n
        let const.found = 0
      end
      let high = -1
      let low = -1
      meas tran high max v(sig) from=$&te to=$&tw
      meas tran low min v(sig) from=$&te to=$&tw
      if (high lt 0) | (low lt 0)
        let const.found = 0
      end
      let worst = max(worst, max(high - base, base - low))
      foreach line 1 2 3
        let slot = 3*($setting - 1) + $line - 1
        let line_base = const.quiet_lines[slot]
        let high = -1
        let low = -1
        meas tran high max v($lines[$line]) from=$&te to=$&tw
        meas tran low min v($lines[$line]) from=$&te to=$&tw
        if (high lt 0) | (low lt 0)
          let const.found = 0
        end
        let move = max(high - line_base, line_base - low)
        let const.line_kick[$line - 1] = max(const.line_kick[$line - 1], move)
      end
    end
  end
  let const.kick[$setting - 1] = 1e3*worst
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
if const.found eq 0
  echo "error: a measure found no window"
else
  foreach setting 1 2 3 4 5 6 7
    set name = $names[$setting]
    let value = const.kick[$setting - 1]
    let level = const.quiet[$setting - 1]
    echo "kick_{$name}_mv = $&value"
    echo "sig_{$name}_v = $&level"
  end
  let kick_max_mv = vecmax(const.kick)
  let kick_vth_hi_mv = 1e3*const.line_kick[0]
  let kick_vth_mid_mv = 1e3*const.line_kick[1]
  let kick_vth_lo_mv = 1e3*const.line_kick[2]
  echo "kick_vth_hi_mv = $&kick_vth_hi_mv"
  echo "kick_vth_mid_mv = $&kick_vth_mid_mv"
  echo "kick_vth_lo_mv = $&kick_vth_lo_mv"
  echo "kick_max_mv = $&kick_max_mv"
end
.endc
.end
