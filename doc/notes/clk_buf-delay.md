# clk_buf: delay of the first four-stage buffer

## 1. Failure

The first clk_buf passed the gated clock through four inverter stages after the gate. It gave 150 ps of delay and 45 ps edges at the slicer clock pins at tt (clk_buf bench, schematic, three slicers and 40 fF of latch, divider and wire load).

## 2. Fix

The gate became a NAND followed by one large inverter, with the enable retimed on the falling edge of CKIN ahead of it. The delay is 63 ps and the 10 to 90 % edge 40 ps at tt (clk_buf bench, schematic).
