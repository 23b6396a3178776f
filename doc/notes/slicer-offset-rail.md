# Offset bench: an undecided slicer at ss_cold sample 8

## 1. Failure

In CI's clean-clone run at commit 09c1152 the offset bench printed no figure for ss_cold sample 8, because one decision was between 20 % and 80 % of VDD when it was read, and the deck then trusts none of its searches (offset bench, schematic). The model bench's sample 8 at ss_cold runs the same deck on the same draw and stopped for the same reason, so margin_slow has 7 values at ss_cold. The other 31 samples give a worst residual of 3.39 mV.

## 2. Cause

The deck's log shows the searches of that sample closing within 2 µV of a flip (mid180 at -0.001 mV, lo180 at -0.0019 mV at SIG). A StrongARM at ss_cold with that little input is expected to resolve slowly, and the read comes at a fixed time after the clock. The waveform of the undecided read has not been looked at, so which slicer it was, and whether it settled later, is not confirmed.

## 3. Next step

Read that decision's waveform. If it settles after the read, a read later in the cycle or a bisection whose last step is never closer than the search's resolution would keep the sample. The offset_residual row stays pending until then.
