# lane: small-signal pulse with a negative 0 Hz bin

## 1. Failure

The first lane run on the physical stripline (tt, schematic, front end and slicers as on the previous channel) stopped in training: the logic ended in FAIL in ADAPT with the HI and LO cause bits. The lane's small-signal model printed a DC gain of −0.061 and a peak-distortion eye of −93.5 mV.

## 2. Cause

The lane's pulse is an inverse FFT over a 20 ns window, and its 0 Hz bin copied the real part of the first AC point at 50 MHz, because the coupling corner lies far below it. The stripline delays the signal by 5.6 ns, which turns the phase at 50 MHz by about 100 degrees, so the real part was negative. The whole pulse was offset by it, and the SIG levels that the logic trained on were scaled by the inverse of that gain.

## 3. Fix

The 0 Hz bin took the magnitude of the first AC point, and the same run then gave a DC gain of 0.281, a peak-distortion eye of 71.2 mV and trained codes within one code of the model's eye centres. The lane now places its clock and trains on the full-swing pulse with its AC tail, whose 0 Hz point comes from the operating point, as the model bench does, so the 20 ns small-signal pulse was removed.
