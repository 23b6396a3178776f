* ==============================================================================
* cg_term.sp  Split termination, common-gate legs and idle keeper
* ==============================================================================
.subckt cg_term INP INN OUTP OUTN VBCG VKEEP EN VDD VSS

* shunt termination
* Half of the shunt is a short rppd, whose end resistance spreads less over
* the corners than its sheet. This keeps the input resistance inside 90 to
* 110 ohm from ff_cold to ss_hot. Making the legs short as well would let the
* gain follow the loads' own spread, so they stay long.
XRTA  INP  NT   VSS rppd w=2u l=0.5u                         $ 100 ohm, short
XRTB  NT   INN  VSS rppd w=4u l=1.30u                        $ 102 ohm, long

* leg P
XRSP  INP  SP   VSS rppd w=8u l=2.225u                       $ 81 ohm, leg totals 99 ohm with the CG input
XMCGP OUTP VBCG SP  VSS sg13_lv_nmos w=400u l=0.13u ng=80    $ 1/gm near 27 ohm at 2.5 mA
XRTP  SP   TP   VSS rppd w=8u l=1.277u                       $ 50 ohm tail, carries a third of the signal current
XMSP  TP   EN   VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40
XRDP  VDD  OUTP VSS rppd w=8u l=3.76u                        $ 130 ohm load

* leg N
XRSN  INN  SN   VSS rppd w=8u l=2.225u
XMCGN OUTN VBCG SN  VSS sg13_lv_nmos w=400u l=0.13u ng=80
XRTN  SN   TN   VSS rppd w=8u l=1.277u
XMSN  TN   EN   VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40
XRDN  VDD  OUTN VSS rppd w=8u l=3.76u

* idle keeper
XRKDP VDD  KDP   VSS rppd w=0.5u l=15.209u                   $ 100 x load
XMKP  KDP  VKEEP KSP VSS sg13_lv_nmos w=4u l=0.13u ng=1      $ 1/100 of the CG device
XRKTP KSP  VSS   VSS rppd w=0.5u l=9.404u                    $ 100 x tail
XRKP  KSP  INP   VSS rppd w=0.5u l=38.429u                   $ 20 kohm, too high to load the termination
XRKDN VDD  KDN   VSS rppd w=0.5u l=15.209u
XMKN  KDN  VKEEP KSN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRKTN KSN  VSS   VSS rppd w=0.5u l=9.404u
XRKN  KSN  INN   VSS rppd w=0.5u l=38.429u

.ends cg_term
