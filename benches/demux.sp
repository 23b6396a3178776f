* clk_div and demux4 at 1 Gb/s, order, timing and power
* ==============================================================================
* demux.sp  Divider and 1:4 demux testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDIV   vdd_div   0  {vdd}
VDMX   vdd_dmx   0  {vdd}
VSRC   vdd_src   0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 1 GHz through 50 ohm and an inverter pair in place of clk_buf
* ------------------------------------------------------------------------------
VCK    ck_src    0  PULSE(0 {vdd} 0.25n 30p 30p 470p 1n)
RCK    ck_src    ck_in  50
XCKAN  ck_mid    ck_in   0        0        sg13_lv_nmos w=0.5u l=0.13u ng=1
XCKAP  ck_mid    ck_in   vdd_src  vdd_src  sg13_lv_pmos w=0.75u l=0.13u ng=1
XCKBN  ck        ck_mid  0        0        sg13_lv_nmos w=2u l=0.13u ng=2
XCKBP  ck        ck_mid  vdd_src  vdd_src  sg13_lv_pmos w=3u l=0.13u ng=2
CWCK   ck        0  20f                                   $ slicers and retime latches of the phase

* ------------------------------------------------------------------------------
* Data, PRBS7 at 1 Gb/s
* ------------------------------------------------------------------------------
* The source edges sit 230 ps after the CK source fall, so that after the two
* buffers D changes about 200 ps after the CK fall at the divider pin.
VD     d_src     0  PWL(
+ 0 0  6.98n 0  7.01n {vdd}  7.98n {vdd}  8.01n 0  12.98n 0  13.01n {vdd}
+ 14.98n {vdd}  15.01n 0  18.98n 0  19.01n {vdd}  19.98n {vdd}  20.01n 0
+ 20.98n 0  21.01n {vdd}  21.98n {vdd}  22.01n 0  24.98n 0  25.01n {vdd}
+ 28.98n {vdd}  29.01n 0  30.98n 0  31.01n {vdd}  31.98n {vdd}  32.01n 0
+ 34.98n 0  35.01n {vdd}  35.98n {vdd}  36.01n 0  36.98n 0  37.01n {vdd}
+ 38.98n {vdd}  39.01n 0  40.98n 0  41.01n {vdd}  43.98n {vdd}  44.01n 0
+ 44.98n 0  45.01n {vdd}  45.98n {vdd}  46.01n 0  46.98n 0  47.01n {vdd}
+ 47.98n {vdd}  48.01n 0  49.98n 0  50.01n {vdd}  54.98n {vdd}  55.01n 0
+ 55.98n 0  56.01n {vdd}  56.98n {vdd}  57.01n 0
+ )
RD     d_src     d_in   50
XDAN   d_mid     d_in    0        0        sg13_lv_nmos w=0.5u l=0.13u ng=1
XDAP   d_mid     d_in    vdd_src  vdd_src  sg13_lv_pmos w=0.75u l=0.13u ng=1
XDBN   d         d_mid   0        0        sg13_lv_nmos w=1u l=0.13u ng=1
XDBP   d         d_mid   vdd_src  vdd_src  sg13_lv_pmos w=1.5u l=0.13u ng=1
CWD    d         0  10f

* ------------------------------------------------------------------------------
* Reset and enable
* ------------------------------------------------------------------------------
* RSTB rises while CK is low, away from the counting edge.
VRST   rstb_src  0  PWL(0 0 5.05n 0 5.08n {vdd})
RRST   rstb_src  rstb   1k
VEN    en_src    0  {vdd}
REN    en_src    en     1k

* ------------------------------------------------------------------------------
* Devices under test and loads
* ------------------------------------------------------------------------------
XDIV   ck en rstb ck2 ck2b ck4 ck4b vdd_div 0 clk_div
XDMX   d ck2 ck2b ck4 ck4b q3 q2 q1 q0 vdd_dmx 0 demux4

* logic inputs
CQ3    q3    0  25f
CQ2    q2    0  25f
CQ1    q1    0  25f
CQ0    q0    0  25f
CCK250 ck4   0  60f

* clock inputs of the other five demux4
* Five times the largest pin capacitance of one cell over corners and data,
* taken from the charge drawn on a rising clock edge.
CDCK2  ck2   0  12f
CDCK2B ck2b  0  10f
CDCK4  ck4   0  23f
CDCK4B ck4b  0  25f

* clock wires, 300 um of Metal2 each
CWCK2  ck2   0  30f
CWCK2B ck2b  0  30f
CWCK4  ck4   0  30f
CWCK4B ck4b  0  30f

.control
set num_threads=1
tran 5p 56n

* ------------------------------------------------------------------------------
* Power over eight CK4 periods, and the logic threshold
* ------------------------------------------------------------------------------
meas tran supply avg v(vdd_div) from=20n to=52n > /dev/null
meas tran idiv avg i(vdiv) from=20n to=52n > /dev/null
meas tran idmx avg i(vdmx) from=20n to=52n > /dev/null
let clk_div_power_mw = -1e3 * supply * idiv
let demux_power_mw = -1e3 * supply * idmx
let half = supply / 2

* ------------------------------------------------------------------------------
* Data placement
* ------------------------------------------------------------------------------
meas tran tdata when v(d)=$&half rise=1 td=12n > /dev/null
let tlimit = tdata - 1n
meas tran tfall when v(ck)=$&half fall=1 td=$&tlimit > /dev/null
let offset = tdata - tfall
meas tran tdata when v(d)=$&half fall=1 td=12n > /dev/null
let tlimit = tdata - 1n
meas tran tfall when v(ck)=$&half fall=1 td=$&tlimit > /dev/null
let data_after_ck_fall_ps = 0.5e12 * (offset + tdata - tfall)

* ------------------------------------------------------------------------------
* Capture margin at the first stage
* ------------------------------------------------------------------------------
* Each CK2 edge is compared with the nearest D change on either side, where
* there is one (a window of 0.95 ns never holds two bit boundaries). The
* divider delay is taken from the CK rise in the same window.
let margin = 1
let delay = 0
let changes = 0
let edge = 1
while edge le 40
  meas tran tclock when v(ck2)=$&half cross=$&edge td=12n > /dev/null
  let early = tclock - 0.95n
  let late = tclock + 0.95n
  meas tran trise when v(ck)=$&half rise=1 td=$&early > /dev/null
  if tclock - trise gt delay
    let delay = tclock - trise
  end
  meas tran dclock find v(d) at=$&tclock > /dev/null
  meas tran dearly find v(d) at=$&early > /dev/null
  meas tran dlate find v(d) at=$&late > /dev/null
  if (dclock gt half) ne (dearly gt half)
    meas tran tdata when v(d)=$&half cross=last from=$&early to=$&tclock > /dev/null
    let changes = changes + 1
    if tclock - tdata lt margin
      let margin = tclock - tdata
    end
  end
  if (dclock gt half) ne (dlate gt half)
    meas tran tdata when v(d)=$&half cross=1 from=$&tclock to=$&late > /dev/null
    let changes = changes + 1
    if tdata - tclock lt margin
      let margin = tdata - tclock
    end
  end
  let edge = edge + 1
end
if changes eq 0
  let margin = 0
end
let capture_margin_ps = 1e12 * margin
let divider_delay_ps = 1e12 * delay

* ------------------------------------------------------------------------------
* Outputs at the CK4 fall
* ------------------------------------------------------------------------------
* Q3..Q0 are read at nine CK4 falls. Q(i) must hold the bit captured
* (latency - i) ns earlier, for one latency common to every group.
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
let mismatch = vector(7) * 0
let setup = 1
let hold = 1
let changes = 0
let group = 1
while group le 9
  meas tran tfall when v(ck4)=$&half fall=$&group td=14n > /dev/null
  let before = tfall - 3.9n
  let after = tfall + 3.9n
  let index = 0
  foreach out q0 q1 q2 q3
    meas tran qnow find v($out) at=$&tfall > /dev/null
    meas tran qbefore find v($out) at=$&before > /dev/null
    meas tran qafter find v($out) at=$&after > /dev/null
    if (qnow gt half) ne (qbefore gt half)
      meas tran tchange when v($out)=$&half cross=last from=$&before to=$&tfall > /dev/null
      let changes = changes + 1
      if tfall - tchange lt setup
        let setup = tfall - tchange
      end
    end
    if (qnow gt half) ne (qafter gt half)
      meas tran tchange when v($out)=$&half cross=1 from=$&tfall to=$&after > /dev/null
      let changes = changes + 1
      if tchange - tfall lt hold
        let hold = tchange - tfall
      end
    end
    let latency = 3
    while latency le 9
      let bit = floor(1e9 * (tfall - (latency - index) * 1n) - 1.060)
      if (qnow gt half) ne pattern[bit]
        let mismatch[latency - 3] = mismatch[latency - 3] + 1
      end
      let latency = latency + 1
    end
    let index = index + 1
  end
  let group = group + 1
end
if changes eq 0
  let setup = 0
  let hold = 0
end
let q_setup_ns = 1e9 * setup
let q_hold_ns = 1e9 * hold

let order_ok = 0
let order_latency_ns = 0
let latency = 3
while latency le 9
  if mismatch[latency - 3] eq 0
    let order_ok = 1
    let order_latency_ns = latency
  end
  let latency = latency + 1
end
let groups_checked = group - 1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "order_ok = $&order_ok"
echo "groups_checked = $&groups_checked"
echo "order_latency_ns = $&order_latency_ns"
echo "capture_margin_ps = $&capture_margin_ps"
echo "data_after_ck_fall_ps = $&data_after_ck_fall_ps"
echo "divider_delay_ps = $&divider_delay_ps"
echo "q_setup_ns = $&q_setup_ns"
echo "q_hold_ns = $&q_hold_ns"
echo "demux_power_mw = $&demux_power_mw"
echo "clk_div_power_mw = $&clk_div_power_mw"
.endc
.end
