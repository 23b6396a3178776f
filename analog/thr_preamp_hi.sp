* ==============================================================================
* thr_preamp_hi.sp  High-threshold preamp, NMOS pair
* ==============================================================================
.subckt thr_preamp_hi SIG VTH CAL OUTP OUTN VBN EN VDD VSS

* control inverters
XMEP  ENB  EN   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMEN  ENB  EN   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMCP  CALB CAL  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMCN  CALB CAL  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
* An NMOS does not pass 0.72 V at ss_cold. The PMOS body sits on the gate
* side, because with its body at VDD the switch needs twice the width for the
* same time constant.
XMSS  SIG  CAL  GS   GS   sg13_lv_pmos w=24u   l=0.13u ng=4
XMST  GS   CALB VTH  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Tail gate
* ------------------------------------------------------------------------------
XMGN  VBN  EN   NG   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMGP  VBN  ENB  NG   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMGD  NG   ENB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The pair's sources sit about 0.15 V above ground at ss_cold.
XMT   TN   NG   VSS  VSS  sg13_lv_nmos w=44u   l=0.3u  ng=8     $ 2.75 x the bias_gen diode
XMN1  OUTN GS   TN   VSS  sg13_lv_nmos w=12u   l=0.13u ng=4     $ 4.4 mV rms pair offset
XMN2  OUTP VTH  TN   VSS  sg13_lv_nmos w=12u   l=0.13u ng=4

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The loads are higher than gain alone needs, so the output pole brings the
* delay from SIG near that of the folded preamps.
XRM   VDD  CM   VSS  rppd w=1u l=9.0u                          $ 2.4 kohm, common mode 0.78 to 0.87 V
XRL1  CM   OUTP VSS  rppd w=1u l=8.5u                          $ 2.27 kohm
XRL2  CM   OUTN VSS  rppd w=1u l=8.5u

.ends thr_preamp_hi
