* ==============================================================================
* clk_buf.sp  Clock buffer with glitch-free enable for one phase
* ==============================================================================
.subckt clk_buf CKIN EN CKOUT CKOUTB VDD VSS

* ------------------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------------------

* local clock for the flip-flop
XMKP  KB   CKIN VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMKN  KB   CKIN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLP  K    KB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMLN  K    KB   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* EN is taken while CKIN is high and passed on while CKIN is low, so ENR
* changes only in the low half and leaves the gate a whole half period to settle.

* master, transparent while CKIN is high
XMA1  A1   EN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMA2  MA   KB   A1   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMA3  MA   K    A2   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA4  A2   EN   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1  MB   MA   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB2  MB   MA   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC1  C1   MB   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC2  MA   K    C1   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMC3  MA   KB   C2   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC4  C2   MB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, transparent while CKIN is low
XMD1  D1   MB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD2  SA   K    D1   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD3  SA   KB   D2   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD4  D2   MB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XME1  ENR  SA   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XME2  ENR  SA   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1  F1   ENR  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF2  SA   KB   F1   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF3  SA   K    F2   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF4  F2   ENR  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Gate and drivers
* ------------------------------------------------------------------------------

* GB = NAND(CKIN, ENR)
XMG1  GB   CKIN VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=5
XMG2  GB   ENR  VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMG3  GB   CKIN G1   VSS sg13_lv_nmos w=12u  l=0.13u ng=6
XMG4  G1   ENR  VSS  VSS sg13_lv_nmos w=12u  l=0.13u ng=6

XMO1  CKOUT GB  VDD  VDD sg13_lv_pmos w=40u  l=0.13u ng=20   $ about 100 fF of slicers, latches and wire
XMO2  CKOUT GB  VSS  VSS sg13_lv_nmos w=20u  l=0.13u ng=10

* complement for local use, one gate behind CKOUT
XMP1  CKOUTB CKOUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP2  CKOUTB CKOUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends clk_buf
