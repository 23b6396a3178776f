# Lane: slicer aperture after the clock edge

## 1. Failure

With the DAC settled and the decode mended, the tt lane gave 2 bit errors in 136 symbols, both LO decisions of a level-1 symbol after a run of top symbols (lane bench, schematic). The clock was placed so that it crossed VDD/2 at the slicers at the model's sampling instant, where the eyes at SIG peak (49.7, 56.3 and 63.0 mV for LO, MID and HI) and from which they close by about 1 mV/ps. Read against SIG and the thresholds, the LO decisions of both phases are consistent only with sampling 35 to 40 ps after the clock edge, where the LO eye is 39 mV and the two failing symbols had already crossed the threshold.

## 2. Fix

The lane script measures each slicer's sampling instant at its corner. Three slicer3, each behind its own clk_buf, see a 1 mV/ps step across one threshold that moves 5 ps later every clock cycle, and the instant lies where the decision turns from 1 to 0. At tt the instants are 49, 40 and 20 ps for LO, MID and HI, at ss_hot 75, 60 and 41 ps and at ss_cold 59, -16 and 20 ps, so the sweep is centred on the clock delay that the lane measures at its corner. The clock is placed earlier by the mean of the three. The tt lane then gave 0 bit errors in 136 symbols (272 bits), with the smallest eye at SIG 48.6 mV (CI run at commit fc4d996).

## 3. Sweep window

The first sweep ran from 100 ps before to 150 ps after the bench clock's edge. At ss_hot the clock buffer adds 82 ps, so the window ended 65 ps after the clock reached the slicers, before the LO slicer's instant, and the lane stopped with an error (whole sign-off run at commit 6626440). The sweep is now centred on the clock delay that the lane has measured at its corner.
