# thr_dac: slicer kickback

## 1. Failure

Each threshold drives the INN devices of two StrongARM slicers clocked at 1 GHz in opposite phases. With 0.7 pF of cap_cmim on each output, the charge of every clock edge left 11 to 15 mV peak to peak on the thresholds (thr_dac testbench, tt and ss_cold, schematic). The eye at SIG is about 50 mV, so the ripple must stay below about 3 mV.

## 2. Fix

The decoupling capacitor on each output is now a 48 µm × 48 µm cap_cmim (about 3.5 pF). The kick charge is fixed per edge, so the ripple falls in proportion, and the tap resistance of up to about 1.5 kΩ keeps the capacitor from being refilled within one period. The larger capacitors add charge that the string must deliver after EN rises.

## 3. Measurement

The ripple figure (kick_ripple_mv) is the largest peak-to-peak value of the three thresholds over one clock period (78 to 79 ns), so that a threshold that is still settling is not counted as ripple.

## 4. Later change

The rewritten DAC keeps its thresholds biased through idle, and its outputs must follow VZERO's step at wake, so its reservoirs are 0.3 pF (doc/notes/thr_dac-reservoir.md). The ripple was measured again with both slicer3 as the load and VZERO from zero_replica.
