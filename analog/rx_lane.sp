* ==============================================================================
* rx_lane.sp  Empyx PAM4 receive lane, one lane
* ==============================================================================
.subckt rx_lane PADP PADN CK0 CK180 IDLE SHORT RSTB
+ TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24
+ TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12
+ TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE17 CODE16 CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ D23 D22 D21 D20 D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ CK250 VDD VSS

* idle to enable
XMENP EN IDLE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      $ drives every block's EN, about 150 fF
XMENN EN IDLE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* front end and references
XAFE PADP PADN SHORT SIG VBN VKEEP EN VDD VSS afe
XBIAS VBN VKEEP VDD VSS bias_gen
XZERO VZERO EN VDD VSS zero_replica
XDAC VZERO CODE17 CODE16 CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VTH_HI VTH_MID VTH_LO EN VDD VSS thr_dac

* clock buffers
XCB0 CK0 EN CKB0 CKB0N VDD VSS clk_buf
XCB180 CK180 EN CKB180 CKB180N VDD VSS clk_buf

* slicers, 0 and 180 degrees
XS0 SIG VTH_HI VTH_MID VTH_LO CKB0
+ TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 S0HI S0MID S0LO VDD VSS slicer3
XS180 SIG VTH_HI VTH_MID VTH_LO CKB180
+ TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24
+ TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 S180HI S180MID S180LO VDD VSS slicer3

* clock load dummy, 180 degrees
* CKB0 also drives clk_div and three retime latches, so the 180 degree buffer
* gets the same gate area (8.55 um NMOS, 7.95 um PMOS) and wire as a dummy.
XMDLN VSS CKB180 VSS VSS sg13_lv_nmos w=8.6u l=0.13u ng=4   $ clk_div 6.15 um and latches 2.4 um of NMOS gate
XMDLP VDD CKB180 VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4   $ clk_div 1.95 um and latches 6 um of PMOS gate

* retiming of the 0 degree decisions
XRLO S0LO CKB0 R0LO VDD VSS retime_latch
XRMID S0MID CKB0 R0MID VDD VSS retime_latch
XRHI S0HI CKB0 R0HI VDD VSS retime_latch

* divider and demuxes
XDIV CKB0 EN RSTB CK2 CK2B CK250 CK4B VDD VSS clk_div
XDM0 R0LO CK2 CK2B CK250 CK4B D3 D2 D1 D0 VDD VSS demux4
XDM1 R0MID CK2 CK2B CK250 CK4B D7 D6 D5 D4 VDD VSS demux4
XDM2 R0HI CK2 CK2B CK250 CK4B D11 D10 D9 D8 VDD VSS demux4
XDM3 S180LO CK2 CK2B CK250 CK4B D15 D14 D13 D12 VDD VSS demux4
XDM4 S180MID CK2 CK2B CK250 CK4B D19 D18 D17 D16 VDD VSS demux4
XDM5 S180HI CK2 CK2B CK250 CK4B D23 D22 D21 D20 VDD VSS demux4

* wire loads
CWEN EN VSS 60f                                             $ 400 um of Metal2 to every block
CWSIG SIG VSS 30f                                           $ 200 um of Metal3, afe to both slicer3
CWVZERO VZERO VSS 10f                                       $ 60 um, replica to DAC
CWVTHHI VTH_HI VSS 25f                                      $ 150 um of Metal3 to both slicer3
CWVTHMID VTH_MID VSS 25f
CWVTHLO VTH_LO VSS 25f
CWCKB0 CKB0 VSS 25f                                         $ 150 um, slicers, latches and divider
CWCKB180 CKB180 VSS 25f                                     $ 100 um to the slicers, dummy route as CKB0's
CWCKB0N CKB0N VSS 2f
CWCKB180N CKB180N VSS 2f
CWS0HI S0HI VSS 5f                                          $ 30 um, slicer to latch
CWS0MID S0MID VSS 5f
CWS0LO S0LO VSS 5f
CWR0HI R0HI VSS 8f                                          $ 50 um, latch to demux
CWR0MID R0MID VSS 8f
CWR0LO R0LO VSS 8f
CWS180HI S180HI VSS 8f                                      $ 50 um, slicer to demux
CWS180MID S180MID VSS 8f
CWS180LO S180LO VSS 8f
CWCK2 CK2 VSS 45f                                           $ 300 um of Metal2 along six demuxes
CWCK2B CK2B VSS 45f
CWCK250 CK250 VSS 45f
CWCK4B CK4B VSS 45f
CWVBN VBN VSS 30f                                           $ 200 um, bias to afe
CWVKEEP VKEEP VSS 30f
.ends rx_lane
