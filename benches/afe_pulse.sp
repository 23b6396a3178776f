* afe full-swing pulse and PAM4 data through the channel
.include analog/afe.sp
.include benches/channel.sp

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDB  vddb  0 {vdd}
VDDZ  vddz  0 {vdd}
VDDP  vddp  0 {vdd}
VEN   en    0 {vdd}
VSH   short 0 0

* ------------------------------------------------------------------------------
* bench transmitter, 50 ohm a side, 60 ps edges, 150 fF pads
* ------------------------------------------------------------------------------
* Each side is a one-UI pulse source in series with a PAM4 data source, so
* one deck serves every run through alterparam. amp and data are the
* open-circuit excursions of the positive side (0.4 V is an outer level).
.param cm   = 0.6
.param amp  = 0.4
.param data = 0

VPLP  srcp  datp  pwl(0 0 1.9625n 0 2.0375n {amp}  2.4625n {amp}  2.5375n 0)
VPLN  srcn  datn  pwl(0 0 1.9625n 0 2.0375n {-amp} 2.4625n {-amp} 2.5375n 0)

* data: runs of both outer levels, single-UI toggles and a few inner levels
VDTP  datp  0  pwl(
+ 0.0000n  {cm}            1.9625n  {cm}            2.0375n  {cm-data}       6.9625n  {cm-data}
+ 7.0375n  {cm+data}       11.9625n {cm+data}       12.0375n {cm-data}       12.4625n {cm-data}
+ 12.5375n {cm+data}       12.9625n {cm+data}       13.0375n {cm-data}       13.4625n {cm-data}
+ 13.5375n {cm+data}       13.9625n {cm+data}       14.0375n {cm-data}       14.4625n {cm-data}
+ 14.5375n {cm+data}       14.9625n {cm+data}       15.0375n {cm-data}       15.4625n {cm-data}
+ 15.5375n {cm+data}       15.9625n {cm+data}       16.0375n {cm+data/3}     16.4625n {cm+data/3}
+ 16.5375n {cm-data/3}     16.9625n {cm-data/3}     17.0375n {cm-data}       17.4625n {cm-data}
+ 17.5375n {cm+data}       18.4625n {cm+data}       18.5375n {cm-data}       19.4625n {cm-data}
+ 19.5375n {cm+data/3}     19.9625n {cm+data/3}     20.0375n {cm-data}       20.4625n {cm-data}
+ 20.5375n {cm+data}       20.9625n {cm+data}       21.0375n {cm-data/3}     21.4625n {cm-data/3}
+ 21.5375n {cm+data}       21.9625n {cm+data}       22.0375n {cm-data}       24.9625n {cm-data}
+ 25.0375n {cm} )
VDTN  datn  0  pwl(
+ 0.0000n  {cm}            1.9625n  {cm}            2.0375n  {cm+data}       6.9625n  {cm+data}
+ 7.0375n  {cm-data}       11.9625n {cm-data}       12.0375n {cm+data}       12.4625n {cm+data}
+ 12.5375n {cm-data}       12.9625n {cm-data}       13.0375n {cm+data}       13.4625n {cm+data}
+ 13.5375n {cm-data}       13.9625n {cm-data}       14.0375n {cm+data}       14.4625n {cm+data}
+ 14.5375n {cm-data}       14.9625n {cm-data}       15.0375n {cm+data}       15.4625n {cm+data}
+ 15.5375n {cm-data}       15.9625n {cm-data}       16.0375n {cm-data/3}     16.4625n {cm-data/3}
+ 16.5375n {cm+data/3}     16.9625n {cm+data/3}     17.0375n {cm+data}       17.4625n {cm+data}
+ 17.5375n {cm-data}       18.4625n {cm-data}       18.5375n {cm+data}       19.4625n {cm+data}
+ 19.5375n {cm-data/3}     19.9625n {cm-data/3}     20.0375n {cm+data}       20.4625n {cm+data}
+ 20.5375n {cm-data}       20.9625n {cm-data}       21.0375n {cm+data/3}     21.4625n {cm+data/3}
+ 21.5375n {cm-data}       21.9625n {cm-data}       22.0375n {cm+data}       24.9625n {cm+data}
+ 25.0375n {cm} )

RTXP  srcp  txp   50
RTXN  srcn  txn   50
CTXP  txp   0     150f
CTXN  txn   0     150f

XCH   txp txn padp padn channel

* ------------------------------------------------------------------------------
* front end, its bias and the zero replica
* ------------------------------------------------------------------------------
XBG   vbn vkeep vddb 0 bias_gen
XDUT  padp padn short sig vbn vkeep en vdda 0 afe
XZR   vzero en vddz 0 zero_replica

* ------------------------------------------------------------------------------
* SIG load, the three threshold preamps and the SIG wire
* ------------------------------------------------------------------------------
* Each threshold stands two thirds of an outer level from VZERO and reaches
* its preamp through the DAC's tap resistance and reservoir. A follower of
* VZERO in place of thr_dac keeps the bench short. It also keeps the MID
* preamp's divider off VZERO, as the DAC's own servo does in the lane.
EZB   vzb     0       vzero 0 1
VTHH  thh     vzb     0.165
VTHL  vzb     thl     0.165
RTHH  thh     vth_hi  1.5k
RTHM  vzb     vth_mid 1.5k
RTHL  thl     vth_lo  1.5k
XCTHH vth_hi  0 cap_cmim w=14u l=14u
XCTHM vth_mid 0 cap_cmim w=14u l=14u
XCTHL vth_lo  0 cap_cmim w=14u l=14u
VCAL  cal     0 0

XPHI  sig vth_hi  cal hip  hin  vbn en vddp 0 thr_preamp_hi
XPMID sig vth_mid cal midp midn vbn en vddp 0 thr_preamp_mid
XPLO  sig vth_lo  cal lop  lon  vbn en vddp 0 thr_preamp_lo
CWSIG sig 0 30f                                    $ 200 um of Metal3 to the preamps

* preamp outputs, each into the inputs of two slicers
XGHP  hip  0 slicer_pair
XGHN  hin  0 slicer_pair
XGMP  midp 0 slicer_pair
XGMN  midn 0 slicer_pair
XGLP  lop  0 slicer_pair
XGLN  lon  0 slicer_pair

.subckt slicer_pair IN VSS
XM0   VSS  IN   VSS  VSS sg13_lv_nmos w=12u l=0.13u ng=6    $ input device of the 0 degree slicer
XM180 VSS  IN   VSS  VSS sg13_lv_nmos w=12u l=0.13u ng=6    $ input device of the 180 degree slicer
CWOUT IN   VSS  10f                                         $ 60 um of Metal3 to both slicers
.ends slicer_pair

* The first picoseconds beside the 100 nF coupling capacitors stall on the
* default current tolerance. A 10 Gohm shunt on every node and a 100 pA
* tolerance avoid it.
.option rshunt=1e10 abstol=1e-10

.control
set num_threads=1

* signal-path devices whose saturation margin is judged
set devices = ( xterm.xmcgp.nsg13_lv_nmos xterm.xmcgn.nsg13_lv_nmos
+ xctle.xm1.nsg13_lv_nmos xctle.xm2.nsg13_lv_nmos xctle.xmt1.nsg13_lv_nmos xctle.xmt2.nsg13_lv_nmos
+ xmirr.xmop.nsg13_lv_pmos xmirr.xmcn.nsg13_lv_pmos xmirr.xmon.nsg13_lv_nmos xmirr.xmnz.nsg13_lv_nmos
+ xmirr.xmdp.nsg13_lv_pmos xmirr.xmdn.nsg13_lv_pmos )

* reset drops the save list, so it is given again before every run
set probes = ( v(sig) v(vzero) @n.xdut.xterm.xmcgp.nsg13_lv_nmos[ids] @n.xdut.xterm.xmcgn.nsg13_lv_nmos[ids] )
foreach dev $devices
  set probes = ( $probes @n.xdut.{$dev}[vsat] )
end

* pulse launched at 2 ns, one UI of 500 ps
set t_launch = 2n
set t_search = 17n
let ui = 500p

* ==============================================================================
* small-signal pulse, a tenth of an outer level
* ==============================================================================
* The run reaches 127 UI past the peak for the ISI sum of the post script.
alterparam amp = 0.04
alterparam data = 0
reset
save $probes
tran 1p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pulse_small.txt v(sig)

meas tran base_small find v(sig) at=$t_launch
meas tran peak_small max v(sig) from=$t_launch to=$t_search
meas tran t_sample max_at v(sig) from=$t_launch to=$t_search
let t_post = t_sample + ui
meas tran post_small find v(sig) at=$&t_post
let main_ss = 10*(peak_small - base_small)
let post_ss = 10*(post_small - base_small)
set t_sample = $&t_sample
set t_post = $&t_post
set main_ss = $&main_ss
set post_ss = $&post_ss

* ==============================================================================
* full-swing pulses of each polarity, then full-swing PAM4 data
* ==============================================================================
set hr_all = 10
set cg_low = 10
set sig_top = 0
set sig_bottom = 10

foreach polarity 1 -1 0
  let amp = 0.4*$polarity
  alterparam amp = $&amp
  if $polarity = 0
    alterparam data = 0.4
  end
  reset
  save $probes
  if $polarity = 0
    tran 1p 40n 0 5p
  else
    tran 1p 30n 0 5p
  end

  * SIG extremes
  let top = max($sig_top, vecmax(v(sig)))
  let bottom = min($sig_bottom, vecmin(v(sig)))
  set sig_top = $&top
  set sig_bottom = $&bottom

  * headroom and CG current, bias taken at the operating point
  foreach dev $devices
    let hr = min($hr_all, vecmin(@n.xdut.{$dev}[vsat]))
    set hr_all = $&hr
  end
  let icgp = @n.xdut.xterm.xmcgp.nsg13_lv_nmos[ids]
  let icgn = @n.xdut.xterm.xmcgn.nsg13_lv_nmos[ids]
  let cg = min($cg_low, min(vecmin(icgp), vecmin(icgn))/((icgp[0] + icgn[0])/2))
  set cg_low = $&cg

  * cursors and outer level at the small-signal sampling instant
  if $polarity <> 0
    meas tran base find v(sig) at=$t_launch
    meas tran main find v(sig) at=$t_sample
    meas tran post find v(sig) at=$t_post
    meas tran vzero_sample find v(vzero) at=$t_sample
    let main_rel = $polarity*(main - base)
    let post_rel = $polarity*(post - base)
    let outer = main - vzero_sample
    if $polarity > 0
      set main_pos = $&main_rel
      set post_pos = $&post_rel
      set outer_pos = $&outer
    else
      set main_neg = $&main_rel
      set post_neg = $&post_rel
      set outer_neg = $&outer
    end
  end
end

* ==============================================================================
* figures
* ==============================================================================

* signed error of the worse polarity against the scaled small-signal pulse
* The post-cursor error is taken against the main cursor, because a well
* equalised first post-cursor is near zero and its own ratio means nothing.
let e_main_pos = $main_pos/$main_ss - 1
let e_main_neg = $main_neg/$main_ss - 1
let e_post_pos = ($post_pos - $post_ss)/$main_ss
let e_post_neg = ($post_neg - $post_ss)/$main_ss
let main_error_pct = 100*e_main_pos
if abs(e_main_neg) > abs(e_main_pos)
  let main_error_pct = 100*e_main_neg
end
let post_error_pct = 100*e_post_pos
if abs(e_post_neg) > abs(e_post_pos)
  let post_error_pct = 100*e_post_neg
end

let main_small_mv = 1000*$main_ss
let post_small_mv = 1000*$post_ss
let main_pos_mv = 1000*$main_pos
let main_neg_mv = 1000*$main_neg
let post_pos_mv = 1000*$post_pos
let post_neg_mv = 1000*$post_neg
let outer_pos_mv = 1000*$outer_pos
let outer_neg_mv = 1000*$outer_neg
let t_sample_ns = $t_sample*1e9
let sig_max_v = $sig_top
let sig_min_v = $sig_bottom
let headroom_min_mv = 1000*$hr_all
let cg_current_min_pct = 100*$cg_low

echo "main_small_mv = $&main_small_mv"
echo "post_small_mv = $&post_small_mv"
echo "main_pos_mv = $&main_pos_mv"
echo "main_neg_mv = $&main_neg_mv"
echo "post_pos_mv = $&post_pos_mv"
echo "post_neg_mv = $&post_neg_mv"
echo "main_error_pct = $&main_error_pct"
echo "post_error_pct = $&post_error_pct"
echo "outer_pos_mv = $&outer_pos_mv"
echo "outer_neg_mv = $&outer_neg_mv"
echo "t_sample_ns = $&t_sample_ns"
echo "sig_max_v = $&sig_max_v"
echo "sig_min_v = $&sig_min_v"
echo "headroom_min_mv = $&headroom_min_mv"
echo "cg_current_min_pct = $&cg_current_min_pct"
.endc
.end
