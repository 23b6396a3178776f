* ==============================================================================
* ctle.sp  RC-degenerated common-source pair
* ==============================================================================
.subckt ctle INP INN OUTP OUTN VBN EN VSS

* input pair
XM1   OUTP INP  SP   VSS sg13_lv_nmos w=280u l=0.13u ng=56  $ wide for a low VGS, lifts the tail drains
XM2   OUTN INN  SN   VSS sg13_lv_nmos w=280u l=0.13u ng=56

* degeneration
XRDEG SP   SN   VSS  rppd w=2u l=4.4u                       $ 610 ohm, boost over 6 dB at the slow corners
XCDEG SP   SN   cap_cmim w=27.6u l=27.6u                    $ zero near 225 MHz, ISI traded against boost

* tails
XMT1  SP   VBN  TP   VSS sg13_lv_nmos w=560u l=0.3u ng=112  $ 1.35 mA at tt, 35 x the bias_gen reference
XMS1  TP   EN   VSS  VSS sg13_lv_nmos w=140u l=0.13u ng=28
XMT2  SN   VBN  TN   VSS sg13_lv_nmos w=560u l=0.3u ng=112
XMS2  TN   EN   VSS  VSS sg13_lv_nmos w=140u l=0.13u ng=28

.ends ctle
