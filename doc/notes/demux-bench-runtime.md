# demux bench: run time with six demux4 cells

## 1. Failure

The first demux bench loaded the divider with six complete demux4 cells. At tt it had not finished 60 ns of transient after 12 CPU minutes and was stopped, which is far beyond a block bench run at four corners.

## 2. Fix

The bench now holds one demux4 and stands in for the other five with the capacitance that one cell presents on each clock pin. That capacitance was taken from the average pin current of one demux4 at tt (demux bench, schematic), as 3.4 fF on CK2 and CK2B and 6.5 to 7.0 fF on CK4 and CK4B. Five cells of the first demux4 gave 17 fF on each CK2 line and 33 fF on each CK4 line, and a corner ran in about 90 s. The leaner demux4 of "demux4: device count against the lane simulation budget" presents less, and the bench now carries 12, 10, 23 and 25 fF on CK2, CK2B, CK4 and CK4B, five times the largest value of each pin over the corners.

## 3. Caveat

The stand-in is a fixed capacitance at every corner. It covers the largest pin charge measured at tt and ff_cold; the slow corners were not measured.
