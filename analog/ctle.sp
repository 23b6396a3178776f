* ==============================================================================
* ctle.sp  RC-degenerated common-source pair
* ==============================================================================
.subckt ctle INP INN OUTP OUTN VBN EN VSS

* input pair
XM1   OUTP INP  SP   VSS sg13_lv_nmos w=140u l=0.13u ng=28  $ same current density as the bias_gen gm cell
XM2   OUTN INN  SN   VSS sg13_lv_nmos w=140u l=0.13u ng=28

* degeneration
XRDEG SP   SN   VSS  rppd w=2u l=2.670u                     $ 380 ohm sets the DC gain against the output load
XCDEG SP   SN   cap_cmim w=42u l=42u                        $ zero near 160 MHz

* tails
XMT1  SP   VBN  TP   VSS sg13_lv_nmos w=140u l=0.3u ng=28   $ 1.35 mA at tt, 35 x the bias_gen reference
XMS1  TP   EN   VSS  VSS sg13_lv_nmos w=140u l=0.13u ng=28
XMT2  SN   VBN  TN   VSS sg13_lv_nmos w=140u l=0.3u ng=28
XMS2  TN   EN   VSS  VSS sg13_lv_nmos w=140u l=0.13u ng=28

.ends ctle
