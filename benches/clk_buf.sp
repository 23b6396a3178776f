* clk_buf delay, edges, gating and power
* ==============================================================================
* clk_buf.sp  Clock buffer testbench with its slicer load
* ==============================================================================
.include analog/slicer3.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDB  vddb  0 {vdd}

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------
VCK   ckr   0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK   ckr   ckin 50

* EN moves at the awkward instants: at a CKIN rise, at a CKIN fall (the
* retiming edge) and within 20 ps either side of them.
VEN   enr   0 pwl(0 {vdd}
+ 3.51n {vdd}  3.53n 0
+ 6.01n 0      6.03n {vdd}
+ 8.52n {vdd}  8.54n 0
+ 11.00n 0     11.02n {vdd}
+ 13.03n {vdd} 13.05n 0
+ 15.50n 0     15.52n {vdd})
REN   enr   en 200

XBUF  ckin en ck ckb vddb 0 clk_buf

* ------------------------------------------------------------------------------
* Load: three slicers, three retime latches, clk_div and wiring
* ------------------------------------------------------------------------------
* The preamp outputs stand as sources near their 0.8 V common mode behind
* about the preamps' output resistance, 10 mV apart so every slicer decides.
VINP  inpr  0 0.805
VINN  innr  0 0.795
RINP  inpr  inp 2k
RINN  innr  inn 2k
XPH   inp inn inp inn inp inn ck
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ outh outm outl vdd 0 slicer3
CLAT  ck    0 40f                $ three retime_latch CK pins, clk_div CK and wire
CQH   outh  0 12f
CQM   outm  0 12f
CQL   outl  0 12f

.control
set num_threads=1
tran 2p 18.4n

* ------------------------------------------------------------------------------
* Delay, edges and power while enabled
* ------------------------------------------------------------------------------
let vdd0 = v(vdd)[0]
let half = vdd0/2
let level_low = 0.1*vdd0
let level_high = 0.9*vdd0
meas tran tin when v(ckin)=$&half rise=2
meas tran tout when v(ck)=$&half rise=2
let clk_delay = (tout - tin)*1e12
meas tran rise trig v(ck) val=$&level_low rise=2 targ v(ck) val=$&level_high rise=2
meas tran fall trig v(ck) val=$&level_high fall=2 targ v(ck) val=$&level_low fall=2
let clk_edge = rise*1e12
if fall gt rise
  let clk_edge = fall*1e12
end
meas tran width trig v(ck) val=$&half rise=2 targ v(ck) val=$&half fall=2
meas tran supply avg i(VDDB) from=1n to=3n
let clk_buf_power = -supply*vdd0*1e3

* ------------------------------------------------------------------------------
* Gate check
* ------------------------------------------------------------------------------

* Every pulse must cross 10, 50 and 90 % alike, and the time spent above
* half supply must be a whole number of reference widths within a fifth of
* one width, which catches any pulse cut short.
let above_low = v(ck) gt level_low
let above_half = v(ck) gt half
let above_high = v(ck) gt level_high
let points = length(above_half)
let last = points - 1
let before = last - 1
let rises_low = mean(above_low[1,$&last]*(1 - above_low[0,$&before]))*last
let rises_half = mean(above_half[1,$&last]*(1 - above_half[0,$&before]))*last
let rises_high = mean(above_high[1,$&last]*(1 - above_high[0,$&before]))*last
let time_high = integ(above_half)
let time_high_total = time_high[$&last]
let deficit = abs(time_high_total - rises_half*width)*1e12
let runt_ok = (rises_low eq rises_half) * (rises_high eq rises_half) * (deficit lt 0.2*width*1e12)

echo "clk_delay_ps = $&clk_delay"
echo "clk_edge_ps = $&clk_edge"
let width_ps = width*1e12
echo "clk_width_ps = $&width_ps"
echo "runt_ok = $&runt_ok"
echo "clk_pulses = $&rises_half"
echo "clk_buf_power_mw = $&clk_buf_power"
.endc
.end
