* ==============================================================================
* afe.sp  Receive front end from the pads to SIG
* ==============================================================================
.subckt afe PADP PADN SHORT SIG VBN VKEEP EN VDD VSS

* pads
XPADP  PADP VDD  VSS rx_pad
XPADN  PADN VDD  VSS rx_pad

* calibration short
XSHORT PADP PADN SHORT VSS cal_short

* termination and bias
XBIAS  VBCG EN VDD VSS cg_bias
XTERM  PADP PADN CGP CGN VBCG VKEEP EN VDD VSS cg_term

* gain and difference
XCTLE  CGP CGN CTP CTN VBN EN VSS ctle
XMIRR  CTP CTN SIG EN VDD VSS mirror_diff

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
CWPADP  PADP  VSS  5f     $ 40 um of Metal5, pad to termination
CWPADN  PADN  VSS  5f     $ 40 um of Metal5, pad to termination
CWSHORT SHORT VSS  4f     $ 50 um of Metal2 from the logic
CWVBCG  VBCG  VSS  6f     $ 60 um of Metal2 to both CG gates
CWCGP   CGP   VSS  4f     $ 40 um of Metal3 to the ctle
CWCGN   CGN   VSS  4f     $ 40 um of Metal3 to the ctle
CWCTP   CTP   VSS  4f     $ 40 um of Metal3 to the mirror
CWCTN   CTN   VSS  4f     $ 40 um of Metal3 to the mirror
CWSIG   SIG   VSS  2f     $ 20 um of Metal3 to the block edge
CWVBN   VBN   VSS  10f    $ 100 um of Metal2 from bias_gen
CWVKEEP VKEEP VSS  10f    $ 100 um of Metal2 from bias_gen
CWEN    EN    VSS  8f     $ 80 um of Metal2 to four blocks

.ends afe
