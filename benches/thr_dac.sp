* thr_dac transfer, wake, power and slicer kickback
* ==============================================================================
* thr_dac.sp  Threshold DAC testbench with slicer loads
* ==============================================================================

* ==============================================================================
* Supplies and reference
* ==============================================================================
VDD     vdd    0      {vdd}
VDDK    vddk   0      {vdd}
VZS     vzs    0      0.45
RZS     vzs    vzero  10k                                 $ zero_replica source resistance

* ==============================================================================
* Enable and codes
* ==============================================================================
VEN     ens    0      PWL(0 0 5n 0 5.1n {vdd})
VENDC   ens1   ens    0                                   $ raised to VDD for the DC transfer
REN     ens1   en     1k

* working codes, a quarter code above the integer so that floor() is safe
VCODEH  codeh  0      42.25
VCODEM  codem  0      32.25
VCODEL  codel  0      21.25

BCH5  chs5  0      V = {vdd}*(floor(v(codeh)/32) - 2*floor(v(codeh)/64))
BCH4  chs4  0      V = {vdd}*(floor(v(codeh)/16) - 2*floor(v(codeh)/32))
BCH3  chs3  0      V = {vdd}*(floor(v(codeh)/8) - 2*floor(v(codeh)/16))
BCH2  chs2  0      V = {vdd}*(floor(v(codeh)/4) - 2*floor(v(codeh)/8))
BCH1  chs1  0      V = {vdd}*(floor(v(codeh)/2) - 2*floor(v(codeh)/4))
BCH0  chs0  0      V = {vdd}*(floor(v(codeh)/1) - 2*floor(v(codeh)/2))
BCM5  cms5  0      V = {vdd}*(floor(v(codem)/32) - 2*floor(v(codem)/64))
BCM4  cms4  0      V = {vdd}*(floor(v(codem)/16) - 2*floor(v(codem)/32))
BCM3  cms3  0      V = {vdd}*(floor(v(codem)/8) - 2*floor(v(codem)/16))
BCM2  cms2  0      V = {vdd}*(floor(v(codem)/4) - 2*floor(v(codem)/8))
BCM1  cms1  0      V = {vdd}*(floor(v(codem)/2) - 2*floor(v(codem)/4))
BCM0  cms0  0      V = {vdd}*(floor(v(codem)/1) - 2*floor(v(codem)/2))
BCL5  cls5  0      V = {vdd}*(floor(v(codel)/32) - 2*floor(v(codel)/64))
BCL4  cls4  0      V = {vdd}*(floor(v(codel)/16) - 2*floor(v(codel)/32))
BCL3  cls3  0      V = {vdd}*(floor(v(codel)/8) - 2*floor(v(codel)/16))
BCL2  cls2  0      V = {vdd}*(floor(v(codel)/4) - 2*floor(v(codel)/8))
BCL1  cls1  0      V = {vdd}*(floor(v(codel)/2) - 2*floor(v(codel)/4))
BCL0  cls0  0      V = {vdd}*(floor(v(codel)/1) - 2*floor(v(codel)/2))

RCH5  chs5  ch5  1k
RCH4  chs4  ch4  1k
RCH3  chs3  ch3  1k
RCH2  chs2  ch2  1k
RCH1  chs1  ch1  1k
RCH0  chs0  ch0  1k
RCM5  cms5  cm5  1k
RCM4  cms4  cm4  1k
RCM3  cms3  cm3  1k
RCM2  cms2  cm2  1k
RCM1  cms1  cm1  1k
RCM0  cms0  cm0  1k
RCL5  cls5  cl5  1k
RCL4  cls4  cl4  1k
RCL3  cls3  cl3  1k
RCL2  cls2  cl2  1k
RCL1  cls1  cl1  1k
RCL0  cls0  cl0  1k

* ==============================================================================
* Device under test
* ==============================================================================
XDAC    vzero ch5 ch4 ch3 ch2 ch1 ch0 cm5 cm4 cm3 cm2 cm1 cm0 cl5 cl4 cl3 cl2 cl1 cl0
+       vth_hi vth_mid vth_lo en vdd 0 thr_dac

* ==============================================================================
* Slicer input loads
* ==============================================================================
* Each threshold drives the INN device of one 0 degree and one 180 degree
* StrongARM. The load copies the PMOS input device with its clocked tail and
* drain reset, so the gate sees the real source and drain swing.
.subckt kick_load INN CKB VDD VSS
XMT     tail   CKB    VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=2
XMI     drain  INN    tail   VDD    sg13_lv_pmos w=2u l=0.13u ng=2     $ about 5 fF of gate
XMR     drain  CKB    VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
XMRT    tail   CKB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
CLATCH  drain  VSS    6f                                              $ cross-coupled latch
.ends kick_load

* tail clocks, 1 GHz, 30 ps edges, 50 ohm source
VCK0    cks0   0      PULSE(0 {vdd} 0.25n 30p 30p 470p 1n)
VCK180  cks180 0      PULSE(0 {vdd} 0.75n 30p 30p 470p 1n)
RCK0    cks0   ckb0   50
RCK180  cks180 ckb180 50

XKH0    vth_hi  ckb0   vddk 0 kick_load
XKH1    vth_hi  ckb180 vddk 0 kick_load
XKM0    vth_mid ckb0   vddk 0 kick_load
XKM1    vth_mid ckb180 vddk 0 kick_load
XKL0    vth_lo  ckb0   vddk 0 kick_load
XKL1    vth_lo  ckb180 vddk 0 kick_load

* ==============================================================================
* Analyses
* ==============================================================================
.control
set num_threads=1
tran 0.1n 80n

* wake and kickback
meas tran final_hi avg v(vth_hi) from=70n to=80n
meas tran final_mid avg v(vth_mid) from=70n to=80n
meas tran final_lo avg v(vth_lo) from=70n to=80n
* ripple over one clock period, so that slow settling is not counted
meas tran ripple_hi pp v(vth_hi) from=78n to=79n
meas tran ripple_mid pp v(vth_mid) from=78n to=79n
meas tran ripple_lo pp v(vth_lo) from=78n to=79n
meas tran zero_low min v(vzero) from=5n to=80n
meas tran zero_high max v(vzero) from=5n to=80n
meas tran en_edge when v(en)=0.6 rise=1
meas tran idle_current avg i(VDD) from=1n to=4n
meas tran run_current avg i(VDD) from=60n to=80n
let window = (time gt 4n) and (time lt 80n)
let off_hi = (abs(v(vth_hi) - final_hi) gt 0.005)*time*window
let off_mid = (abs(v(vth_mid) - final_mid) gt 0.005)*time*window
let off_lo = (abs(v(vth_lo) - final_lo) gt 0.005)*time*window
let settle_ns = 1e9*(max(vecmax(off_hi), max(vecmax(off_mid), vecmax(off_lo))) - en_edge)
let kick_ripple_mv = 1000*max(ripple_hi, max(ripple_mid, ripple_lo))
let wake_vzero_peak_mv = 1000*max(abs(zero_low - 0.45), abs(zero_high - 0.45))
let dac_power_mw = -1000*run_current*v(vdd)[0]
let dac_idle_uw = -1e6*idle_current*v(vdd)[0]
let supply = v(vdd)[0]
echo "settle_ns = $&settle_ns"
echo "kick_ripple_mv = $&kick_ripple_mv"
echo "wake_vzero_peak_mv = $&wake_vzero_peak_mv"
echo "dac_power_mw = $&dac_power_mw"
echo "dac_idle_uw = $&dac_idle_uw"
wrdata wake.txt v(vth_hi) v(vth_mid) v(vth_lo) v(vzero) v(en)

* static transfer from every string tap
* The kick loads are capacitive and carry no DC current, so the operating
* point with EN high is the settled transfer with the slicers running.
alter VENDC dc = $&supply
op
let taps = vector(111)
foreach h 0 1
  foreach t 0 1 2 3 4 5 6 7 8 9
    foreach u 0 1 2 3 4 5 6 7 8 9
      let index = 100*$h + 10*$t + $u
      if index < 111
        let taps[index] = v(xdac.s$h$t$u)
      end
    end
  end
end
let tap = vector(111)
let step = (taps[110] - taps[0])/110
let err = taps - v(vzero) - step*(tap - 55)
let step_each = taps[1,110] - taps[0,109]
let decode_hi = v(vth_hi) - taps[89]
let decode_mid = v(vth_mid) - taps[55]
let decode_lo = v(vth_lo) - taps[21]
let decode_mv = 1000*max(abs(decode_hi), max(abs(decode_mid), abs(decode_lo)))
let inl_max_lsb = vecmax(abs(err))/step
let step_min_lsb = vecmin(step_each)/step
let step_mv = 1000*step
let vzero_pull_mv = 1000*abs(v(vzero) - 0.45)
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "step_mv = $&step_mv"
echo "decode_mv = $&decode_mv"
echo "vzero_pull_mv = $&vzero_pull_mv"
print err > transfer.txt
.endc
.end
