# afe: differential input resistance over the corners

## 1. Failure

The termination was built from long rppd (197 Ω across the pads, 81 Ω a leg) and the common-gate input (1/gm in parallel with the 50 Ω tail, about 18 Ω). The afe_dc bench (schematic, commit ee1ce25) printed 99.0 Ω at tt, 107.6 Ω at ss_cold, 109.8 Ω at ss_hot and 89.4 Ω at ff_cold, so ff_cold lay 0.6 Ω under the 90 Ω limit.

## 2. Cause

The kit moves the rppd sheet resistance by ±10 % between its wcs and bcs sections and adds a small positive temperature coefficient. A long rppd reads 1.099 of its typical value at ss_hot and 0.910 at ff_cold, a spread of 1.208, which is about the width of the 90 to 110 Ω window (1.222). The common-gate input cannot pull it back. A 13 % change of the CG bias moved the input resistance by only 0.3 % (afe_dc at tt with the cg_bias feed resistor shortened).

## 3. Fix

The end resistance of an rppd spreads less than its sheet. The following table gives single resistors simulated alone (ngspice op with the kit's corner sections, schematic).

| rppd | tt (Ω) | ss_hot / tt | ff_cold / tt |
|---|---|---|---|
| w = 8 µm, l = 2.225 µm | 80.95 | 1.099 | 0.910 |
| w = 2 µm, l = 0.556 µm | 106.85 | 1.052 | 0.948 |

Half of the shunt is now a short rppd (2 µm by 0.5 µm) and half a long one. The legs stay long, so the signal current of a leg follows the same sheet resistance as the loads that turn it into voltage, and the gain does not take on the spread of the short resistor. The following table holds the input resistance of commit b12e756 (afe_dc, schematic).

| Corner | rin_diff_ohm |
|---|---|
| tt | 100.2 |
| ss_hot | 109.2 |
| ss_cold | 108.5 |
| ff_cold | 91.9 |
