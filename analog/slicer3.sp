* ==============================================================================
* slicer3.sp  Three StrongARM slicers of one clock phase
* ==============================================================================
.subckt slicer3 INP_HI INN_HI INP_MID INN_MID INP_LO INN_LO CLK
+ TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OUT_HI OUT_MID OUT_LO VDD VSS

* slicers
XSHI  INP_HI  INN_HI  CLK OUT_HI  OUTN_HI  TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 VDD VSS slicer
XSMID INP_MID INN_MID CLK OUT_MID OUTN_MID TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 VDD VSS slicer
XSLO  INP_LO  INN_LO  CLK OUT_LO  OUTN_LO  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS slicer

.ends slicer3
