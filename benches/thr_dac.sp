* thr_dac wake, transfer, power and kick, VZERO from zero_replica
.include analog/slicer3.sp

* ------------------------------------------------------------------------------
* supplies and enable
* ------------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VDDZ   vddz   0 {vdd}
VDDS   vdds   0 {vdd}
VENS   ens    0 pwl(0 0 5n 0 5.1n {vdd})
REN    ens    en 1k

* ------------------------------------------------------------------------------
* working codes through 1 kohm, as the register bank drives them
* ------------------------------------------------------------------------------
* HI 42, MID 32, LO 22
VH5 h5s 0 {vdd}
VH4 h4s 0 0
VH3 h3s 0 {vdd}
VH2 h2s 0 0
VH1 h1s 0 {vdd}
VH0 h0s 0 0
VM5 m5s 0 {vdd}
VM4 m4s 0 0
VM3 m3s 0 0
VM2 m2s 0 0
VM1 m1s 0 0
VM0 m0s 0 0
VL5 l5s 0 0
VL4 l4s 0 {vdd}
VL3 l3s 0 0
VL2 l2s 0 {vdd}
VL1 l1s 0 {vdd}
VL0 l0s 0 0
RH5 h5s h5 1k
RH4 h4s h4 1k
RH3 h3s h3 1k
RH2 h2s h2 1k
RH1 h1s h1 1k
RH0 h0s h0 1k
RM5 m5s m5 1k
RM4 m4s m4 1k
RM3 m3s m3 1k
RM2 m2s m2 1k
RM1 m1s m1 1k
RM0 m0s m0 1k
RL5 l5s l5 1k
RL4 l4s l4 1k
RL3 l3s l3 1k
RL2 l2s l2 1k
RL1 l1s l1 1k
RL0 l0s l0 1k

* ------------------------------------------------------------------------------
* reference and device under test
* ------------------------------------------------------------------------------
XZERO  vzero en vddz 0 zero_replica
XDUT   vzero h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0
+      vth_hi vth_mid vth_lo en vdd 0 thr_dac
CWVZ   vzero  0 10f                                       $ replica to DAC, as in the lane
CWHI   vth_hi 0 25f                                       $ 150 um of Metal3 to the HI preamp
CWMID  vth_mid 0 25f
CWLO   vth_lo 0 25f

* ------------------------------------------------------------------------------
* the three preamps as the load, both slicer3 behind them
* ------------------------------------------------------------------------------
* SIG sits at the middle level through the mirror's 1 kohm. The DAC lines see
* each preamp's VTH input and the slicers' kick through it.
VDDP   vddp   0 {vdd}
VCAL   cal    0 0
XBG    vbn vkeep vddp 0 bias_gen
VSIG   sigs   0 0.53
RSIG   sigs   sig 1k
CWSIG  sig    0 30f                                       $ 200 um of Metal3 to the three preamps
XPH    sig vth_hi  cal ph pnh vbn en vddp 0 thr_preamp_hi
XPM    sig vth_mid cal pm pnm vbn en vddp 0 thr_preamp_mid
XPL    sig vth_lo  cal pl pnl vbn en vddp 0 thr_preamp_lo
CWPH   ph     0 6f                                        $ 60 um of Metal3 to both slicer3
CWPNH  pnh    0 6f
CWPM   pm     0 6f
CWPNM  pnm    0 6f
CWPL   pl     0 6f
CWPNL  pnl    0 6f
VCK0   cks0   0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)
VCK180 cks180 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
RCK0   cks0   ck0 50
RCK180 cks180 ck180 50
XS0    ph pnh pm pnm pl pnl ck0   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o0hi o0mid o0lo vdds 0 slicer3
XS180  ph pnh pm pnm pl pnl ck180 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o180hi o180mid o180lo vdds 0 slicer3

* Gated nodes of the replica float in idle; a 10 Gohm shunt on every node
* and a 100 pA tolerance keep the idle operating point solvable.
.option rshunt=1e10 abstol=1e-10

.control
set num_threads=1

* kept in the const plot for the settling band and the MID tap
let lsb = 0
let mid_tap_ratio = 0
let mid_sig_ratio = 0

* wake from the idle operating point, and kick
tran 20p 120n 0 100p
meas tran final_hi avg v(vth_hi) from=110n to=120n
meas tran final_mid avg v(vth_mid) from=110n to=120n
meas tran final_lo avg v(vth_lo) from=110n to=120n
meas tran idle_hi avg v(vth_hi) from=3n to=5n
meas tran idle_mid avg v(vth_mid) from=3n to=5n
meas tran idle_lo avg v(vth_lo) from=3n to=5n
meas tran ripple_hi pp v(vth_hi) from=118n to=119n
meas tran ripple_mid pp v(vth_mid) from=118n to=119n
meas tran ripple_lo pp v(vth_lo) from=118n to=119n
meas tran en_edge when v(en)=0.6 rise=1
meas tran idle_current avg i(VDD) from=2n to=5n
meas tran run_current avg i(VDD) from=100n to=120n
let wake_step_mv = 1000*max(abs(final_hi - idle_hi), max(abs(final_mid - idle_mid), abs(final_lo - idle_lo)))
let kick_ripple_mv = 1000*max(ripple_hi, max(ripple_mid, ripple_lo))
let dac_power_mw = -1000*run_current*v(vdd)[0]
let dac_idle_mw = -1000*idle_current*v(vdd)[0]
let supply = v(vdd)[0]
echo "wake_step_mv = $&wake_step_mv"
echo "kick_ripple_mv = $&kick_ripple_mv"
echo "dac_power_mw = $&dac_power_mw"
echo "dac_idle_mw = $&dac_idle_mw"
set final_hi = $&final_hi
set final_mid = $&final_mid
set final_lo = $&final_lo
wrdata wake.txt v(vth_hi) v(vth_mid) v(vth_lo) v(vzero) v(en) v(xzero.nz) v(xzero.gp) v(xzero.hold)

* static transfer of every string tap, EN high
* The MID preamp's divider draws about 0.5 uA from its line, and this is the
* settled transfer under the lane's own load.
alter VENS pwl = [ 0 $&supply 1 $&supply ]
op
let taps = vector(111)
foreach h 0 1
  foreach t 0 1 2 3 4 5 6 7 8 9
    foreach u 0 1 2 3 4 5 6 7 8 9
      let index = 100*$h + 10*$t + $u
      if index < 111
        let taps[index] = v(xdut.s$h$t$u)
      end
    end
  end
end
let tap = vector(111)
let step = (taps[110] - taps[0])/110
let err = taps - v(vzero) - step*(tap - 55)
let step_each = taps[1,110] - taps[0,109]
let decode_hi = v(vth_hi) - taps[89]
let decode_mid = v(vth_mid) - taps[55]
let decode_lo = v(vth_lo) - taps[22]
let decode_mv = 1000*max(abs(decode_hi), max(abs(decode_mid), abs(decode_lo)))
let inl_max_lsb = vecmax(abs(err))/step
let step_min_lsb = vecmin(step_each)/step
let step_mv = 1000*step
let centre_mv = 1000*(taps[55] - v(vzero))
let kick_shift_mv = 1000*max(abs($final_hi - v(vth_hi)), max(abs($final_mid - v(vth_mid)), abs($final_lo - v(vth_lo))))

* MID preamp's divided threshold, referred to SIG
* The VTH-side divider of thr_preamp_mid settles far slower than the line, so
* its tap is judged on its own against the running line's divided level.
let const.mid_tap_ratio = v(xpm.dt)/v(vth_mid)
let const.mid_sig_ratio = v(xpm.ds)/v(sig)

* settling to one LSB, read back from the wake run
let const.lsb = step
setplot tran1
let window = time gt 5n
let off_hi = (abs(v(vth_hi) - final_hi) gt const.lsb)*time*window
let off_mid = (abs(v(vth_mid) - final_mid) gt const.lsb)*time*window
let off_lo = (abs(v(vth_lo) - final_lo) gt const.lsb)*time*window
let settle_ns = 1e9*(max(vecmax(off_hi), max(vecmax(off_mid), vecmax(off_lo))) - en_edge)
echo "settle_ns = $&settle_ns"

* The tap is read from 20 ns after EN, the settle limit, to the end of the run.
let late = time ge (en_edge + 20n)
let mid_tap_error = abs(v(xpm.dt) - final_mid*const.mid_tap_ratio)/const.mid_sig_ratio
let vth_mid_wake_mv = 1000*vecmax(mid_tap_error*late)
let vth_mid_wake_lsb = vth_mid_wake_mv/(1000*const.lsb)
if (en_edge gt 5n) & (vecmax(late) gt 0) & (const.mid_sig_ratio gt 0.5)
  echo "vth_mid_wake_mv = $&vth_mid_wake_mv"
  echo "vth_mid_wake_lsb = $&vth_mid_wake_lsb"
else
  echo "error: no wake window for the MID tap"
end
setplot op1
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "step_mv = $&step_mv"
echo "centre_mv = $&centre_mv"
echo "decode_mv = $&decode_mv"
echo "kick_shift_mv = $&kick_shift_mv"
print err > transfer.txt
.endc
.end
