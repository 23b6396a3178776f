* afe idle hold of the pads, idle power and wake
.include analog/afe.sp

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDB  vddb  0 {vdd}
VDDZ  vddz  0 {vdd}
VDDP  vddp  0 {vdd}
VENS  ens   0 pwl(0 0 5n 0 5.1n {vdd})
REN   ens   en 50
VSH   short 0 0

* ------------------------------------------------------------------------------
* quiet transmitter, 50 ohm a side, coupled through 100 nF as in the channel
* ------------------------------------------------------------------------------
RSP   0    txp  50
RSN   0    txn  50
CCP   txp  padp 100n
CCN   txn  padn 100n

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

* The gated nodes float in idle, and the transient from the idle point can
* stall in its first picoseconds. A 10 Gohm shunt on every node and a 100 pA
* current tolerance avoid it.
.option rshunt=1e10 abstol=1e-10

.control
set num_threads=1

* idle and running operating points
alter VENS pwl = [ 0 0 1 0 ]
op
let padp_idle = v(padp)
let padn_idle = v(padn)
let afe_idle_mw = -1000*v(vdda)*i(VDDA)
let bias_gen_idle_mw = -1000*v(vddb)*i(VDDB)
let vsup = v(vdda)
echo "afe_idle_mw = $&afe_idle_mw"
echo "bias_gen_idle_mw = $&bias_gen_idle_mw"

* vectors live in their own plot, so carry the idle levels as variables
set vsup = $&vsup
set padp_idle = $&padp_idle
set padn_idle = $&padn_idle
alter VENS pwl = [ 0 $vsup 1 $vsup ]
op
let dp = abs(v(padp) - $padp_idle)
let dn = abs(v(padn) - $padn_idle)
let pad_idle_delta_mv = 1000*max(dp, dn)
let afe_run_mw = -1000*v(vdda)*i(VDDA)
echo "pad_idle_delta_mv = $&pad_idle_delta_mv"
echo "afe_run_mw = $&afe_run_mw"

* wake, EN rises at 5 ns from the idle operating point
alter VENS pwl = [ 0 0 5n 0 5.1n $vsup ]
tran 10p 45n

* last time SIG lies more than 5 mV from its final level
let sig_final = v(sig)[length(v(sig)) - 1]
let k = length(v(sig)) - 1
let t_out = 0
while k > 0
  if abs(v(sig)[k] - sig_final) > 0.005
    let t_out = time[k]
    break
  end
  let k = k - 1
end
let wake_settle_ns = (t_out - 5n)*1e9
let sig_final_v = sig_final

echo "wake_settle_ns = $&wake_settle_ns"
echo "sig_final_v = $&sig_final_v"
.endc
.end
