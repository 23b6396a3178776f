# slicer: trim step too coarse on the latch outputs

## 1. Failure

The offset trim must move the threshold by about 2 mV a code. With MOS-gate trim capacitors on the latch outputs LP and LN, the smallest unit (a 0.15 µm by 0.13 µm PMOS gate behind two minimum switches) moved the threshold by about 14 mV at CM 0.45 V and tt (stiff sources, thresholds found by bisection). The same units on the PMOS-stage drains moved it by about 24 mV a code, and on the NMOS-stage drains by only 0.3 mV, with the wrong sign, because the PMOS stage decides at 0.45 V.

## 2. Cause

The latch outputs start their race from a difference of a few millivolts, so a fraction of a femtofarad on one side decides it. The NMOS-stage drains only act where the NMOS pair conducts, which is the upper part of the range.

## 3. Fix

Each trim bit now adds a small pull-down current on LP (positive code) or LN (negative code) while the latch evaluates, in place of a capacitance. The unit is an NMOS of 0.15 µm by 1.5 µm switched by its TRIM bit, in series with a shared sign switch (TRIM5 for LN, its complement for LP). Bit k uses 2^k fingers of the same unit, so the bit weights are binary by construction. Pulling LP down delays its rise and raises the threshold, which gives the positive sign required for codes with TRIM5 low.

## 4. Results

The slicer testbench finds the thresholds at codes 0, +8, +31 and −31 (CM 0.45 V) by bisection over ±150 mV. The step below is the shift from code 0 to +8 divided by 8, and the range is the smaller of the two shifts at ±31.

| Corner | trim_lsb_mv | trim_range_mv |
|---|---|---|
| tt | 2.05 | > 147 (search limit) |
| ss_hot | 1.17 | > 146 (search limit) |
| ss_cold | 18.75 | > 149 (search limit) |
| ff_cold | 2.05 | > 147 (search limit) |

The step grows at high codes, so the range is much wider than 31 steps of 2 mV. Monotonic order has not been checked code by code.

## 5. Open points

The step at ss_cold is about nine times the step at tt and does not meet the 1.5 to 3 mV limit, and the step at ss_hot is below it. The trim devices have their full gate drive at every corner, while the latch devices that they compete with are close to threshold at ss_cold, so the trim current grows relative to the latch current there. Trim units that track the latch, for example PMOS units from the latch tail onto the opposite output, or a switched width imbalance in the input pairs, are the candidates.
