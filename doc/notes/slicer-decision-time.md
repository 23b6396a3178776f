# slicer: decision time over 300 ps

## 1. Failure

The decision must settle at OUTP within 300 ps of the CLK rise for ±2 mV at every corner and input common mode. The complementary slicer settles in about 400 to 520 ps at tt with ±2 mV from stiff sources, and at ss_cold it does not resolve ±2 mV at CM 0.22 V or 0.70 V before CLK falls, so the SR latch is left between the rails (slicer bench, schematic). The figures of every corner are in the slicer datasheet table of the final report of this block.

## 2. Cause

Both input stages release the latch with its outputs near 0.55 V, where the NMOS half of the latch is barely on at the slow corners, so the latch regenerates with a time constant of about 40 ps at tt. The PMOS-stage supply devices add a third PMOS in series with the latch pull-up. At the ends of the range only one input stage conducts, and at ss_cold that stage has VGS near its threshold.

## 3. Present state

The latch devices and supply switches were widened, the NMOS stage was clocked from CLK without the delayed copy, and the PMOS diode loads were widened to lower the supply gate level, which took about 70 ps off at tt. The remaining options are a latch whose outputs start at mid supply, a preamplifier ahead of the latch, or a larger input device area with the kickback that follows. None of them is done yet.
