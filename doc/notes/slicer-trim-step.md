# slicer: trim step too coarse on the latch outputs

## 1. Failure

The offset trim must move the threshold by about 2 mV a code. With MOS-gate trim capacitors on the latch outputs LP and LN, the smallest unit (a 0.15 µm by 0.13 µm PMOS gate behind two minimum switches) moved the threshold by about 14 mV at CM 0.45 V and tt (stiff sources, thresholds found by bisection). The same units on the PMOS-stage drains moved it by about 24 mV a code, and on the NMOS-stage drains by only 0.3 mV, with the wrong sign, because the PMOS stage decides at 0.45 V.

## 2. Cause

The latch outputs start their race from a difference of a few millivolts, so a fraction of a femtofarad on one side decides it. The NMOS-stage drains only act where the NMOS pair conducts, which is the upper part of the range.

## 3. Present state

Each trim bit now switches only the source junction of its sign switch onto LP or LN, which is the smallest capacitance the kit gives. Codes +2, +4, +8 and −8 moved the threshold by +15.8, +27.9, +47.1 and −42.8 mV at tt (same conditions), so the step is still about three times too large and compresses at high codes. The sign and the monotonic order are right. A finer step needs a node of lower sensitivity that both input stages share, or a trim by a small steered current in place of capacitance. It is not done yet.
