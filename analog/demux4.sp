* ==============================================================================
* demux4.sp  CMOS 1:4 demultiplexer, two 1:2 stages
* ==============================================================================
.subckt demux4 D CK2 CK2B CK4 CK4B Q3 Q2 Q1 Q0 VDD VSS

* ------------------------------------------------------------------------------
* First stage, 1:2 on both edges of CK2
* ------------------------------------------------------------------------------

* rising-edge flip-flop
XR1M_TGN     R1M_IN      CK2B        D           VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1M_TGP     R1M_IN      CK2         D           VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XR1M_INVN    R1M_OUT     R1M_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1M_INVP    R1M_OUT     R1M_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XR1M_FBN     R1M_FB      R1M_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XR1M_FBP     R1M_FB      R1M_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR1M_HOLDN   R1M_IN      CK2         R1M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XR1M_HOLDP   R1M_IN      CK2B        R1M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XR1S_TGN     R1S_IN      CK2         R1M_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1S_TGP     R1S_IN      CK2B        R1M_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XR1S_INVN    R1S_OUT     R1S_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1S_INVP    R1S_OUT     R1S_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XR1S_FBN     R1S_FB      R1S_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XR1S_FBP     R1S_FB      R1S_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR1S_HOLDN   R1S_IN      CK2B        R1S_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XR1S_HOLDP   R1S_IN      CK2         R1S_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* falling-edge flip-flop and retiming latch
* The third latch holds the falling-edge bit until the next CK2 rise, so both
* streams change together and the second stage samples them 1 ns from any change.
XF1M_TGN     F1M_IN      CK2         D           VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XF1M_TGP     F1M_IN      CK2B        D           VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XF1M_INVN    F1M_OUT     F1M_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XF1M_INVP    F1M_OUT     F1M_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XF1M_FBN     F1M_FB      F1M_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1M_FBP     F1M_FB      F1M_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XF1M_HOLDN   F1M_IN      CK2B        F1M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1M_HOLDP   F1M_IN      CK2         F1M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XF1S_TGN     F1S_IN      CK2B        F1M_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XF1S_TGP     F1S_IN      CK2         F1M_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XF1S_INVN    F1S_OUT     F1S_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XF1S_INVP    F1S_OUT     F1S_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XF1S_FBN     F1S_FB      F1S_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1S_FBP     F1S_FB      F1S_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XF1S_HOLDN   F1S_IN      CK2         F1S_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1S_HOLDP   F1S_IN      CK2B        F1S_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XF1L_TGN     F1L_IN      CK2         F1S_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XF1L_TGP     F1L_IN      CK2B        F1S_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XF1L_INVN    F1L_OUT     F1L_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XF1L_INVP    F1L_OUT     F1L_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XF1L_FBN     F1L_FB      F1L_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1L_FBP     F1L_FB      F1L_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XF1L_HOLDN   F1L_IN      CK2B        F1L_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1L_HOLDP   F1L_IN      CK2         F1L_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Second stage, 1:2 on both edges of CK4
* ------------------------------------------------------------------------------

* Every CK4 edge coincides with a CK2 fall, 1 ns from any change of the
* first-stage outputs, so CK4 may lag CK2 by a few hundred picoseconds.

* Q3, rising edge
XQ3M_TGN     Q3M_IN      CK4B        R1S_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3M_TGP     Q3M_IN      CK4         R1S_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ3M_INVN    Q3M_OUT     Q3M_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3M_INVP    Q3M_OUT     Q3M_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ3M_FBN     Q3M_FB      Q3M_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ3M_FBP     Q3M_FB      Q3M_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ3M_HOLDN   Q3M_IN      CK4         Q3M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ3M_HOLDP   Q3M_IN      CK4B        Q3M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XQ3S_TGN     Q3S_IN      CK4         Q3M_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3S_TGP     Q3S_IN      CK4B        Q3M_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ3S_INVN    Q3S_OUT     Q3S_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3S_INVP    Q3S_OUT     Q3S_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ3S_FBN     Q3S_FB      Q3S_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ3S_FBP     Q3S_FB      Q3S_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ3S_HOLDN   Q3S_IN      CK4B        Q3S_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ3S_HOLDP   Q3S_IN      CK4         Q3S_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* Q2, rising edge
XQ2M_TGN     Q2M_IN      CK4B        F1L_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2M_TGP     Q2M_IN      CK4         F1L_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ2M_INVN    Q2M_OUT     Q2M_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2M_INVP    Q2M_OUT     Q2M_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ2M_FBN     Q2M_FB      Q2M_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ2M_FBP     Q2M_FB      Q2M_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ2M_HOLDN   Q2M_IN      CK4         Q2M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ2M_HOLDP   Q2M_IN      CK4B        Q2M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XQ2S_TGN     Q2S_IN      CK4         Q2M_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2S_TGP     Q2S_IN      CK4B        Q2M_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ2S_INVN    Q2S_OUT     Q2S_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2S_INVP    Q2S_OUT     Q2S_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ2S_FBN     Q2S_FB      Q2S_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ2S_FBP     Q2S_FB      Q2S_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ2S_HOLDN   Q2S_IN      CK4B        Q2S_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ2S_HOLDP   Q2S_IN      CK4         Q2S_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* Q1, falling edge and retiming latch
* The third latch of Q1 and Q0 opens on the CK4 rise, so all four outputs
* change together and stay put across the CK4 fall where the logic reads them.
XQ1M_TGN     Q1M_IN      CK4         R1S_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1M_TGP     Q1M_IN      CK4B        R1S_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ1M_INVN    Q1M_OUT     Q1M_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1M_INVP    Q1M_OUT     Q1M_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ1M_FBN     Q1M_FB      Q1M_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ1M_FBP     Q1M_FB      Q1M_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ1M_HOLDN   Q1M_IN      CK4B        Q1M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ1M_HOLDP   Q1M_IN      CK4         Q1M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XQ1S_TGN     Q1S_IN      CK4B        Q1M_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1S_TGP     Q1S_IN      CK4         Q1M_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ1S_INVN    Q1S_OUT     Q1S_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1S_INVP    Q1S_OUT     Q1S_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ1S_FBN     Q1S_FB      Q1S_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ1S_FBP     Q1S_FB      Q1S_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ1S_HOLDN   Q1S_IN      CK4         Q1S_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ1S_HOLDP   Q1S_IN      CK4B        Q1S_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XQ1L_TGN     Q1L_IN      CK4         Q1S_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1L_TGP     Q1L_IN      CK4B        Q1S_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ1L_INVN    Q1L_OUT     Q1L_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1L_INVP    Q1L_OUT     Q1L_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ1L_FBN     Q1L_FB      Q1L_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ1L_FBP     Q1L_FB      Q1L_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ1L_HOLDN   Q1L_IN      CK4B        Q1L_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ1L_HOLDP   Q1L_IN      CK4         Q1L_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* Q0, falling edge and retiming latch
XQ0M_TGN     Q0M_IN      CK4         F1L_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0M_TGP     Q0M_IN      CK4B        F1L_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ0M_INVN    Q0M_OUT     Q0M_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0M_INVP    Q0M_OUT     Q0M_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ0M_FBN     Q0M_FB      Q0M_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ0M_FBP     Q0M_FB      Q0M_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ0M_HOLDN   Q0M_IN      CK4B        Q0M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ0M_HOLDP   Q0M_IN      CK4         Q0M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XQ0S_TGN     Q0S_IN      CK4B        Q0M_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0S_TGP     Q0S_IN      CK4         Q0M_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ0S_INVN    Q0S_OUT     Q0S_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0S_INVP    Q0S_OUT     Q0S_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ0S_FBN     Q0S_FB      Q0S_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ0S_FBP     Q0S_FB      Q0S_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ0S_HOLDN   Q0S_IN      CK4         Q0S_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ0S_HOLDP   Q0S_IN      CK4B        Q0S_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

XQ0L_TGN     Q0L_IN      CK4         Q0S_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0L_TGP     Q0L_IN      CK4B        Q0S_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ0L_INVN    Q0L_OUT     Q0L_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0L_INVP    Q0L_OUT     Q0L_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ0L_FBN     Q0L_FB      Q0L_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ0L_FBP     Q0L_FB      Q0L_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XQ0L_HOLDN   Q0L_IN      CK4B        Q0L_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XQ0L_HOLDP   Q0L_IN      CK4         Q0L_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* from true latch outputs
XQ3PREN      Q3_PRE      Q3S_OUT     VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3PREP      Q3_PRE      Q3S_OUT     VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ3DRVN      Q3          Q3_PRE      VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1         $ 25 fF of logic and wire
XQ3DRVP      Q3          Q3_PRE      VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1
XQ0PREN      Q0_PRE      Q0L_OUT     VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0PREP      Q0_PRE      Q0L_OUT     VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ0DRVN      Q0          Q0_PRE      VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XQ0DRVP      Q0          Q0_PRE      VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1

* from inverted latch outputs
XQ2DRVN      Q2          Q2S_OUT     VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XQ2DRVP      Q2          Q2S_OUT     VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1
XQ1DRVN      Q1          Q1L_OUT     VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XQ1DRVP      Q1          Q1L_OUT     VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1

.ends demux4
