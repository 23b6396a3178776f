# Lane: thresholds still moving at the end of the run

## 1. Failure

The lane run at tt gave 120 bit errors in 136 symbols, although the eye at SIG was 49 mV and the link model agreed with it within 5.2 % (lane bench, tt, schematic, thresholds from the front end's DC transfer, zero trims). The slicers never settled to correct decisions after wake.

## 2. Cause

In idle the DAC string is off and VZERO collapses with zero_replica, so every threshold starts near 0 V. After IDLE falls, VZERO settles within about 10 ns, but the three DAC outputs rise slowly through the tap trees into 3.5 pF of decoupling each, and then overshoot as the centre servo's integrator unwinds. The table gives the thresholds of the tt run against their targets (VTH_LO 0.299 V, VTH_MID 0.460 V, VTH_HI 0.629 V).

| Time after start | VZERO | VTH_LO | VTH_MID | VTH_HI |
|---|---|---|---|---|
| 20 ns | 0.459 V | 0.068 V | 0.162 V | 0.266 V |
| 40 ns | 0.460 V | 0.165 V | 0.312 V | 0.439 V |
| 60 ns | 0.459 V | 0.237 V | 0.403 V | 0.540 V |
| 80 ns | 0.459 V | 0.300 V | 0.473 V | 0.613 V |
| 100 ns | 0.459 V | 0.354 V | 0.529 V | 0.674 V |

The DAC's own bench drives VZERO from an ideal 0.45 V, so it showed a 62 ns settling time but not this interaction.

## 3. Fix

The DAC was rewritten (doc/notes/thr_dac-open-items.md). It stays biased through idle, zero_replica's load holds VZERO near its running level, and the thresholds only follow VZERO's own step at wake. In the lane at tt the thresholds are within 1 mV of their final values 15 ns after IDLE falls. The error count above was also inflated by a decode fault in the lane script (doc/notes/lane-thermometer-decode.md).

## 4. Wake figure on D[23:0]

The wake figure is taken on D[23:0], where the logic reads the lane (findings R25, R32 and R39). The transmitter sends from 4 ns before IDLE falls, RSTB stays high for the whole run as it does through idle after the first bring-up, so the divider resumes from the phase that it held, and the run starts from the idle operating point. Each symbol on D[23:0] is named by the clocks alone. The CK2 edge after CKB0 rise n captures the 0° decision of rise n − 1 and the 180° decision that followed rise n − 2, Q(i) of a demux4 holds the capture made 6 − i CK2 edges before the CK250 fall at which the logic reads it, and the symbol sampled at each clock edge follows from where the clock was placed. No alignment is searched after wake.

wake_ns is the time from IDLE crossing VDD/2 to the CK250 fall that brings the first symbol after which every symbol is right to the end of the check. At least 127 symbols must follow that one, otherwise the bench fails rather than print a figure. The bench also prints wake_slicers_ns, the same time taken to the sampling instants at the slicers, and clock_restart_0_ns and clock_restart_180_ns, the first rise of each phase's clock at the slicers after IDLE crosses VDD/2.
