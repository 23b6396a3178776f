# thr_preamp: delay from SIG to the three outputs

## 1. Failure

In the first set of cells the HI preamp's delay from SIG to its outputs at 1 GHz was 68 ps at ss_cold against 114 ps (LO) and 117 ps (MID), a spread of 49 ps (preamp bench, ss_cold, schematic, 30 fF loads in place of the StrongARMs). The three slicers of a phase share one clock, so the HI slicer would sample its eye about 25 ps away from the other two wherever the clock is placed, against the 20 ps of finding R31.

## 2. Cause

LO and MID fold their PMOS pair through NMOS mirror diodes, so they have two poles, and the diode pole follows the tail current, which bias_gen lowers by almost half at ss_cold. HI has one pole, set by its load resistance and the StrongARM gates, which does not follow the current.

## 3. Fix and result

HI's loads were raised from 2.0 to 2.27 kΩ with its tail lowered from 3.25 to 2.75 times the bias_gen diode, which lowers its bandwidth toward that of the folded cells and raises its gain. With the StrongARMs of branch `slicer` as the load, the spread was 15 ps at tt and 28 ps at ss_cold (preamp bench, schematic, commit 5ed79ac). The degenerated mirrors that halved the LO and MID offset later slowed those two cells again, and the spread at commit ca6ce2d is 22 ps at tt, 30 ps at ss_hot, 34 ps at ss_cold and 16 ps at ff_cold. HI's bandwidth is then 1.59 GHz at ss_cold, close to the 1.5 GHz row, so it cannot be slowed further. The remaining spread at the cold slow corner is open. It can be closed with more tail current in LO and MID (about 0.1 mW for each 10 ps at ss_cold on the scratch deck), or by a clock placement that accounts for each threshold's delay.
