* afe small-signal transfer from the pads to SIG
.include analog/afe.sp

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDB  vddb  0 {vdd}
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
* front end and its bias, SIG loaded by six slicer inputs and their wire
* ------------------------------------------------------------------------------
XBG   vbn vkeep vddb 0 bias_gen
XDUT  padp padn short sig vbn vkeep en vdda 0 afe
CSIG  sig 0 80f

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
