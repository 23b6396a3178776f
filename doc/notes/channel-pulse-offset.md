# Channel pulse response offset from the coupling capacitors

## 1. Cause

The 100 nF coupling capacitors place a zero at DC in the transfer from the transmitter to the receiver pads. The pulse response is the inverse FFT of that transfer on a finite window. When the DC bin holds the true zero, the periodic result has a mean of zero, and every sample is offset by the pulse area divided by the window length. Compared with a 16 ns ngspice transient of the committed stripline ladder at commit aaf784c (linear ladder, so no corner applies), the error is 3.8 % of the pulse peak on a 20 ns window and 1.9 % on a 40 ns window. The limit is 1 %.

## 2. Fix

The coupling corner is about 16 kHz (100 nF a side, 100 ohm at each end). It lies far below the first frequency bin, so the DC bin takes the gain with the capacitors shorted. The remaining error against the same run is 0.11 % of the peak on both windows. The slow droop through the capacitors is left out of the pulse response. For a 1 V pulse of one UI it is about 25 uV.
