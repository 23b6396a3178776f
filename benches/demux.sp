* clk_div, retime_latch and demux4 at 1 Gb/s, order, timing and power
* ==============================================================================
* demux.sp  Retiming, divider and 1:4 demux testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDIV   vdd_div   0  {vdd}
VDMX   vdd_dmx   0  {vdd}
VSRC   vdd_src   0  {vdd}

* ------------------------------------------------------------------------------
* Clocks, 1 GHz through 50 ohm and clk_buf
* ------------------------------------------------------------------------------
VCK0   ck0_src   0  PULSE(0 {vdd} 0.25n 30p 30p 470p 1n)
RCK0   ck0_src   ck0    50
VCK180 ck180_src 0  PULSE(0 {vdd} 0.75n 30p 30p 470p 1n)
RCK180 ck180_src ck180  50
XCB0   ck0   en  ckb0   ckb0n   vdd_src  0  clk_buf
XCB180 ck180 en  ckb180 ckb180n vdd_src  0  clk_buf

* slicer3 clock pins, the lane's other retime latches and wire
CLCK0   ckb0    0  60f
CLCK180 ckb180  0  75f

* ------------------------------------------------------------------------------
* Decisions, PRBS7 at 1 Gb/s a phase
* ------------------------------------------------------------------------------
* Each source edge sits 145 ps (early) or 475 ps (late) after its phase's
* clock source edge, so that behind clk_buf and the inverter pair each decision
* changes about 150 or 480 ps after its clock reaches the slicers.
VDA    da_src  0  PWL(
+ 0.000n 0  12.395n 0  12.425n {vdd}  13.395n {vdd}  13.425n 0  18.395n 0
+ 18.425n {vdd}  20.395n {vdd}  20.425n 0  24.395n 0  24.425n {vdd}  25.395n {vdd}
+ 25.425n 0  26.395n 0  26.425n {vdd}  27.395n {vdd}  27.425n 0  30.395n 0
+ 30.425n {vdd}  34.395n {vdd}  34.425n 0  36.395n 0  36.425n {vdd}  37.395n {vdd}
+ 37.425n 0  40.395n 0  40.425n {vdd}  41.395n {vdd}  41.425n 0  42.395n 0
+ 42.425n {vdd}  44.395n {vdd}  44.425n 0  46.395n 0  46.425n {vdd}  49.395n {vdd}
+ 49.425n 0  50.395n 0  50.425n {vdd}  51.395n {vdd}  51.425n 0  52.395n 0
+ 52.425n {vdd}  53.395n {vdd}  53.425n 0  55.395n 0  55.425n {vdd}  60.395n {vdd}
+ 60.425n 0  61.395n 0  61.425n {vdd}  62.395n {vdd}  62.425n 0
+ )
VDB    db_src  0  PWL(
+ 0.000n 0  12.725n 0  12.755n {vdd}  13.725n {vdd}  13.755n 0  18.725n 0
+ 18.755n {vdd}  20.725n {vdd}  20.755n 0  24.725n 0  24.755n {vdd}  25.725n {vdd}
+ 25.755n 0  26.725n 0  26.755n {vdd}  27.725n {vdd}  27.755n 0  30.725n 0
+ 30.755n {vdd}  34.725n {vdd}  34.755n 0  36.725n 0  36.755n {vdd}  37.725n {vdd}
+ 37.755n 0  40.725n 0  40.755n {vdd}  41.725n {vdd}  41.755n 0  42.725n 0
+ 42.755n {vdd}  44.725n {vdd}  44.755n 0  46.725n 0  46.755n {vdd}  49.725n {vdd}
+ 49.755n 0  50.725n 0  50.755n {vdd}  51.725n {vdd}  51.755n 0  52.725n 0
+ 52.755n {vdd}  53.725n {vdd}  53.755n 0  55.725n 0  55.755n {vdd}  60.725n {vdd}
+ 60.755n 0  61.725n 0  61.755n {vdd}  62.725n {vdd}  62.755n 0
+ )
VDC    dc_src  0  PWL(
+ 0.000n 0  12.895n 0  12.925n {vdd}  13.895n {vdd}  13.925n 0  18.895n 0
+ 18.925n {vdd}  20.895n {vdd}  20.925n 0  24.895n 0  24.925n {vdd}  25.895n {vdd}
+ 25.925n 0  26.895n 0  26.925n {vdd}  27.895n {vdd}  27.925n 0  30.895n 0
+ 30.925n {vdd}  34.895n {vdd}  34.925n 0  36.895n 0  36.925n {vdd}  37.895n {vdd}
+ 37.925n 0  40.895n 0  40.925n {vdd}  41.895n {vdd}  41.925n 0  42.895n 0
+ 42.925n {vdd}  44.895n {vdd}  44.925n 0  46.895n 0  46.925n {vdd}  49.895n {vdd}
+ 49.925n 0  50.895n 0  50.925n {vdd}  51.895n {vdd}  51.925n 0  52.895n 0
+ 52.925n {vdd}  53.895n {vdd}  53.925n 0  55.895n 0  55.925n {vdd}  60.895n {vdd}
+ 60.925n 0  61.895n 0  61.925n {vdd}  62.895n {vdd}  62.925n 0
+ )
VDDD   dd_src  0  PWL(
+ 0.000n 0  13.225n 0  13.255n {vdd}  14.225n {vdd}  14.255n 0  19.225n 0
+ 19.255n {vdd}  21.225n {vdd}  21.255n 0  25.225n 0  25.255n {vdd}  26.225n {vdd}
+ 26.255n 0  27.225n 0  27.255n {vdd}  28.225n {vdd}  28.255n 0  31.225n 0
+ 31.255n {vdd}  35.225n {vdd}  35.255n 0  37.225n 0  37.255n {vdd}  38.225n {vdd}
+ 38.255n 0  41.225n 0  41.255n {vdd}  42.225n {vdd}  42.255n 0  43.225n 0
+ 43.255n {vdd}  45.225n {vdd}  45.255n 0  47.225n 0  47.255n {vdd}  50.225n {vdd}
+ 50.255n 0  51.225n 0  51.255n {vdd}  52.225n {vdd}  52.255n 0  53.225n 0
+ 53.255n {vdd}  54.225n {vdd}  54.255n 0  56.225n 0  56.255n {vdd}  61.225n {vdd}
+ 61.255n 0  62.225n 0  62.255n {vdd}  63.225n {vdd}  63.255n 0
+ )
RDA    da_src    da_in  50
RDB    db_src    db_in  50
RDC    dc_src    dc_in  50
RDD    dd_src    dd_in  50
XDA1N  da_mid da_in  0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1
XDA1P  da_mid da_in  vdd_src vdd_src sg13_lv_pmos w=0.75u l=0.13u ng=1
XDA2N  da     da_mid 0       0       sg13_lv_nmos w=1u l=0.13u ng=1
XDA2P  da     da_mid vdd_src vdd_src sg13_lv_pmos w=1.5u l=0.13u ng=1
XDB1N  db_mid db_in  0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1
XDB1P  db_mid db_in  vdd_src vdd_src sg13_lv_pmos w=0.75u l=0.13u ng=1
XDB2N  db     db_mid 0       0       sg13_lv_nmos w=1u l=0.13u ng=1
XDB2P  db     db_mid vdd_src vdd_src sg13_lv_pmos w=1.5u l=0.13u ng=1
XDC1N  dc_mid dc_in  0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1
XDC1P  dc_mid dc_in  vdd_src vdd_src sg13_lv_pmos w=0.75u l=0.13u ng=1
XDC2N  dc     dc_mid 0       0       sg13_lv_nmos w=1u l=0.13u ng=1
XDC2P  dc     dc_mid vdd_src vdd_src sg13_lv_pmos w=1.5u l=0.13u ng=1
XDD1N  dd_mid dd_in  0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1
XDD1P  dd_mid dd_in  vdd_src vdd_src sg13_lv_pmos w=0.75u l=0.13u ng=1
XDD2N  dd     dd_mid 0       0       sg13_lv_nmos w=1u l=0.13u ng=1
XDD2P  dd     dd_mid vdd_src vdd_src sg13_lv_pmos w=1.5u l=0.13u ng=1
CWDA   da     0  5f
CWDB   db     0  5f
CWDC   dc     0  5f
CWDD   dd     0  5f

* ------------------------------------------------------------------------------
* Reset and enable
* ------------------------------------------------------------------------------
* RSTB rises while CK0 is low, away from the counting edge.
VRST   rstb_src  0  PWL(0 0 5.05n 0 5.08n {vdd})
RRST   rstb_src  rstb   1k
VEN    en_src    0  {vdd}
REN    en_src    en     1k

* ------------------------------------------------------------------------------
* Devices under test and loads
* ------------------------------------------------------------------------------

* retiming, one latch at 0 degrees and two at 180
XRA    da    ckb0    ra    vdd_dmx 0 retime_latch
XRB    db    ckb0    rb    vdd_dmx 0 retime_latch
XRC1   dc    ckb180  mc    vdd_dmx 0 retime_latch
XRC2   mc    ckb0    rc    vdd_dmx 0 retime_latch
XRD1   dd    ckb180  md    vdd_dmx 0 retime_latch
XRD2   md    ckb0    rd    vdd_dmx 0 retime_latch
CWRA   ra    0  8f
CWRB   rb    0  8f
CWRC   rc    0  8f
CWRD   rd    0  8f
CWMC   mc    0  3f
CWMD   md    0  3f

XDIV   ckb0 en rstb ck2 ck2b ck4 ck4b vdd_div 0 clk_div
XDMA   ra ck2 ck2b ck4 ck4b qa3 qa2 qa1 qa0 vdd_dmx 0 demux4
XDMB   rb ck2 ck2b ck4 ck4b qb3 qb2 qb1 qb0 vdd_dmx 0 demux4
XDMC   rc ck2 ck2b ck4 ck4b qc3 qc2 qc1 qc0 vdd_dmx 0 demux4
XDMD   rd ck2 ck2b ck4 ck4b qd3 qd2 qd1 qd0 vdd_dmx 0 demux4

* logic inputs
CQA3   qa3   0  25f
CQA2   qa2   0  25f
CQA1   qa1   0  25f
CQA0   qa0   0  25f
CQB3   qb3   0  25f
CQB2   qb2   0  25f
CQB1   qb1   0  25f
CQB0   qb0   0  25f
CQC3   qc3   0  25f
CQC2   qc2   0  25f
CQC1   qc1   0  25f
CQC0   qc0   0  25f
CQD3   qd3   0  25f
CQD2   qd2   0  25f
CQD1   qd1   0  25f
CQD0   qd0   0  25f
CCK250 ck4   0  60f

* clock inputs of the lane's other two demux4
CDCK2  ck2   0  5f
CDCK2B ck2b  0  4f
CDCK4  ck4   0  9f
CDCK4B ck4b  0  10f

* clock wires, 300 um of Metal2 each
CWCK2  ck2   0  30f
CWCK2B ck2b  0  30f
CWCK4  ck4   0  30f
CWCK4B ck4b  0  30f

.control
set num_threads=1
* The dynamic latches leave nodes floating at the operating point, where ss_cold
* fails to converge without a 10 Gohm shunt on every node.
option rshunt=1e10
set wr_singlescale
set wr_vecnames
tran 5p 76n

* power over eight CK4 periods
meas tran supply avg v(vdd_div) from=20n to=52n > /dev/null
meas tran idiv avg i(vdiv) from=20n to=52n > /dev/null
meas tran idmx avg i(vdmx) from=20n to=52n > /dev/null
let clk_div_power_mw = -1e3 * supply * idiv
let demux_power_mw = -1e3 * supply * idmx
echo "clk_div_power_mw = $&clk_div_power_mw"
echo "demux_power_mw = $&demux_power_mw"

* order and timing are read from the waveforms by the post script
wrdata demux.txt v(ckb0) v(ckb180) v(ck2) v(ck4) v(da) v(db) v(dc) v(dd) v(ra) v(rb) v(rc) v(rd) v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) v(qc0) v(qc1) v(qc2) v(qc3) v(qd0) v(qd1) v(qd2) v(qd3)
.endc
.end
