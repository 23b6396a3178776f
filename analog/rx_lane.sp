* ==============================================================================
* rx_lane.sp  Empyx PAM4 receive lane, one lane
* ==============================================================================
.subckt rx_lane PADP PADN CK0 CK180 IDLE SHORT CAL RSTB
+ TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24
+ TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12
+ TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE17 CODE16 CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ D23 D22 D21 D20 D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ CK250 VDD VSS

* idle to enable
XMENP EN IDLE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      $ drives every block's EN, about 170 fF
XMENN EN IDLE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* front end and references
XAFE PADP PADN SHORT SIG VBN VKEEP EN VDD VSS afe
XBIAS VBN VKEEP VDD VSS bias_gen
XZERO VZERO EN VDD VSS zero_replica
XDAC VZERO CODE17 CODE16 CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VTH_HI VTH_MID VTH_LO EN VDD VSS thr_dac

* threshold preamps, one a threshold for both phases
XPHI  SIG VTH_HI  CAL PHIP  PHIN  VBN EN VDD VSS thr_preamp_hi
XPMID SIG VTH_MID CAL PMIDP PMIDN VBN EN VDD VSS thr_preamp_mid
XPLO  SIG VTH_LO  CAL PLOP  PLON  VBN EN VDD VSS thr_preamp_lo

* clock buffers
XCB0 CK0 EN CKB0 CKB0N VDD VSS clk_buf
XCB180 CK180 EN CKB180 CKB180N VDD VSS clk_buf

* slicers, 0 and 180 degrees
XS0 PHIP PHIN PMIDP PMIDN PLOP PLON CKB0
+ TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 S0HI S0MID S0LO VDD VSS slicer3
XS180 PHIP PHIN PMIDP PMIDN PLOP PLON CKB180
+ TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24
+ TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 S180HI S180MID S180LO VDD VSS slicer3

* clock load dummy, 180 degrees
* CKB0 drives clk_div and six retime latches, CKB180 three, so the 180 degree
* buffer carries the gate area of clk_div and three latches as a dummy.
XMDLN VSS CKB180 VSS VSS sg13_lv_nmos w=8.6u l=0.13u ng=4   $ clk_div 6.15 um and latches 2.4 um of NMOS gate
XMDLP VDD CKB180 VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4   $ clk_div 1.95 um and latches 6 um of PMOS gate

* retiming, 0 degrees
XRLO S0LO CKB0 R0LO VDD VSS retime_latch
XRMID S0MID CKB0 R0MID VDD VSS retime_latch
XRHI S0HI CKB0 R0HI VDD VSS retime_latch

* retiming, 180 degrees
* The second latch passes each decision while CKB0 is low, so all six demux
* inputs change together after CKB0 falls, whatever the decision time.
XRLO1 S180LO CKB180 Q180LO VDD VSS retime_latch
XRMID1 S180MID CKB180 Q180MID VDD VSS retime_latch
XRHI1 S180HI CKB180 Q180HI VDD VSS retime_latch
XRLO2 Q180LO CKB0 R180LO VDD VSS retime_latch
XRMID2 Q180MID CKB0 R180MID VDD VSS retime_latch
XRHI2 Q180HI CKB0 R180HI VDD VSS retime_latch

* divider and demuxes
XDIV CKB0 EN RSTB CK2 CK2B CK250 CK4B VDD VSS clk_div
XDM0 R0LO CK2 CK2B CK250 CK4B D3 D2 D1 D0 VDD VSS demux4
XDM1 R0MID CK2 CK2B CK250 CK4B D7 D6 D5 D4 VDD VSS demux4
XDM2 R0HI CK2 CK2B CK250 CK4B D11 D10 D9 D8 VDD VSS demux4
XDM3 R180LO CK2 CK2B CK250 CK4B D15 D14 D13 D12 VDD VSS demux4
XDM4 R180MID CK2 CK2B CK250 CK4B D19 D18 D17 D16 VDD VSS demux4
XDM5 R180HI CK2 CK2B CK250 CK4B D23 D22 D21 D20 VDD VSS demux4

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

* bias, enable and references
CWEN     EN      VSS 65f                                    $ 450 um of Metal2 to every block
CWVBN    VBN     VSS 35f                                    $ 230 um, bias to afe and three preamps
CWVKEEP  VKEEP   VSS 30f                                    $ 200 um, bias to afe
CWVZERO  VZERO   VSS 10f                                    $ 60 um, replica to DAC
CWCAL    CAL     VSS 8f                                     $ 60 um of Metal2 from the logic to three preamps

* signal and thresholds to the preamps
CWSIG    SIG     VSS 20f                                    $ 130 um of Metal3 along three preamps
CWVTHHI  VTH_HI  VSS 15f                                    $ 100 um of Metal3, DAC to preamp
CWVTHMID VTH_MID VSS 15f
CWVTHLO  VTH_LO  VSS 15f

* preamp outputs to both slicer3
CWPHIP   PHIP    VSS 12f                                    $ 80 um of Metal3 to both slicer3
CWPHIN   PHIN    VSS 12f
CWPMIDP  PMIDP   VSS 12f
CWPMIDN  PMIDN   VSS 12f
CWPLOP   PLOP    VSS 12f
CWPLON   PLON    VSS 12f

* clocks
CWCKB0    CKB0    VSS 30f                                   $ 180 um, slicers, six latches and divider
CWCKB180  CKB180  VSS 30f                                   $ 120 um to slicers and three latches, dummy route as CKB0's
CWCKB0N   CKB0N   VSS 2f
CWCKB180N CKB180N VSS 2f
CWCK2     CK2     VSS 45f                                   $ 300 um of Metal2 along six demuxes
CWCK2B    CK2B    VSS 45f
CWCK250   CK250   VSS 45f
CWCK4B    CK4B    VSS 45f

* decisions to the demuxes
CWS0HI     S0HI     VSS 5f                                  $ 30 um, slicer to latch
CWS0MID    S0MID    VSS 5f
CWS0LO     S0LO     VSS 5f
CWS180HI   S180HI   VSS 5f
CWS180MID  S180MID  VSS 5f
CWS180LO   S180LO   VSS 5f
CWQ180HI   Q180HI   VSS 3f                                  $ 20 um between the two 180 degree latches
CWQ180MID  Q180MID  VSS 3f
CWQ180LO   Q180LO   VSS 3f
CWR0HI     R0HI     VSS 8f                                  $ 50 um, latch to demux
CWR0MID    R0MID    VSS 8f
CWR0LO     R0LO     VSS 8f
CWR180HI   R180HI   VSS 8f
CWR180MID  R180MID  VSS 8f
CWR180LO   R180LO   VSS 8f

.ends rx_lane
