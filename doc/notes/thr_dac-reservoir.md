# thr_dac: output reservoirs and the wake

## 1. Failure

VZERO moves between idle and running, because zero_replica's mirror currents are off in idle and its load alone sets the level. The step is 20 mV at tt, 21 mV at ss_hot, 54 mV at ss_cold and 9 mV at ff_cold (operating points of zero_replica with EN low and high, schematic). The thresholds must follow it. With 2 pF of cap_cmim on each output, kept from the earlier DAC's kick reservoirs, the thresholds came within 5 mV 57 ns after EN rose at tt, and HI was the last, because the upper half of the string hangs from the centre tap through its own resistance and the two tap switches.

## 2. Fix

The reservoirs were cut to about 0.3 pF. With the real slicer3 loads the kick ripple on the thresholds rose from 0.25 mV to between 0.8 and 1.4 mV peak to peak, and the thresholds settle within 5 mV 9.7 ns after EN rises at tt and 19.2 ns at ss_cold (thr_dac bench with zero_replica and both slicer3, schematic). At 0.5 pF ss_cold took 23 ns.
