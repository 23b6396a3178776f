# thr_preamp: offset of the LO and MID mirrors

## 1. Failure

The LO and MID preamps first folded their PMOS pair through plain NMOS mirrors (4 µm diodes, 8 µm outputs, 0.13 µm long). Twelve mismatch samples at tt (scratch deck with bias_gen, an ideal SIG source and two StrongARMs of branch `slicer` on each preamp, kit mismatch models, schematic) gave an input offset of 9.1 mV rms at SIG for LO and 12.2 mV rms for MID, against 3.6 mV rms for HI and the 3 to 5 mV that the matching plan allows. Calibration trims this offset out in both slicers of the threshold, so it adds to the trim range that each slicer needs.

## 2. Cause

The mirror devices are short and narrow so that the diode node stays fast, and their threshold mismatch (about 5.4 mV for a diode and 3.9 mV for an output device) is referred to SIG through gm of the diode over gm of the pair, which is close to 1 in weak inversion. MID divides it by the divider's 0.75 once more.

## 3. Fix

Each mirror device got a source resistor of about 2 / gm (1.75 kΩ for the diode, 0.7 kΩ for the 2.5 times wider output device), which takes about 50 to 85 mV and cuts the mirror's share of the offset by about half. A cap_cmim across each resistor, scaled with it, keeps the diode node's pole and holds the mirror ratio at every frequency. The same twelve samples then gave 4.8 mV rms (LO) and 6.1 mV rms (MID). The output device grew from 2 to 2.5 times the diode to win back the gain that the degenerated mirror loses.
