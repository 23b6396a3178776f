* afe idle hold of the pads, idle power and wake
.include analog/afe.sp

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDB  vddb  0 {vdd}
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
* front end and its bias, SIG loaded by six slicer inputs and their wire
* ------------------------------------------------------------------------------
XBG   vbn vkeep vddb 0 bias_gen
XDUT  padp padn short sig vbn vkeep en vdda 0 afe
CSIG  sig 0 80f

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
