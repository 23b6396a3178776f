* ==============================================================================
* slicer.sp  Complementary-input double-tail slicer with SR latch and trim
* ==============================================================================
.subckt slicer INP INN CLK OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* ------------------------------------------------------------------------------
* Local clock
* ------------------------------------------------------------------------------
XMCP  CLKB CLK  VDD  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
XMCN  CLKB CLK  VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* Neither pair alone covers 0.22 to 0.70 V at ss_cold, so an NMOS pair and a
* PMOS pair work into the same nodes FNP and FNN. A higher INP discharges FNP
* faster through XMN1 and also cuts the charge XMP1 puts back into it.

* NMOS pair
XMTN  TN   CLK  VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=2
XMN1  XNP  INP  TN   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=2
XMN2  XNN  INN  TN   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=2

* PMOS pair
XMTP  TP   CLKB VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=2
XMP1  XPP  INP  TP   VDD sg13_lv_pmos w=2u    l=0.13u ng=4
XMP2  XPN  INN  TP   VDD sg13_lv_pmos w=2u    l=0.13u ng=4

* The cascodes keep the full swing of FNP and FNN off the input drains, which
* reduces the kickback into SIG.
XMCN1 FNP  VDD  XNP  VSS sg13_lv_nmos w=1.5u  l=0.13u ng=2
XMCN2 FNN  VDD  XNN  VSS sg13_lv_nmos w=1.5u  l=0.13u ng=2
XMCP1 FNP  VSS  XPP  VDD sg13_lv_pmos w=2u    l=0.13u ng=4
XMCP2 FNN  VSS  XPN  VDD sg13_lv_pmos w=2u    l=0.13u ng=4

* reset high
XMRN1 FNP  CLK  VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMRN2 FNN  CLK  VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1

* The sinks must outpull half the PMOS tail current, because at the bottom of
* the input range they alone discharge FNP and FNN and release the latch.
XMBN1 FNP  CLK  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMBN2 FNN  CLK  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* Wide holds slow the common-mode rise of LP and LN, so the PMOS pair
* regenerates while the outputs are still low. Near mid supply both lv devices
* are barely on at ss_cold and regeneration is slow there.
XMHP  LP   FNP  VSS  VSS sg13_lv_nmos w=5u    l=0.13u ng=1
XMHN  LN   FNN  VSS  VSS sg13_lv_nmos w=5u    l=0.13u ng=1

XMTL  TL   CLKB VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
XML1  LP   LN   TL   VDD sg13_lv_pmos w=6u    l=0.13u ng=2
XML2  LN   LP   TL   VDD sg13_lv_pmos w=6u    l=0.13u ng=2
XML3  LP   LN   VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1
XML4  LN   LP   VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* SR latch and output buffers
* ------------------------------------------------------------------------------

* Each state node is driven high and low straight from the latch, and the weak
* cross-coupled pair only holds it while the latch is in reset.
XMAIP LPB  LP   VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMAIN LPB  LP   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMBIP LNB  LN   VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMBIN LNB  LN   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1

XMQP  Q    LNB  VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMQN  Q    LP   VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP  QB   LPB  VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMBN  QB   LN   VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1

XMKQP Q    QB   VDD  VDD sg13_lv_pmos w=0.3u  l=0.3u  ng=1    $ keeper, weak against the drivers
XMKQN Q    QB   VSS  VSS sg13_lv_nmos w=0.15u l=0.3u  ng=1
XMKBP QB   Q    VDD  VDD sg13_lv_pmos w=0.3u  l=0.3u  ng=1
XMKBN QB   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.3u  ng=1

XMOP  OUTP Q    VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMON  OUTP Q    VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMNP  OUTN QB   VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMNN  OUTN QB   VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------

* sign select
XMGP  SIGNB TRIM5 VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMGN  SIGNB TRIM5 VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1

* Each bit adds a small pull-down current on LP (positive code) or LN
* (negative code) during evaluation, which raises or lowers the threshold.
* Every bit is built from 1, 2, 4, 8 or 16 fingers of the same long unit, so
* the step stays monotonic. Both sides carry the same switches whatever the sign.
XTP0  LP   TRIM0 DP   VSS  sg13_lv_nmos w=0.15u l=1.5u  ng=1
XTP1  LP   TRIM1 DP   VSS  sg13_lv_nmos w=0.3u  l=1.5u  ng=2
XTP2  LP   TRIM2 DP   VSS  sg13_lv_nmos w=0.6u  l=1.5u  ng=4
XTP3  LP   TRIM3 DP   VSS  sg13_lv_nmos w=1.2u  l=1.5u  ng=8
XTP4  LP   TRIM4 DP   VSS  sg13_lv_nmos w=2.4u  l=1.5u  ng=16
XSP   DP   SIGNB VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1

XTN0  LN   TRIM0 DN   VSS  sg13_lv_nmos w=0.15u l=1.5u  ng=1
XTN1  LN   TRIM1 DN   VSS  sg13_lv_nmos w=0.3u  l=1.5u  ng=2
XTN2  LN   TRIM2 DN   VSS  sg13_lv_nmos w=0.6u  l=1.5u  ng=4
XTN3  LN   TRIM3 DN   VSS  sg13_lv_nmos w=1.2u  l=1.5u  ng=8
XTN4  LN   TRIM4 DN   VSS  sg13_lv_nmos w=2.4u  l=1.5u  ng=16
XSN   DN   TRIM5 VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1

.ends slicer
