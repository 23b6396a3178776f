# slicer: SR latch load kept a memory of the last decision

## 1. Failure

With the SR latch's inputs on the NAND devices next to ground, the threshold still depended on the previous decision: 4.03 mV after a one and 1.54 mV after a zero at the slicer's inputs, 2.5 mV apart, or about 1.2 mV at SIG behind a preamp gain of 2 (scratch deck, one slicer with its 180 degree partner behind 2 kΩ sources at 0.8 V common mode, a first decision at ±25 mV before the one tested, tt, schematic).

## 2. Cause

The set device of each NAND is a PMOS whose gate is XA or XB. While its output is high it turns on in triode as the X node falls and presents its whole channel, while its output is low it is saturated and presents about two thirds of it. The X node of the side that decided last was therefore the lighter one.

## 3. Fix

A PMOS of a third of the set device's width is placed with its gate on each X node and its source and drain on the other output. The sum of the two channel loads on each X node is then the same in both states. With the stiffer trim pull-ups also in place, the memory fell to the 0.15 mV resolution of the search (0.07 mV after a one, −0.07 mV after a zero, same deck and corner). The extra gate also couples the falling X node to the output that must fall.
