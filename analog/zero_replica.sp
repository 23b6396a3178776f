* ==============================================================================
* zero_replica.sp  One-eighth front end at zero input, gives VZERO
* ==============================================================================
.subckt zero_replica VZERO EN VDD VSS

* enable
XMIN  ENB  EN   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIP  ENB  EN   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* own bias
* ------------------------------------------------------------------------------

* constant-gm cell, half of bias_gen
XMP1  PB   PB   VDD  VDD sg13_lv_pmos w=4u l=2u ng=1
XMP2  NA   PB   VDD  VDD sg13_lv_pmos w=4u l=2u ng=1
XM1   NA   NA   VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2   PB   NA   NB   VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRB   NB   VSS  VSS  rppd w=0.5u l=5.728u
XMST  NA   VSS  VDD  VDD sg13_lv_pmos w=0.5u l=20u ng=1

* tail bias
XMP3  VBN  PB   VDD  VDD sg13_lv_pmos w=4u l=2u ng=1
XMB   VBN  VBN  VSS  VSS sg13_lv_nmos w=8u l=0.3u ng=2

* CG gate bias, 1/64 of a leg
XMSW  NTOP ENB  VDD  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XRTOP NTOP VBCG VSS  rppd w=0.5u l=28.990u
XMR   VBCG VBCG RS   VSS sg13_lv_nmos w=6.25u l=0.13u ng=1
XRRT  RS   RT   VSS  rppd w=0.5u l=5.921u
XMRS  RT   EN   VSS  VSS sg13_lv_nmos w=3.2u l=0.13u ng=1
XMOFF VBCG ENB  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* common-gate leg
* ------------------------------------------------------------------------------
* With zero input both legs sit at the same levels, so one leg at 1/8 width
* feeds both ctle gates and saves 0.4 mW.
XMCG  CG   VBCG SRC  VSS sg13_lv_nmos w=50u l=0.13u ng=10
XRT   SRC  TL   VSS  rppd w=1u l=1.277u
XMS   TL   EN   VSS  VSS sg13_lv_nmos w=25u l=0.13u ng=5
XRD   VDD  CG   VSS  rppd w=1u l=3.76u

* ------------------------------------------------------------------------------
* ctle
* ------------------------------------------------------------------------------
XMIP1 CTP  CG   DSP  VSS sg13_lv_nmos w=35u l=0.13u ng=7
XMIN1 CTN  CG   DSN  VSS sg13_lv_nmos w=35u l=0.13u ng=7
XRDEG DSP  DSN  VSS  rppd w=0.5u l=9.247u
XMT1  DSP  VBN  TE1  VSS sg13_lv_nmos w=70u l=0.3u ng=14
XMS1  TE1  EN   VSS  VSS sg13_lv_nmos w=17.5u l=0.13u ng=4
XMT2  DSN  VBN  TE2  VSS sg13_lv_nmos w=70u l=0.3u ng=14
XMS2  TE2  EN   VSS  VSS sg13_lv_nmos w=17.5u l=0.13u ng=4

* ------------------------------------------------------------------------------
* difference mirror and load
* ------------------------------------------------------------------------------
XMDP  CTP  GP   VDD  VDD sg13_lv_pmos w=20.25u l=0.13u ng=4
XRGP  CTP  GP   VSS  rppd w=0.5u l=121.870u
XR2P  GP   BP   VSS  rppd w=0.5u l=309.327u
XMBP  BP   EN   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDN  CTN  GN   VDD  VDD sg13_lv_pmos w=20.25u l=0.13u ng=4
XRGN  CTN  GN   VSS  rppd w=0.5u l=121.870u
XR2N  GN   BN   VSS  rppd w=0.5u l=309.327u
XMBN  BN   EN   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1

XMOP  VZERO GP  VDD  VDD sg13_lv_pmos w=9.625u l=0.13u ng=2
XMCN  NZ   GN   VDD  VDD sg13_lv_pmos w=9.625u l=0.13u ng=2
* The NMOS mirror is not an exact eighth, because its narrower fingers carry
* more current each. Its widths are trimmed so VZERO meets SIG within 5 mV.
XMNZ  NZ   NZ   VSS  VSS sg13_lv_nmos w=10.09u l=0.13u ng=2
XMON  VZERO NZ  VSS  VSS sg13_lv_nmos w=11.17u l=0.13u ng=2

* The load stays on through idle, about 40 uW, so VZERO keeps the DAC's
* thresholds within a few LSB of their working levels while the tails are off.
XMSU  NU   VSS  VDD  VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XRLU  NU   VZERO VSS rppd w=0.5u l=24.141u
XRLD  VZERO NS  VSS  rppd w=0.5u l=16.478u
XRLS  NS   ND   VSS  rsil w=0.5u l=549.486u
XMSD  ND   VDD  VSS  VSS sg13_lv_nmos w=1.25u l=0.13u ng=1

* idle leg into the output mirror
* The divider alone rests 60 to 190 mV above the running VZERO, because the
* output pair sinks more than it sources while running. In idle this leg feeds
* XMNZ from VZERO, so XMON sinks a second share and VZERO rests within about
* 10 mV of its running level. It also holds NZ near its threshold, so the
* NMOS half keeps pace with the PMOS half at wake. The leg is released slowly
* through the RC on its gate, and NZ rising under XMCN closes it. A leg cut at
* EN let VZERO rise about 150 mV above its running level at ss_hot.
XRX   VZERO NX  VSS  rppd w=0.5u l=60u                      $ 4 to 8 uA into XMNZ in idle
XMSX  NX   HOLD NZ   VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRH   ENB  HOLD VSS  rppd w=0.5u l=250u
XCH   HOLD VSS  cap_cmim w=8u l=8u                         $ about 13 ns with XRH

.ends zero_replica
