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

* wire loads
CWINP_HI   INP_HI   VSS 3f  $ 20 um of Metal3 from the cell edge
CWINN_HI   INN_HI   VSS 3f  $ 20 um of Metal3 from the cell edge
CWINP_MID  INP_MID  VSS 3f  $ 20 um of Metal3 from the cell edge
CWINN_MID  INN_MID  VSS 3f  $ 20 um of Metal3 from the cell edge
CWINP_LO   INP_LO   VSS 3f  $ 20 um of Metal3 from the cell edge
CWINN_LO   INN_LO   VSS 3f  $ 20 um of Metal3 from the cell edge
CWCLK      CLK      VSS 9f  $ 60 um of Metal3 along the three clock pins
CWOUT_HI   OUT_HI   VSS 3f  $ 20 um of Metal2 to the cell edge
CWOUT_MID  OUT_MID  VSS 3f  $ 20 um of Metal2 to the cell edge
CWOUT_LO   OUT_LO   VSS 3f  $ 20 um of Metal2 to the cell edge
CWOUTN_HI  OUTN_HI  VSS 3f  $ unused output, stub as long as OUT_HI
CWOUTN_MID OUTN_MID VSS 3f  $ unused output, stub as long as OUT_MID
CWOUTN_LO  OUTN_LO  VSS 3f  $ unused output, stub as long as OUT_LO

* trim lines, static
CWTRIM17   TRIM17   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM16   TRIM16   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM15   TRIM15   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM14   TRIM14   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM13   TRIM13   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM12   TRIM12   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM11   TRIM11   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM10   TRIM10   VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM9    TRIM9    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM8    TRIM8    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM7    TRIM7    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM6    TRIM6    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM5    TRIM5    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM4    TRIM4    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM3    TRIM3    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM2    TRIM2    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM1    TRIM1    VSS 2f  $ 15 um of Metal2 from the cell edge
CWTRIM0    TRIM0    VSS 2f  $ 15 um of Metal2 from the cell edge

.ends slicer3
