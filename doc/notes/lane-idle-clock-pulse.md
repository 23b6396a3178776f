# Lane: a clock pulse during idle breaks the alignment of D[23:0]

## 1. Failure

In CI's clean-clone run at commit 09c1152 the lane bench ran its transient at tt and ss_hot, printed the eye and the wake at the slicers, and then stopped with "the symbols at D[23:0] skip or repeat near symbol -11" (lane bench, schematic). At ss_cold the same analysis passed.

## 2. Cause

CKB0 and CKB180 each carry one pulse about 1 ns into the run at tt, while IDLE is still high, and then stay low until the clocks restart about 2 ns after wake. The demux analysis took every CKB0 rise of the run as a possible cause of a capture, so the first capture after wake was traced to that lone pulse, and its 180 degree symbol was numbered from it. Why clk_buf passes that first edge in idle at tt and ss_hot and not at ss_cold has not been investigated.

## 3. Fix

The demux analysis takes only the CKB0 rises after IDLE falls, as the slicer analysis already did. The figures after the eye at tt and ss_hot were then computed from that run's own waveforms with the mended analysis (a scratch script that calls the lane bench's own functions, not a lane run): 0 bit errors in 144 symbols on D[23:0] at both corners, wake 24.2 ns at tt and 26.3 ns at ss_hot, capture margin 436 and 408 ps, energy 4.51 and 3.59 pJ/bit, idle power 1.51 and 1.32 mW.
