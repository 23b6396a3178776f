# thr_dac: replacement of the first DAC

## 1. Failure

The first DAC switched its string and reference off in idle and held its centre with a fast amplifier and a slow integrator. After wake its thresholds needed about 65 ns to come within 5 mV (thr_dac bench, ideal VZERO), and in the lane they were still ramping 100 ns after wake, so the tt lane gave 120 bit errors in 136 symbols (doc/notes/lane-dac-wake.md). Its fast amplifier carried the difference between the top source and the bottom sink as a DC current into the centre tap, so the two halves of the string ran at different currents and the INL reached 1.75 LSB at ss_hot. It held 734 MOS devices in a file of 973 lines written by a generator that was never committed.

## 2. Fix

The DAC was rewritten. It stays biased through idle, about 0.34 mW at tt, and zero_replica's load stays on, so the thresholds only follow VZERO's own move at wake. The whole string carries the one current of its top source, and the servo sets only the bottom sink, so every step is the same (doc/notes/thr_dac-servo-offset.md). The tap selector is written as small private subcircuits, a transmission gate, a three-bit decoder, a group of eight and a two-level selector, with two gates in each path (doc/notes/thr_dac-switch-path.md). The output reservoirs are 0.3 pF (doc/notes/thr_dac-reservoir.md).
