# thr_preamp: the middle preamp loads its threshold line

## 1. Failure

With the three preamps in place of the slicers as thr_dac's load, the DAC's worst tap error at ss_cold rose from 0.39 to 1.83 LSB against the 1 LSB of the dac_linearity row, and the MID output lay 44.1 mV from its string tap (thr_dac bench, ss_cold, schematic, decode_mv). The preamp bench had already found the DAC's outputs off their nominal levels by 9 mV at tt and 40 mV at ss_cold at MID, and corrected its own codes for it.

## 2. Cause

thr_preamp_mid divides SIG and VTH_MID by 0.75 with compensated rppd and cap_cmim dividers of 25 over 75 kohm. The VTH side draws about 5 µA of DC current from VTH_MID, which reaches the rppd string through two transmission gates of the tap selector. The drop across the gates moves the output, and the current taken from the middle of the string bends it. HI and LO take no DC current, because their lines reach only MOS gates.

## 3. Fix in the lane bench

The lane bench no longer assumes the string's own transfer. It measures each threshold line with the preamps in place at codes 0 and 63, and it moves each trained code to the one whose loaded level lies nearest the trained threshold, as adaptation finds it on silicon (model/blocks.py, `loaded_code`). This keeps the lane's thresholds where the model put them, and it leaves the row unmet.

## 4. Circuit fix tried

A VTH-side divider of ten times the resistance was built from ten series copies of each SIG-side resistor, so that heads and contacts scale with the bodies and the two DC ratios stay equal. A ratio error between the two sides is an input offset that calibration cannot see, because CAL ties the two divided nodes together. The upper capacitor was raised to about 290 fF for the least error at the tap after a step on VTH, because the resistors' own capacitance (about 180 fF along the two legs) no longer lets one capacitor hold the ratio at every frequency. The table below gives the thr_dac bench with it (schematic, outside the lane).

| Corner | Divider, MID reservoir | dac_linearity | decode_mv | dac_settle |
|---|---|---|---|---|
| ss_cold | 100 kohm, 0.3 pF (the lane's) | 1.83 LSB | 44.1 | 18.7 ns |
| ss_cold | 1 Mohm, 0.3 pF | 0.56 LSB | 5.7 | 21.7 ns |
| ss_cold | 1 Mohm, 0.15 pF | 0.56 LSB | 5.7 | 19.3 ns |
| tt | 1 Mohm, 0.15 pF | 0.08 LSB | 1.0 | 15.6 ns |

The line current falls from 5.1 to 0.51 µA and every preamp row stays met at the four corners. The tap's time constant grows from about 3 ns to 81 ns, so the step that the tail node couples into the tap through the pair's gate when EN rises leaves the MID threshold about 9 mV off at SIG 50 ns after wake (scratch deck at ss_cold, schematic). The lane's wake at ss_cold has not been run with it, so the change is not in the lane. A tap buffered against the tail's step, or a divider whose tap is reset at wake, are the next attempts.
