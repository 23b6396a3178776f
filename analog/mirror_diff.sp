* ==============================================================================
* mirror_diff.sp  PMOS difference mirror into the SIG load
* ==============================================================================
.subckt mirror_diff INP INN SIG EN VDD VSS

* enable
XMIN  ENB  EN   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIP  ENB  EN   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* input diodes
* ------------------------------------------------------------------------------
* The gates sit 200 to 250 mV below the drains, so the ctle pair keeps its
* saturation margin with its gates close to VDD. The cap across the shift
* resistor holds the divider ratio at high frequency and must scale with the
* diode gate area.
XMDP  INP  GP   VDD  VDD sg13_lv_pmos w=88u l=0.13u ng=16
XRGP  INP  GP   VSS  rppd w=0.5u l=17.744u                  $ 9.3 kohm shift
XCGP  INP  GP   cap_cmim w=13u l=13u
XR2P  GP   BP   VSS  rppd w=0.5u l=38.429u                  $ 20 kohm, about 27 uA
XMBP  BP   EN   VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1

XMDN  INN  GN   VDD  VDD sg13_lv_pmos w=88u l=0.13u ng=16
XRGN  INN  GN   VSS  rppd w=0.5u l=17.744u
XCGN  INN  GN   cap_cmim w=13u l=13u
XR2N  GN   BN   VSS  rppd w=0.5u l=38.429u
XMBN  BN   EN   VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------

* P side sources into SIG
XMOP  SIG  GP   VDD  VDD sg13_lv_pmos w=42u l=0.13u ng=8   $ 0.48 x of the input diode

* N side folds through an NMOS mirror and sinks from SIG
XMCN  NZ   GN   VDD  VDD sg13_lv_pmos w=42u l=0.13u ng=8
XMNZ  NZ   NZ   VSS  VSS sg13_lv_nmos w=175u l=0.2u ng=35  $ low vdsat, SIG swings to 0.22 V at ss_hot
XMON  SIG  NZ   VSS  VSS sg13_lv_nmos w=175u l=0.2u ng=35

* load, Thevenin 1.0 kohm at 0.56 VDD
XMSU  NU   ENB  VDD  VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRLU  NU   SIG  VSS  rppd w=1u l=6.625u
XRLD  SIG  ND   VSS  rppd w=1u l=8.466u                     $ SIG rests near 0.44 VDD, the N side sinks the difference
XMSD  ND   EN   VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=2

.ends mirror_diff
