* afe delay of each mirror leg to SIG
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
* quiet transmitter, 50 ohm a side
* ------------------------------------------------------------------------------
RSP   0    padp 50
RSN   0    padn 50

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

* ------------------------------------------------------------------------------
* one leg at a time
* ------------------------------------------------------------------------------
* A 20 uA step of ctle drain current, a few percent of an outer level, is
* drawn from one ctle output at a time: from CTP at 2 ns, which lifts SIG,
* then from CTN at 7 ns, which brings it back.
ISTP  xdut.ctp 0 pwl(0 0 1.99n 0 2.01n 20u)
ISTN  xdut.ctn 0 pwl(0 0 6.99n 0 7.01n 20u)

.control
set num_threads=1
tran 1p 12n 0 2p

* levels before and after each step
let t_p = 0
let t_n = 0
meas tran sig_0 avg v(sig) from=1.5n to=1.99n
meas tran sig_p avg v(sig) from=6.5n to=6.99n
meas tran sig_n avg v(sig) from=11.5n to=12n
meas tran sig_p_early avg v(sig) from=5.5n to=6n
let half_p = (sig_0 + sig_p)/2
let half_n = (sig_p + sig_n)/2

* 50 % crossings against the middle of each current edge
meas tran t_p when v(sig)=half_p rise=1 from=1.99n to=6.99n
meas tran t_n when v(sig)=half_n fall=1 from=6.99n to=12n

* The figures are printed only when both crossings were found and SIG had
* settled before each step.
let found = (t_p gt 2n) & (t_n gt 7n)
let settled = abs(sig_p - sig_p_early) lt 0.05*abs(sig_p - sig_0)
let valid = found & settled
if valid = 0
  echo "afe_legs: a crossing was not found or SIG had not settled"
  quit 1
end

let p_delay_ps = (t_p - 2n)*1e12
let n_delay_ps = (t_n - 7n)*1e12
let leg_skew_ps = abs(p_delay_ps - n_delay_ps)
let step_p_mv = 1000*(sig_p - sig_0)
let step_n_mv = 1000*(sig_p - sig_n)
let settle_p_mv = 1000*(sig_p - sig_p_early)

echo "p_delay_ps = $&p_delay_ps"
echo "n_delay_ps = $&n_delay_ps"
echo "leg_skew_ps = $&leg_skew_ps"
echo "step_p_mv = $&step_p_mv"
echo "step_n_mv = $&step_n_mv"
echo "settle_p_mv = $&settle_p_mv"
.endc
.end
