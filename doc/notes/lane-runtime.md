# Lane: transient run time

## 1. Failure

The first transistor lane held 2,224 transistors and its transient ran at about 20 CPU seconds a simulated nanosecond at tt, so 115 ns took 40 minutes. A second run, with other simulations sharing the machine, stopped at the script's 40 minute limit. The run time per step is almost all device evaluation of the PSP models (23 ms an iteration, 3.5 iterations a time point). The threshold DAC's tap trees (734 devices) and the six demux4 cells (792) were two thirds of the devices.

## 2. Fix

demux4 went from 132 to 64 transistors with C2MOS latches, the slicer from 75 to 53, and the window in which symbols are compared starts 20 ns after wake instead of 30, so the lane is 1,692 transistors and 102 ns long. The lane bench allows 80 minutes and the transient 70. The DAC is still the largest block.
