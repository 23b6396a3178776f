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
* The gates sit 180 to 230 mV below the drains, so the ctle pair keeps its
* saturation margin with its gates close to VDD. The cap across the shift
* resistor holds the divider ratio at high frequency and must scale with the
* diode gate area.
XMDP  INP  GP   VDD  VDD sg13_lv_pmos w=162u l=0.13u ng=30
XRGP  INP  GP   VSS  rppd w=0.5u l=15.026u                  $ 8 kohm shift
XCGP  INP  GP   cap_cmim w=17.6u l=17.6u
XR2P  GP   BP   VSS  rppd w=0.5u l=38.429u                  $ 20 kohm, about 27 uA
XMBP  BP   EN   VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1

* P-side delay
* The N side passes one more node (NZ) on its way to SIG. This cap gives the
* P side's diode node the same extra time constant, so a symbol reaches SIG
* through both legs together. Both poles are set by a diode's gm, so the
* match holds over the corners.
XCXP  INP  VDD  cap_cmim w=12u l=12u                       $ about 0.2 pF

XMDN  INN  GN   VDD  VDD sg13_lv_pmos w=162u l=0.13u ng=30
XRGN  INN  GN   VSS  rppd w=0.5u l=15.026u
XCGN  INN  GN   cap_cmim w=17.6u l=17.6u
XR2N  GN   BN   VSS  rppd w=0.5u l=38.429u
XMBN  BN   EN   VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------

* P side sources into SIG
XMOP  SIG  GP   VDD  VDD sg13_lv_pmos w=77u l=0.13u ng=15   $ 0.48 x of the input diode

* N side folds through an NMOS mirror and sinks from SIG
XMCN  NZ   GN   VDD  VDD sg13_lv_pmos w=77u l=0.13u ng=15
* The NMOS mirror is kept short, so NZ adds little delay. XMON is 1.15 times
* XMNZ, which brings SIG's zero level down to about 0.53 V. The width keeps
* XMON's vdsat near 185 mV at the bottom of SIG's swing at ss_hot, and the
* ratio balances its margin there against that of XMOP at the top.
XMNZ  NZ   NZ   VSS  VSS sg13_lv_nmos w=79u l=0.13u ng=16  $ about 10 uA/um at tt
XMON  SIG  NZ   VSS  VSS sg13_lv_nmos w=90.5u l=0.13u ng=18

* load, Thevenin 0.91 kohm at 0.58 VDD
* A third of the load is rsil, whose large temperature coefficient lifts SIG
* and the load at hot and lowers them at cold. This keeps XMON in saturation
* at ss_hot and XMOP at ss_cold, and evens out the gain over temperature.
* zero_replica holds the same mix, so VZERO follows.
XMSU  NU   ENB  VDD  VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRLU  NU   SIG  VSS  rppd w=1u l=5.796u
XRLD  SIG  NS   VSS  rppd w=1u l=3.983u
XRLS  NS   ND   VSS  rsil w=0.5u l=68.686u
XMSD  ND   EN   VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=2

.ends mirror_diff
