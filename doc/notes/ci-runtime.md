# CI: sign-off run time with the StrongARM lane

## 1. Failure

With the two-edge aperture run the lane places its clock and runs its transient at tt, ss_hot and ss_cold, and the whole sign-off run no longer fits the 120 minutes that CI allows on 8 cores. In the clean-clone run at commit 09c1152 the tests took about 2 minutes and `signoff run` began 2 minutes after `.ci/run`. The four lane corners started together. Each spent about 16 minutes on the front-end, pulse, calibration and training runs and about 30 minutes on its two aperture transients, and the three lanes that ran began their 126.5 ns transient about 47 minutes in, at about 2.5 simulated ns a minute. The model bench took 8 to 11 minutes a sample over its 16 samples and the offset bench 2 to 6 minutes a sample over its 32, side by side with the lanes, so the machine ran 11 to 16 simulations on 8 cores throughout. The slicer bench, which now takes about 35 CPU minutes a corner, started about 85 minutes into the run. The lanes ended after about 100 minutes, close to their own 110-minute limit, and `.ci/run` took 7,487 s in all.

## 2. Cause

Every transient of the lane evaluates about 1,850 PSP transistors at each time point. A 12 ns profile of the aperture deck at tt (ngspice `rusage`, schematic) spent 75 of 99 s in matrix load, 14 s in factoring with Sparse 1.3 and 8 s with KLU, at 79 time points a nanosecond, so neither the solver nor the 20 ps step limit sets the cost. The demuxes, the divider and the retime latches are 18 % of it. The sample counts of the model bench (8 at each slow corner) and the offset bench (8 at every corner) are locked.

## 3. Next steps

The aperture run needs 67 cycles because SIG's slow edge crosses LO, MID and HI up to 300 ps apart after the instant at which it is aimed. Aiming one short sweep at each threshold, or a coarse sweep followed by a fine one about the instants found, would cut its two transients to about a third. The model bench repeats the front-end runs for each mismatch sample; how far mismatch moves the pulse and the DC transfer has not been measured, and if it is small against the margin those runs could be shared by the samples of a corner. The order of the benches in the configuration sets when the slicer bench starts, so the longest benches should be listed first.
