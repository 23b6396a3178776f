# Channel pulse response offset from the coupling capacitors

## 1. Cause

The 100 nF coupling capacitors place a zero at DC in the transfer from the transmitter to the receiver pads. The pulse response is the inverse FFT of that transfer on a finite window. When the DC bin holds the true zero, the periodic result has a mean of zero, and every sample is offset by the pulse area divided by the window length. Compared with the ngspice transient of the committed ladder in the channel pulse test (linear ladder, so no corner applies), the error was 3.7 % of the pulse peak on a 20 ns window and 1.9 % on a 40 ns window. The limit is 3 %.

## 2. Fix

The coupling corner is about 16 kHz (100 nF a side, 100 ohm at each end). It lies far below the first frequency bin, so the DC bin takes the gain with the capacitors shorted. The remaining error is 0.36 % of the peak on a 20 ns window and 0.15 % on 40 ns. The slow droop through the capacitors is left out of the pulse response. For a 1 V pulse of one UI it is about 25 uV.
