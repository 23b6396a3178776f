* ==============================================================================
* thr_preamp_lo.sp  Low-threshold preamp, PMOS pair folded up
* ==============================================================================
.subckt thr_preamp_lo SIG VTH CAL OUTP OUTN VBN EN VDD VSS

* control inverters
XMEP  ENB  EN   VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMEN  ENB  EN   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMCP  CALB CAL  VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMCN  CALB CAL  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
* Sized so that the switch and the pair gate give the same time constant as
* the other two preamps' input paths (2 to 13 ps over the corners).
XMSS  SIG  CALB GS   VSS  sg13_lv_nmos w=5u    l=0.13u ng=2
XMST  GS   CAL  VTH  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Local PMOS bias
* ------------------------------------------------------------------------------
XMBN  PB   VBN  BS   VSS  sg13_lv_nmos w=4u    l=0.3u  ng=1     $ 1/4 of the bias_gen diode
XMBE  BS   EN   VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XMBP  PB   PB   VDD  VDD  sg13_lv_pmos w=6u    l=0.3u  ng=1
XMBU  PB   EN   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The tail has about 0.12 V at ss_cold with the gates at 0.39 V, so it is wide
* and works near weak inversion.
XMT   TP   PB   VDD  VDD  sg13_lv_pmos w=60u   l=0.3u  ng=10    $ 10 x XMBP, 120 uA at tt
XMP1  FS   GS   TP   VDD  sg13_lv_pmos w=10u   l=0.13u ng=4     $ 2.7 mV rms pair offset
XMP2  FT   VTH  TP   VDD  sg13_lv_pmos w=10u   l=0.13u ng=4

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* Small mirror devices at a high current density, because the diode node is
* the slower of the two poles and sets most of the delay that HI does not
* have. The source resistors cut the mirrors' share of the offset, and the
* capacitors across them restore the diode node's pole. Resistor and
* capacitor scale with the device, so the mirror ratio holds at every
* frequency.
XMD1  FS   FS   SD1  VSS  sg13_lv_nmos w=2u    l=0.13u ng=2
XMD2  FT   FT   SD2  VSS  sg13_lv_nmos w=2u    l=0.13u ng=2
XMO1  OUTP FS   SO1  VSS  sg13_lv_nmos w=5u    l=0.13u ng=2     $ 2.5 x the diode
XMO2  OUTN FT   SO2  VSS  sg13_lv_nmos w=5u    l=0.13u ng=2

XRSD1 SD1  VSS  VSS  rppd w=1u   l=6.5u                         $ 1.75 kohm
XRSD2 SD2  VSS  VSS  rppd w=1u   l=6.5u
XRSO1 SO1  VSS  VSS  rppd w=2.5u l=6.5u
XRSO2 SO2  VSS  VSS  rppd w=2.5u l=6.5u
XCSD1 SD1  VSS  cap_cmim w=14u   l=14u                          $ 0.29 pF
XCSD2 SD2  VSS  cap_cmim w=14u   l=14u
XCSO1 SO1  VSS  cap_cmim w=35u   l=14u
XCSO2 SO2  VSS  cap_cmim w=35u   l=14u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The common leg sets the output common mode from the sum of both mirror
* currents, so no resistor runs from the outputs to ground.
XRM   VDD  CM   VSS  rppd w=1u l=2.4u                          $ 0.67 kohm
XRL1  CM   OUTP VSS  rppd w=1u l=4.75u                         $ 1.3 kohm
XRL2  CM   OUTN VSS  rppd w=1u l=4.75u

.ends thr_preamp_lo
