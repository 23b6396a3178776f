# slicer: trim sign bit moved the threshold by two codes

## 1. Failure

With the first capacitive trim, code "−0" (TRIM5 high, magnitude 0) sat 5.0 mV above code 0 at the slicer's inputs, so every negative code was two LSB too high and the step from 0 to −1 went the wrong way (scratch deck, one slicer with its 180 degree partner behind 2 kΩ sources at 0.8 V common mode, tt, schematic). The table gives the thresholds at the slicer's inputs.

| Code | −4 | −3 | −2 | −1 | 0 | +1 | +2 | +3 | +4 |
|---|---|---|---|---|---|---|---|---|---|
| Threshold (mV) | −7.47 | −4.95 | −2.54 | −0.14 | −2.56 | 0.01 | 2.42 | 4.82 | 7.34 |

## 2. Cause

Each trim bit is an NMOS gate on DP or DN whose channel node Z is the output of a NAND of the bit and the sign of its side. The NAND's pull-ups were all 0.3 µm, while the largest bit has 16 fingers, so Z followed the 1 V swing of its integrating node through the gate overlap with a time constant of about 60 ps. A side whose sign is not selected has both pull-ups on and the other side only one, so the two sides' unused bits loaded DP and DN differently, and the difference changed with the sign alone.

## 3. Fix

The pull-ups of bit i are 2^i fingers like the rest of the bit, so every Z node is equally stiff. Code −0 and code 0 then gave the same threshold (−0.07 mV), and codes ±1 and ±2 gave +2.35, −2.28, +4.63 and −4.69 mV (same deck and corner).
