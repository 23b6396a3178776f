* ==============================================================================
* demux4.sp  Dynamic C2MOS 1:4 demultiplexer
* ==============================================================================
.subckt demux4 D CK2 CK2B CK4 CK4B Q3 Q2 Q1 Q0 VDD VSS

* Every latch is a clocked inverter that stores on its output node, so the cell
* keeps nothing while the clocks are stopped. The clock devices sit next to the
* output to limit charge sharing when the input moves during hold.

* ------------------------------------------------------------------------------
* First stage, 1:2 on both edges of CK2
* ------------------------------------------------------------------------------

* rising edge, R = D
XRA_DP       RA_P        D           VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XRA_CP       RA          CK2         RA_P        VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XRA_CN       RA          CK2B        RA_N        VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA_DN       RA_N        D           VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XRB_DP       RB_P        RA          VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XRB_CP       R           CK2B        RB_P        VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XRB_CN       R           CK2         RB_N        VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XRB_DN       RB_N        RA          VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* falling edge and retiming latch, FN = not D
* The third latch moves the falling-edge bit to the CK2 rise, so both streams
* change 1 ns away from every CK4 edge.
XFA_DP       FA_P        D           VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XFA_CP       FA          CK2B        FA_P        VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XFA_CN       FA          CK2         FA_N        VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XFA_DN       FA_N        D           VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XFB_DP       FB_P        FA          VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XFB_CP       FB          CK2         FB_P        VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XFB_CN       FB          CK2B        FB_N        VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XFB_DN       FB_N        FA          VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XFC_DP       FC_P        FB          VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XFC_CP       FN          CK2B        FC_P        VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XFC_CN       FN          CK2         FC_N        VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XFC_DN       FC_N        FB          VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Second stage, 1:2 on both edges of CK4
* ------------------------------------------------------------------------------

* Q3, rising edge
XQ3A_DP      Q3A_P       R           VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ3A_CP      Q3A         CK4         Q3A_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ3A_CN      Q3A         CK4B        Q3A_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ3A_DN      Q3A_N       R           VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3B_DP      Q3B_P       Q3A         VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1         $ 25 fF of logic and wire
XQ3B_CP      Q3          CK4B        Q3B_P       VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XQ3B_CN      Q3          CK4         Q3B_N       VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1
XQ3B_DN      Q3B_N       Q3A         VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1

* Q2, rising edge
XQ2A_DP      Q2A_P       FN          VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ2A_CP      Q2A         CK4         Q2A_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ2A_CN      Q2A         CK4B        Q2A_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ2A_DN      Q2A_N       FN          VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2B_DP      Q2B_P       Q2A         VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ2B_CP      Q2B         CK4B        Q2B_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ2B_CN      Q2B         CK4         Q2B_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ2B_DN      Q2B_N       Q2A         VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* Q1, falling edge and retiming latch
* The third latch of Q1 and Q0 opens on the CK4 rise, so all four outputs
* change together and hold across the CK4 fall where the logic reads them.
XQ1A_DP      Q1A_P       R           VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ1A_CP      Q1A         CK4B        Q1A_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ1A_CN      Q1A         CK4         Q1A_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ1A_DN      Q1A_N       R           VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1B_DP      Q1B_P       Q1A         VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ1B_CP      Q1B         CK4         Q1B_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ1B_CN      Q1B         CK4B        Q1B_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ1B_DN      Q1B_N       Q1A         VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ1C_DP      Q1C_P       Q1B         VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ1C_CP      Q1C         CK4B        Q1C_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ1C_CN      Q1C         CK4         Q1C_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ1C_DN      Q1C_N       Q1B         VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* Q0, falling edge and retiming latch
XQ0A_DP      Q0A_P       FN          VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ0A_CP      Q0A         CK4B        Q0A_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ0A_CN      Q0A         CK4         Q0A_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ0A_DN      Q0A_N       FN          VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0B_DP      Q0B_P       Q0A         VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XQ0B_CP      Q0B         CK4         Q0B_P       VDD  sg13_lv_pmos w=0.35u l=0.13u ng=1
XQ0B_CN      Q0B         CK4B        Q0B_N       VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1
XQ0B_DN      Q0B_N       Q0A         VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ0C_DP      Q0C_P       Q0B         VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1         $ 25 fF of logic and wire
XQ0C_CP      Q0          CK4B        Q0C_P       VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XQ0C_CN      Q0          CK4         Q0C_N       VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1
XQ0C_DN      Q0C_N       Q0B         VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1

* inverting outputs
XQ2DRVN      Q2          Q2B         VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1         $ 25 fF of logic and wire
XQ2DRVP      Q2          Q2B         VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1
XQ1DRVN      Q1          Q1C         VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1         $ 25 fF of logic and wire
XQ1DRVP      Q1          Q1C         VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1

.ends demux4
