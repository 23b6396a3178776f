# demux bench: run time with six demux4 cells

## 1. Failure

The first demux bench loaded the divider with six complete demux4 cells. At tt it had not finished 60 ns of transient after 12 CPU minutes and was stopped, which is far beyond a block bench run at four corners.

## 2. Fix

The bench now holds one demux4 and stands in for the other five with the capacitance that one cell presents on each clock pin. That capacitance was taken from the average pin current of one demux4 at tt (demux bench, schematic), as 3.4 fF on CK2 and CK2B and 6.5 to 7.0 fF on CK4 and CK4B. Five cells give 17 fF on each CK2 line and 33 fF on each CK4 line. A corner now runs in about 90 s.

## 3. Caveat

The pin capacitance is the tt value and is used unchanged at every corner. It was not measured at the other corners.
