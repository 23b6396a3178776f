* thr_dac transfer, wake, power and slicer kickback

* ==============================================================================
* Supplies and reference
* ==============================================================================
.param code_hi = 42 code_mid = 32 code_lo = 21

VDD     vdd    0      {vdd}
VDDK    vddk   0      {vdd}
VZS     vzs    0      0.45
RZS     vzs    vzero  10k                                 $ zero_replica source resistance

* ==============================================================================
* Enable and codes
* ==============================================================================
VEN     ens    0      DC {vdd} PWL(0 0 5n 0 5.1n {vdd})
REN     ens    en     1k

* codes as numbers, one bit source per code bit
VCODEH  codeh  0      {code_hi}
VCODEM  codem  0      {code_mid}
VCODEL  codel  0      {code_lo}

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

* wake from idle at the working codes, slicer loads clocked
tran 0.1n 60n
meas tran final_hi avg v(vth_hi) from=50n to=60n
meas tran final_mid avg v(vth_mid) from=50n to=60n
meas tran final_lo avg v(vth_lo) from=50n to=60n
meas tran ripple_hi pp v(vth_hi) from=40n to=60n
meas tran ripple_mid pp v(vth_mid) from=40n to=60n
meas tran ripple_lo pp v(vth_lo) from=40n to=60n
meas tran zero_run avg v(vzero) from=40n to=60n
meas tran zero_low min v(vzero) from=5n to=60n
meas tran zero_high max v(vzero) from=5n to=60n
meas tran en_edge when v(en)=0.6 rise=1
let off_hi = (abs(v(vth_hi) - final_hi) gt 0.005)*time
let off_mid = (abs(v(vth_mid) - final_mid) gt 0.005)*time
let off_lo = (abs(v(vth_lo) - final_lo) gt 0.005)*time
let settle_ns = 1e9*(max(vecmax(off_hi), max(vecmax(off_mid), vecmax(off_lo))) - en_edge)
let kick_ripple_mv = 1000*max(ripple_hi, max(ripple_mid, ripple_lo))
let wake_vzero_peak_mv = 1000*max(abs(zero_low - 0.45), abs(zero_high - 0.45))
echo "settle_ns = $&settle_ns"
echo "kick_ripple_mv = $&kick_ripple_mv"
echo "wake_vzero_peak_mv = $&wake_vzero_peak_mv"
wrdata wake.txt v(vth_hi) v(vth_mid) v(vth_lo) v(vzero) v(en)

* operating point at the working codes, then idle
op
let dac_power_mw = -1000*i(VDD)*v(vdd)
echo "dac_power_mw = $&dac_power_mw"
alter VEN dc = 0
op
let dac_idle_uw = -1e6*i(VDD)*v(vdd)
echo "dac_idle_uw = $&dac_idle_uw"

* transfer at the group edges of every threshold (reset restores EN)
setplot const
let codes = vector(14)
let out_hi = vector(14)
let out_mid = vector(14)
let out_lo = vector(14)
let pin = vector(14)
let index = 0
foreach code 0 1 7 8 15 16 31 32 47 48 55 56 62 63
  alterparam code_hi = $code
  alterparam code_mid = $code
  alterparam code_lo = $code
  reset
  op
  let const.codes[const.index] = $code
  let const.out_hi[const.index] = v(vth_hi)
  let const.out_mid[const.index] = v(vth_mid)
  let const.out_lo[const.index] = v(vth_lo)
  let const.pin[const.index] = v(vzero)
  let const.index = const.index + 1
end
setplot const
let err_hi = out_hi - pin - (0.005*codes - 0.040)
let err_mid = out_mid - pin - (0.005*codes - 0.160)
let err_lo = out_lo - pin - (0.005*codes - 0.275)
let worst = max(vecmax(abs(err_hi)), max(vecmax(abs(err_mid)), vecmax(abs(err_lo))))
let inl_max_lsb = worst/0.005
let step_hi = (out_hi[1,13] - out_hi[0,12])/(codes[1,13] - codes[0,12])
let step_mid = (out_mid[1,13] - out_mid[0,12])/(codes[1,13] - codes[0,12])
let step_lo = (out_lo[1,13] - out_lo[0,12])/(codes[1,13] - codes[0,12])
let step_min_lsb = min(vecmin(step_hi), min(vecmin(step_mid), vecmin(step_lo)))/0.005
let vzero_pull_mv = 1000*vecmax(abs(pin - 0.45))
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "vzero_pull_mv = $&vzero_pull_mv"
print codes err_hi err_mid err_lo > transfer.txt
.endc
.end
