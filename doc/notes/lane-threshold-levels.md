# Lane: thresholds from the scaled DC levels

## 1. Failure

The first lane script scaled the front end's DC levels by the ratio of the main cursor to the DC gain (1.25 at tt) to predict the levels at the sampling instant. In the transistor run the outer levels at the sampling instant were 0.96 of the DC levels, not 1.25, so the LO and HI thresholds sat 45 to 50 mV outside the middle of their eyes (lane bench, tt, schematic). The small-signal peaking of the CTLE does not survive the large-signal swing.

## 2. Fix

The thresholds are now the midpoints of the four DC levels of SIG, read from the front end's DC transfer at the pads at the same corner. They came within 6 mV of the midpoints of the transistor levels at tt.
