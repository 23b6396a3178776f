* ==============================================================================
* thr_preamp_mid.sp  Middle-threshold preamp, divider into a PMOS pair
* ==============================================================================
.subckt thr_preamp_mid SIG VTH CAL OUTP OUTN VBN EN VDD VSS

* control inverters
XMEP  ENB  EN   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMEN  ENB  EN   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMCP  CALB CAL  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XMCN  CALB CAL  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* Both inputs are divided by 0.75, which puts the PMOS pair at 0.41 V at
* ss_cold, out of the band where no tailed pair works. On the SIG side
* C1 x R1 equals the total capacitance at the tap times R2, the pair gate and
* the switch included, so the ratio holds from DC to the outputs' bandwidth.
* 100 kohm loads SIG by about 1 %.
XRS1  SIG  DS   VSS  rppd w=0.5u l=48.4u                        $ 25 kohm
XCS1  SIG  DS   cap_cmim w=9.2u l=9.2u                         $ 127 fF
XRS2  DS   VSS  VSS  rppd w=0.5u l=145.7u                       $ 75 kohm
XCS2  GS   VSS  cap_cmim w=2.6u l=2.6u                         $ steadies the ratio against the gate

* The VTH side draws 0.5 uA, a tenth of the SIG side, because VTH_MID is a
* string tap behind two transmission gates and 5 uA bent the string by more
* than an LSB at ss_cold. Each leg is ten copies of its SIG-side resistor, so
* heads and contacts scale alike and the two DC ratios stay equal. CAL cannot
* see a difference between them.
XRT10 VTH  DTU1 VSS  rppd w=0.5u l=48.4u                      $ 250 kohm in ten
XRT11 DTU1 DTU2 VSS  rppd w=0.5u l=48.4u
XRT12 DTU2 DTU3 VSS  rppd w=0.5u l=48.4u
XRT13 DTU3 DTU4 VSS  rppd w=0.5u l=48.4u
XRT14 DTU4 DTU5 VSS  rppd w=0.5u l=48.4u
XRT15 DTU5 DTU6 VSS  rppd w=0.5u l=48.4u
XRT16 DTU6 DTU7 VSS  rppd w=0.5u l=48.4u
XRT17 DTU7 DTU8 VSS  rppd w=0.5u l=48.4u
XRT18 DTU8 DTU9 VSS  rppd w=0.5u l=48.4u
XRT19 DTU9 DT   VSS  rppd w=0.5u l=48.4u
XRT20 DT   DTL1 VSS  rppd w=0.5u l=145.7u                     $ 750 kohm in ten
XRT21 DTL1 DTL2 VSS  rppd w=0.5u l=145.7u
XRT22 DTL2 DTL3 VSS  rppd w=0.5u l=145.7u
XRT23 DTL3 DTL4 VSS  rppd w=0.5u l=145.7u
XRT24 DTL4 DTL5 VSS  rppd w=0.5u l=145.7u
XRT25 DTL5 DTL6 VSS  rppd w=0.5u l=145.7u
XRT26 DTL6 DTL7 VSS  rppd w=0.5u l=145.7u
XRT27 DTL7 DTL8 VSS  rppd w=0.5u l=145.7u
XRT28 DTL8 DTL9 VSS  rppd w=0.5u l=145.7u
XRT29 DTL9 VSS  VSS  rppd w=0.5u l=145.7u
XCT1  VTH  DT   cap_cmim w=13.9u l=13.9u                     $ 290 fF, flattest step with the rppd's own capacitance
XCT3  DT   VSS  cap_cmim w=1.9u  l=1.9u                       $ with XCT2, the 10.6 fF of the SIG side

* wake charge cancel
* DT settles with about 85 ns, so the charge that XMP2's gate takes when the
* tail turns on would hold the threshold up to 20 mV off through the wake
* budget. Part of the lower capacitor returns to PB, whose fall at wake
* draws an opposite charge from DT.
XCT2  DT   PB   cap_cmim w=1.75u l=1.75u                       $ balances ss_cold against ff_cold

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
* Behind the divider the switch passes 0.41 V, where an NMOS conducts well.
XMSS  DS   CALB GS   VSS  sg13_lv_nmos w=7u    l=0.13u ng=2
XMST  GS   CAL  DT   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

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
* XMTK holds TP within about 0.2 V of its running level in idle. Leakage alone
* left it anywhere from 0.1 to 0.6 V over the corners, and the charge that
* the pair's gates take at wake followed it.
XMT   TP   PB   VDD  VDD  sg13_lv_pmos w=72u   l=0.3u  ng=12    $ 12 x XMBP, 144 uA at tt
XMTK  TP   VSS  VDD  VDD  sg13_lv_pmos w=0.3u  l=2u    ng=1     $ idle trickle
XMP1  FS   GS   TP   VDD  sg13_lv_pmos w=10u   l=0.13u ng=4     $ 2.7 mV rms, 3.6 mV at SIG
XMP2  FT   DT   TP   VDD  sg13_lv_pmos w=10u   l=0.13u ng=4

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
* The tail runs 20 % above thr_preamp_lo's to make up for the divider with
* the slicers' load in place.
XRM   VDD  CM   VSS  rppd w=1u l=1.4u                          $ 0.41 kohm
XRL1  CM   OUTP VSS  rppd w=1u l=5.3u                          $ 1.44 kohm
XRL2  CM   OUTN VSS  rppd w=1u l=5.3u

.ends thr_preamp_mid
