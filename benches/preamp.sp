* threshold preamps on the afe and thr_dac, DC transfer and AC at each crossing
.include analog/afe.sp
* ==============================================================================
* preamp.sp  Threshold preamp testbench, afe, thr_dac and slicer loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDDA   vdda   0 {vdd}
VDDB   vddb   0 {vdd}
VDDZ   vddz   0 {vdd}
VDDD   vddd   0 {vdd}
VDDS   vdds   0 {vdd}
VDDC   vddc   0 {vdd}
VDDL   vddl   0 {vdd}
VDDM   vddm   0 {vdd}
VDDH   vddh   0 {vdd}
VEN    en     0 {vdd}
VSH    short  0 0
VCALS  cals   0 0
RCAL   cals   cal 1k

* ------------------------------------------------------------------------------
* Pads, 50 ohm a side, common mode left to the receiver
* ------------------------------------------------------------------------------
VDP    srcp   cm   dc 0 ac 1
EDN    cm     srcn srcp cm 1
RCM    cm     0    1g
RSP    srcp   padp 50
RSN    srcn   padn 50

* ------------------------------------------------------------------------------
* Front end, bias and thresholds
* ------------------------------------------------------------------------------
XBG    vbn vkeep vddb 0 bias_gen
XAFE   padp padn short sig vbn vkeep en vdda 0 afe
CWSIG  sig    0 30f                 $ 200 um of Metal3, afe to the three preamps

XZERO  vzero en vddz 0 zero_replica
CWVZ   vzero  0 10f
XDAC   vzero h5 h4 h3 h2 h1 h0 m5 m4 m3 m2 m1 m0 l5 l4 l3 l2 l1 l0
+      vth_hi vth_mid vth_lo en vddd 0 thr_dac
CWHI   vth_hi  0 10f                $ 60 um of Metal3, DAC to its preamp
CWMID  vth_mid 0 10f
CWLO   vth_lo  0 10f

* Codes are set from the control section, through 1 kohm as the register
* bank drives them.
VH5 h5s 0 0
VH4 h4s 0 0
VH3 h3s 0 0
VH2 h2s 0 0
VH1 h1s 0 0
VH0 h0s 0 0
VM5 m5s 0 0
VM4 m4s 0 0
VM3 m3s 0 0
VM2 m2s 0 0
VM1 m1s 0 0
VM0 m0s 0 0
VL5 l5s 0 0
VL4 l4s 0 0
VL3 l3s 0 0
VL2 l2s 0 0
VL1 l1s 0 0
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
* Preamps, each fed through a sense source for its input current
* ------------------------------------------------------------------------------
VSILO  sig    sil 0
VSIMID sig    sim 0
VSIHI  sig    sih 0
XLO    sil vth_lo  cal loop loon vbn en vddl 0 thr_preamp_lo
XMID   sim vth_mid cal midop midon vbn en vddm 0 thr_preamp_mid
XHI    sih vth_hi  cal hiop hion vbn en vddh 0 thr_preamp_hi
CWLOP  loop    0 10f                 $ 80 um of Metal3 to both slicer3
CWLON  loon    0 10f
CWMOP  midop    0 10f
CWMON  midon    0 10f
CWHOP  hiop    0 10f
CWHON  hion    0 10f

* ------------------------------------------------------------------------------
* Slicer loads, both phases, clocks held low through clk_buf
* ------------------------------------------------------------------------------
* The small-signal runs need a static clock, so the slicers sit in reset with
* their input gates in place. The clocked load is the kick bench's.
VCK0   cks0   0 0
VCK180 cks180 0 0
RCK0   cks0   ck0in 50
RCK180 cks180 ck180in 50
XCB0   ck0in   en ckb0   ckb0n   vddc 0 clk_buf
XCB180 ck180in en ckb180 ckb180n vddc 0 clk_buf

XSL0   loop loon ckb0   sl0p sl0n   0 0 0 0 0 0 vdds 0 slicer
XSL1   loop loon ckb180 sl1p sl1n   0 0 0 0 0 0 vdds 0 slicer
XSM0   midop midon ckb0   sm0p sm0n   0 0 0 0 0 0 vdds 0 slicer
XSM1   midop midon ckb180 sm1p sm1n   0 0 0 0 0 0 vdds 0 slicer
XSH0   hiop hion ckb0   sh0p sh0n   0 0 0 0 0 0 vdds 0 slicer
XSH1   hiop hion ckb180 sh1p sh1n   0 0 0 0 0 0 vdds 0 slicer

.option rshunt=1e10 abstol=1e-10

.control
set num_threads=1

* State lives in the const plot, because vectors of an analysis plot do not
* outlive it.
let found = 1
let crossing = vector(3)*0
let fig = vector(39)*0
let supply = 0
let vzero0 = 0
let kk = 0
let target = vector(3)*0
let codes = vector(3)*0
let dac = vector(3)*0
let dacraw = vector(3)*0

* ------------------------------------------------------------------------------
* SIG levels and working codes
* ------------------------------------------------------------------------------

* The thresholds are the midpoints of SIG's four DC levels, as the lane sets
* them. Each code starts at the nominal step and is corrected three times by
* the DAC's own error at this corner, because its step and centre move with
* the corner.
op
let const.supply = v(vdda)
let const.vzero0 = v(vzero)
dc VDP -0.4 0.4 0.005
meas dc s_m400 find v(sig) at=-0.4
meas dc s_m133 find v(sig) at=-0.1333
meas dc s_p133 find v(sig) at=0.1333
meas dc s_p400 find v(sig) at=0.4
let const.target[0] = (s_p133 + s_p400)/2
let const.target[1] = (s_m133 + s_p133)/2
let const.target[2] = (s_m400 + s_m133)/2
let vz = const.vzero0
let const.codes[0] = floor((const.target[0] - vz)/5m + 8.5)
let const.codes[1] = floor((const.target[1] - vz)/5m + 32.5)
let const.codes[2] = floor((const.target[2] - vz)/5m + 55.5)

foreach pass 1 2 3 4
  let bank = 0
  foreach line h m l
    let code = const.codes[bank]
    foreach bit 5 4 3 2 1 0
      let weight = 2^$bit
      let level = const.supply*(floor(code/weight) - 2*floor(code/weight/2))
      alter V{$line}$bit dc = $&level
    end
    let bank = bank + 1
  end
  op
  let const.dac[0] = v(vth_hi) - const.target[0]
  let const.dac[1] = v(vth_mid) - const.target[1]
  let const.dac[2] = v(vth_lo) - const.target[2]
  let const.dacraw = const.dac*($pass eq 1) + const.dacraw*($pass gt 1)
  let const.codes = const.codes - floor(const.dac/5m + 0.5)
  let const.codes = const.codes*(const.codes ge 0)
  let const.codes = const.codes - (const.codes - 63)*(const.codes gt 63)
end

* ------------------------------------------------------------------------------
* DC transfer of each preamp about its own crossing
* ------------------------------------------------------------------------------

* Gain above 1 means |vod - vod0| above |SIG - VTH|. Each side's limit is
* the step nearest the crossing where the output step falls below the input
* step. A side that holds to the end of the sweep is given the sweep's end,
* so the figure is a lower bound.
dc VDP -0.45 0.45 0.0025
let k = 0
foreach pre lo mid hi
  let vth = v(vth_$pre)
  let vod = v({$pre}op) - v({$pre}on)
  let d = v(sig) - vth
  let p0 = -1
  meas dc p0 when d=0
  if p0 lt -0.9
    let const.found = 0
    let p0 = 0
  end
  let const.crossing[k] = p0
  meas dc vod0 find vod at=$&p0
  let excess = (vod - vod0) - d
  let lower = (d lt 0)*(excess gt 0)
  let upper = (d gt 0)*(excess lt 0)
  let dlo = vecmax(d*lower - (1 - lower))
  let dhi = vecmin(d*upper + (1 - upper))
  if dlo le -1
    let dlo = d[0]
  end
  if dhi ge 1
    let dhi = d[length(d) - 1]
  end
  let const.fig[13*k+8] = 1e3*dlo
  let const.fig[13*k+9] = 1e3*dhi
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Operating point and AC at each crossing
* ------------------------------------------------------------------------------
let const.kk = 0
foreach pre lo mid hi
  let k = const.kk
  let p = const.crossing[k]
  alter VDP dc = $&p
  op
  let k = const.kk
  let const.fig[13*k+4] = (v({$pre}op) + v({$pre}on))/2
  let currents = vector(3)
  let currents[0] = i(VDDL)
  let currents[1] = i(VDDM)
  let currents[2] = i(VDDH)
  let const.fig[13*k+5] = -1e6*currents[k]
  let const.fig[13*k+10] = 1e3*(v(sig) - v(vth_$pre))
  let const.fig[13*k+11] = v(vth_$pre)

  ac dec 40 1e5 2e10
  let k = const.kk
  let h = (v({$pre}op) - v({$pre}on))/v(sig)
  let gain = mag(h)
  let w = 2*pi*frequency
  let yin = i(VSI$pre)/v(sig)
  let cin = imag(yin)/w
  let tin = -ph(v(x{$pre}.gs)/v(sig))/w
  let tout = -ph(h)/w
  meas ac g_dc find gain at=1e5
  meas ac g_1g find gain at=1e9
  let g_bw = g_dc/sqrt(2)
  let bw = -1
  meas ac bw when gain=g_bw fall=1
  meas ac c_in find cin at=1e9
  meas ac t_in find tin at=1e9
  meas ac t_out find tout at=1e9
  if bw lt 0
    let const.found = 0
  end
  let const.fig[13*k+0] = g_dc
  let const.fig[13*k+1] = g_1g
  let const.fig[13*k+2] = bw/1e9
  let const.fig[13*k+3] = c_in*1e15
  let const.fig[13*k+6] = t_in*1e12
  let const.fig[13*k+7] = t_out*1e12
  let const.kk = const.kk + 1
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
if const.found eq 0
  echo "error: a measure found no crossing or window"
else
  let fig = const.fig
  let k = 0
  foreach pre lo mid hi
    let g_dc = fig[13*k+0]
    let g_1g = fig[13*k+1]
    let bw = fig[13*k+2]
    let cin = fig[13*k+3]
    let cm = fig[13*k+4]
    let idd = fig[13*k+5]
    let tin = fig[13*k+6]
    let tout = fig[13*k+7]
    let rlo = fig[13*k+8]
    let rhi = fig[13*k+9]
    let err = fig[13*k+10]
    let level = fig[13*k+11]
    echo "{$pre}_gain_dc = $&g_dc"
    echo "{$pre}_gain_1g = $&g_1g"
    echo "{$pre}_bw_ghz = $&bw"
    echo "{$pre}_cin_ff = $&cin"
    echo "{$pre}_cm_v = $&cm"
    echo "{$pre}_idd_ua = $&idd"
    echo "{$pre}_tin_ps = $&tin"
    echo "{$pre}_tout_ps = $&tout"
    echo "{$pre}_range_lo_mv = $&rlo"
    echo "{$pre}_range_hi_mv = $&rhi"
    echo "{$pre}_crossing_error_mv = $&err"
    echo "{$pre}_level_v = $&level"
    let k = k + 1
  end
  let gain_min = min(fig[0], min(fig[13], fig[26]))
  let gain_1g_min = min(fig[1], min(fig[14], fig[27]))
  let bw_min_ghz = min(fig[2], min(fig[15], fig[28]))
  let cin_total_ff = fig[3] + fig[16] + fig[29]
  let cm_min_v = min(fig[4], min(fig[17], fig[30]))
  let cm_max_v = max(fig[4], max(fig[17], fig[30]))
  let idd_total_ua = fig[5] + fig[18] + fig[31]
  let power_mw = 1e-3*idd_total_ua*const.supply
  let tin_max = max(fig[6], max(fig[19], fig[32]))
  let tin_min = min(fig[6], min(fig[19], fig[32]))
  let cal_spread_ps = tin_max - tin_min
  let tout_max = max(fig[7], max(fig[20], fig[33]))
  let tout_min = min(fig[7], min(fig[20], fig[33]))
  let delay_spread_ps = tout_max - tout_min
  let range_min_mv = min(min(-fig[8], fig[9]), min(min(-fig[21], fig[22]), min(-fig[34], fig[35])))
  let vzero_v = const.vzero0
  let dac_hi_mv = 1e3*const.dac[0]
  let dac_mid_mv = 1e3*const.dac[1]
  let dac_lo_mv = 1e3*const.dac[2]
  echo "vzero_v = $&vzero_v"
  echo "dac_hi_error_mv = $&dac_hi_mv"
  echo "dac_mid_error_mv = $&dac_mid_mv"
  echo "dac_lo_error_mv = $&dac_lo_mv"
  let raw_hi_mv = 1e3*const.dacraw[0]
  let raw_mid_mv = 1e3*const.dacraw[1]
  let raw_lo_mv = 1e3*const.dacraw[2]
  echo "dac_hi_raw_mv = $&raw_hi_mv"
  echo "dac_mid_raw_mv = $&raw_mid_mv"
  echo "dac_lo_raw_mv = $&raw_lo_mv"
  echo "gain_min = $&gain_min"
  echo "gain_1g_min = $&gain_1g_min"
  echo "bw_min_ghz = $&bw_min_ghz"
  echo "cin_total_ff = $&cin_total_ff"
  echo "cm_min_v = $&cm_min_v"
  echo "cm_max_v = $&cm_max_v"
  echo "power_mw = $&power_mw"
  echo "cal_spread_ps = $&cal_spread_ps"
  echo "delay_spread_ps = $&delay_spread_ps"
  echo "range_min_mv = $&range_min_mv"
end
.endc
.end
