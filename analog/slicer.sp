* ==============================================================================
* slicer.sp  Complementary-input StrongARM slicer with SR latch and trim
* ==============================================================================
.subckt slicer INP INN CLK OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* ------------------------------------------------------------------------------
* Local clock
* ------------------------------------------------------------------------------
XMCP  CLKB CLK  VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMCN  CLKB CLK  VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input stages
* ------------------------------------------------------------------------------

* Neither pair alone covers 0.22 to 0.70 V at ss_cold (lv thresholds near
* 0.55 V at 1.14 V), so an NMOS pair serves the upper half and a PMOS pair the
* lower half, and both steer the same latch.

* NMOS pair, drains reset high
XMTN  TN   CLK  VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
XMN1  FNP  INP  TN   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
XMN2  FNN  INN  TN   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
XMRN1 FNP  CLK  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMRN2 FNN  CLK  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* The bleeders pull both drains down even when the NMOS pair is off at the
* bottom of the input range, so the latch is always released.
XMBN1 FNP  CLK  VSS  VSS sg13_lv_nmos w=0.3u l=0.4u  ng=1
XMBN2 FNN  CLK  VSS  VSS sg13_lv_nmos w=0.3u l=0.4u  ng=1

* PMOS pair into diode loads, so its drains settle at a level that follows
* the input instead of running to the rail and shutting the latch supply.
XMTP  TP   CLKB VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMP1  FPP  INP  TP   VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMP2  FPN  INN  TP   VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMDP1 FPP  FPP  VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4
XMDP2 FPN  FPN  VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4
XMRP1 FPP  CLKB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRP2 FPN  CLKB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* The NMOS drains hold the outputs low and let go at input-dependent rates,
* while the PMOS drains close each side's supply at input-dependent rates.
XMHP  LP   FNP  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMHN  LN   FNN  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1

XMTL  TL   CLKB VDD  VDD sg13_lv_pmos w=16u  l=0.13u ng=8
XMSP  SP   FPP  TL   VDD sg13_lv_pmos w=8u   l=0.13u ng=4
XMSN  SN   FPN  TL   VDD sg13_lv_pmos w=8u   l=0.13u ng=4
XML1  LP   LN   SP   VDD sg13_lv_pmos w=6u   l=0.13u ng=3
XML2  LN   LP   SN   VDD sg13_lv_pmos w=6u   l=0.13u ng=3
XML3  LP   LN   VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
XML4  LN   LP   VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* SR latch and output buffers
* ------------------------------------------------------------------------------

* Each state node is driven high and low straight from the latch, and the weak
* cross-coupled pair only holds it while the latch is in reset.
XMAIP LPB  LP   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMAIN LPB  LP   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBIP LNB  LN   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMBIN LNB  LN   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

XMQP  Q    LNB  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMQN  Q    LP   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMBP  QB   LPB  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMBN  QB   LN   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1

XMKQP Q    QB   VDD  VDD sg13_lv_pmos w=0.3u  l=0.3u ng=1    $ keeper, weak against the drivers
XMKQN Q    QB   VSS  VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMKBP QB   Q    VDD  VDD sg13_lv_pmos w=0.3u  l=0.3u ng=1
XMKBN QB   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.3u ng=1

XMOP  OUTP Q    VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMON  OUTP Q    VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMNP  OUTN QB   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMNN  OUTN QB   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------

* sign select
XMGP  SIGNB TRIM5 VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGN  SIGNB TRIM5 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* The trim capacitance is the source junction of each sign switch, because
* even the smallest MOS gate on LP or LN moves the threshold by more than
* 10 mV. Capacitance on LP slows its rise and raises the threshold, so a
* positive code loads LP (SIGNB high) and a negative one loads LN (TRIM5
* high). Both sides see the same magnitude switches whatever the sign.
XSP0  LP   TRIM0 SP0  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XGP0  SP0  SIGNB CP0  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSP1  LP   TRIM1 SP1  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XGP1  SP1  SIGNB CP1  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP2  LP   TRIM2 SP2  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XGP2  SP2  SIGNB CP2  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XSP3  LP   TRIM3 SP3  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=2
XGP3  SP3  SIGNB CP3  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=2
XSP4  LP   TRIM4 SP4  VSS  sg13_lv_nmos w=2.4u l=0.13u ng=4
XGP4  SP4  SIGNB CP4  VSS  sg13_lv_nmos w=2.4u l=0.13u ng=4

XSN0  LN   TRIM0 SN0  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XGN0  SN0  TRIM5 CN0  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSN1  LN   TRIM1 SN1  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XGN1  SN1  TRIM5 CN1  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN2  LN   TRIM2 SN2  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XGN2  SN2  TRIM5 CN2  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XSN3  LN   TRIM3 SN3  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=2
XGN3  SN3  TRIM5 CN3  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=2
XSN4  LN   TRIM4 SN4  VSS  sg13_lv_nmos w=2.4u l=0.13u ng=4
XGN4  SN4  TRIM5 CN4  VSS  sg13_lv_nmos w=2.4u l=0.13u ng=4

.ends slicer
