# Lane: thermometer decode of comparison results

## 1. Failure

With the rewritten DAC settled 15 ns after wake, the tt lane still reported 108 bit errors in 136 symbols and no wake time (lane bench, schematic). Read against SIG and the thresholds, the six slicers had decided 424 of 426 comparisons correctly, and every D line matched the symbol sent 7 to 14 symbols earlier. The received symbols held only the levels 0 and 1.

## 2. Cause

`level_from_thermometer` summed the three decisions as given. The lane passes comparison results, which are numpy booleans, and their sum is a logical or, so every level above 0 decoded as 1. The known-answer tests used integers only. The bit-error counts of the earlier lane runs (doc/notes/lane-dac-wake.md, doc/notes/lane-sampling-phase.md) carry the same fault, although the threshold drift and the sampling phase that they describe were seen in the waveforms and are real.

## 3. Fix

The decisions are converted to integers before they are summed, and a test decodes comparison results of known levels.
