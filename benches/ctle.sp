* afe small-signal transfer from the pads to SIG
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
VDP   srcp cm   dc 0 ac 0.5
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
ac dec 50 1k 20g

* gain from the pads to SIG
let gain = abs(v(sig)/(v(padp) - v(padn)))
let gain_db = db(gain)
meas ac g_dc find gain_db at=1k
meas ac g_1g find gain_db at=1g
meas ac g_peak max gain_db from=1k to=20g
meas ac f_3db when gain_db=g_dc-3 fall=last

* boost at 1 GHz over DC
let boost_db = g_1g - g_dc
let dc_gain_db = g_dc

* frequency of the largest gain
let k = 0
let kpeak = 0
while k < length(gain_db)
  if gain_db[k] > gain_db[kpeak]
    let kpeak = k
  end
  let k = k + 1
end
let peak_ghz = real(frequency[kpeak])/1e9
let peak_db = g_peak - g_dc
let bw_ghz = f_3db/1e9

echo "boost_db = $&boost_db"
echo "dc_gain_db = $&dc_gain_db"
echo "peak_ghz = $&peak_ghz"
echo "peak_boost_db = $&peak_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
