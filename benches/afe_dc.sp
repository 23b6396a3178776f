* afe DC transfer, termination, headroom and power
.include analog/afe.sp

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
* differential source, 50 ohm a side, common mode left to the receiver
* ------------------------------------------------------------------------------
VDP   srcp cm   dc 0
EDN   cm   srcn srcp cm 1
RCM   cm   0    1g
RSP   srcp padp 50
RSN   srcn padn 50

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

.control
set num_threads=1

* vdss is an operating-point output of the PSP instance (vsat = vds - vdss, both
* reported as positive values for NMOS and PMOS), so the headroom is read directly
save all
+ @n.xdut.xterm.xmcgp.nsg13_lv_nmos[vsat] @n.xdut.xterm.xmcgn.nsg13_lv_nmos[vsat]
+ @n.xdut.xctle.xm1.nsg13_lv_nmos[vsat]   @n.xdut.xctle.xm2.nsg13_lv_nmos[vsat]
+ @n.xdut.xctle.xmt1.nsg13_lv_nmos[vsat]  @n.xdut.xctle.xmt2.nsg13_lv_nmos[vsat]
+ @n.xdut.xmirr.xmop.nsg13_lv_pmos[vsat]  @n.xdut.xmirr.xmcn.nsg13_lv_pmos[vsat]
+ @n.xdut.xmirr.xmon.nsg13_lv_nmos[vsat]  @n.xdut.xmirr.xmnz.nsg13_lv_nmos[vsat]
+ @n.xdut.xmirr.xmdp.nsg13_lv_pmos[vsat]  @n.xdut.xmirr.xmdn.nsg13_lv_pmos[vsat]
+ @n.xdut.xterm.xmcgp.nsg13_lv_nmos[ids]  @n.xdut.xterm.xmcgn.nsg13_lv_nmos[ids]
+ @n.xdut.xctle.xmt1.nsg13_lv_nmos[ids]  @n.xdut.xctle.xmt2.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmr.nsg13_lv_nmos[ids]
+ @n.xdut.xterm.xmkp.nsg13_lv_nmos[ids]  @n.xdut.xterm.xmkn.nsg13_lv_nmos[ids]

* sweep, each side +-400 mV open circuit, so +-400 mV across matched pads
dc VDP -0.4 0.4 0.01

* headroom
let hr_cgp  = @n.xdut.xterm.xmcgp.nsg13_lv_nmos[vsat]
let hr_cgn  = @n.xdut.xterm.xmcgn.nsg13_lv_nmos[vsat]
let hr_ip   = @n.xdut.xctle.xm1.nsg13_lv_nmos[vsat]
let hr_in   = @n.xdut.xctle.xm2.nsg13_lv_nmos[vsat]
let hr_tp   = @n.xdut.xctle.xmt1.nsg13_lv_nmos[vsat]
let hr_tn   = @n.xdut.xctle.xmt2.nsg13_lv_nmos[vsat]
let hr_op   = @n.xdut.xmirr.xmop.nsg13_lv_pmos[vsat]
let hr_cn   = @n.xdut.xmirr.xmcn.nsg13_lv_pmos[vsat]
let hr_on   = @n.xdut.xmirr.xmon.nsg13_lv_nmos[vsat]
let hr_dp   = @n.xdut.xmirr.xmdp.nsg13_lv_pmos[vsat]
let hr_dn   = @n.xdut.xmirr.xmdn.nsg13_lv_pmos[vsat]
let hr_nz   = @n.xdut.xmirr.xmnz.nsg13_lv_nmos[vsat]
let m_cg    = min(vecmin(hr_cgp), vecmin(hr_cgn))
let m_ctle  = min(vecmin(hr_ip), vecmin(hr_in))
let m_tail  = min(vecmin(hr_tp), vecmin(hr_tn))
let m_out   = min(min(vecmin(hr_op), vecmin(hr_cn)), vecmin(hr_on))
let m_in    = min(min(vecmin(hr_dp), vecmin(hr_dn)), vecmin(hr_nz))
let m_mirr  = min(m_out, m_in)
let headroom_min_mv = 1000*min(min(m_cg, m_ctle), min(m_tail, m_mirr))
let hr_cg_mv   = 1000*m_cg
let hr_ctle_mv = 1000*m_ctle
let hr_tail_mv = 1000*m_tail
let hr_mirr_mv = 1000*m_mirr

* CG current at the peaks
let icgp = @n.xdut.xterm.xmcgp.nsg13_lv_nmos[ids]
let icgn = @n.xdut.xterm.xmcgn.nsg13_lv_nmos[ids]
let nmid = 40
let ibias = (icgp[nmid] + icgn[nmid])/2
let cg_current_min_pct = 100*min(vecmin(icgp), vecmin(icgn))/ibias
let cg_bias_ma = 1000*ibias

* input resistance at zero input
let vpad  = v(padp) - v(padn)
let ipad  = (v(srcp) - v(padp))/50
let rin_diff_ohm = (vpad[nmid+1] - vpad[nmid-1])/(ipad[nmid+1] - ipad[nmid-1])
let vpad_pos_mv = 1000*vpad[80]
let pad_cm_v = (v(padp)[nmid] + v(padn)[nmid])/2

* SIG levels
let vzero_v = v(sig)[nmid]
let vzero_error_mv = 1000*(v(vzero)[nmid] - vzero_v)
let sig_outer_pos_mv = 1000*(v(sig)[80] - vzero_v)
let sig_outer_neg_mv = 1000*(v(sig)[0] - vzero_v)

* supply power at zero input
let vsup = v(vdda)[0]
let afe_power_mw = -1000*vsup*i(VDDA)[nmid]
let bias_gen_mw = -1000*vsup*i(VDDB)[nmid]
let zero_replica_mw = -1000*vsup*i(VDDZ)[nmid]

* block shares, from the device currents that each block sets
let ikeep = @n.xdut.xterm.xmkp.nsg13_lv_nmos[ids][nmid] + @n.xdut.xterm.xmkn.nsg13_lv_nmos[ids][nmid]
let cg_term_mw = 1000*vsup*(icgp[nmid] + icgn[nmid] + ikeep)
let cg_bias_mw = 1000*vsup*@n.xdut.xbias.xmr.nsg13_lv_nmos[ids][nmid]
let ctle_mw = 1000*vsup*(@n.xdut.xctle.xmt1.nsg13_lv_nmos[ids][nmid] + @n.xdut.xctle.xmt2.nsg13_lv_nmos[ids][nmid])
let mirror_diff_mw = afe_power_mw - cg_term_mw - cg_bias_mw - ctle_mw

echo "headroom_min_mv = $&headroom_min_mv"
echo "hr_cg_mv = $&hr_cg_mv"
echo "hr_ctle_mv = $&hr_ctle_mv"
echo "hr_tail_mv = $&hr_tail_mv"
echo "hr_mirr_mv = $&hr_mirr_mv"
echo "cg_current_min_pct = $&cg_current_min_pct"
echo "cg_bias_ma = $&cg_bias_ma"
echo "rin_diff_ohm = $&rin_diff_ohm"
echo "vpad_pos_mv = $&vpad_pos_mv"
echo "pad_cm_v = $&pad_cm_v"
echo "sig_outer_pos_mv = $&sig_outer_pos_mv"
echo "sig_outer_neg_mv = $&sig_outer_neg_mv"
echo "vzero_v = $&vzero_v"
echo "vzero_error_mv = $&vzero_error_mv"
echo "afe_power_mw = $&afe_power_mw"
echo "bias_gen_mw = $&bias_gen_mw"
echo "zero_replica_mw = $&zero_replica_mw"
echo "cg_term_mw = $&cg_term_mw"
echo "cg_bias_mw = $&cg_bias_mw"
echo "ctle_mw = $&ctle_mw"
echo "mirror_diff_mw = $&mirror_diff_mw"

* short closed, 20 mV across the pads
alter VSH dc = $&vsup
alter VDP dc = 0.02
op
let short_ron_ohm = @n.xdut.xshort.xmsw.nsg13_lv_nmos[vds]/@n.xdut.xshort.xmsw.nsg13_lv_nmos[ids]
echo "short_ron_ohm = $&short_ron_ohm"
.endc
.end
