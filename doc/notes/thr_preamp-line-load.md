# thr_preamp: the middle preamp loads its threshold line

## 1. Failure

With the three preamps in place of the slicers as thr_dac's load, the DAC's worst tap error at ss_cold rose from 0.39 to 1.83 LSB against the 1 LSB of the dac_linearity row, and the MID output lay 44.1 mV from its string tap (thr_dac bench, ss_cold, schematic, decode_mv). The preamp bench had already found the DAC's outputs off their nominal levels by 9 mV at tt and 40 mV at ss_cold at MID, and corrected its own codes for it.

## 2. Cause

thr_preamp_mid divides SIG and VTH_MID by 0.75 with compensated rppd and cap_cmim dividers of 25 over 75 kohm. The VTH side draws about 5 µA of DC current from VTH_MID, which reaches the rppd string through two transmission gates of the tap selector. The drop across the gates moves the output, and the current taken from the middle of the string bends it. HI and LO take no DC current, because their lines reach only MOS gates.

## 3. Fix

The lane bench no longer assumes the string's own transfer. It measures each threshold line with the preamps in place at codes 0 and 63 and moves each trained code to the one whose loaded level lies nearest the trained threshold, as adaptation finds it on silicon (model/blocks.py, `loaded_code`). The circuit fix is a VTH-side divider of about ten times the resistance, built from series copies of the SIG side's own resistors so that the two ratios stay equal, which brings the line current to about 0.5 µA. It was started and is not in the lane yet, so dac_linearity stays in the pending list.
