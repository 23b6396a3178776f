# afe: differential input resistance over the corners

## 1. Observation

The termination is built from rppd (197 Ω across the pads, 81 Ω a leg) and the common-gate input (1/gm in parallel with the 50 Ω tail, about 18 Ω). The afe_dc bench (schematic) prints the following input resistance at zero input.

| Corner | rin_diff_ohm |
|---|---|
| tt | 99.0 |
| ss_cold | 107.6 |
| ss_hot | 109.8 |
| ff_cold | 89.4 |

The ff_cold value lies 0.6 Ω below the 90 Ω limit.

## 2. Cause

The kit moves the rppd sheet resistance by ±10 % between its wcs and bcs sections and adds a small positive temperature coefficient. A resistor that reads 1.00 at tt reads 1.120 at ss_hot and 0.894 at ff_cold (simulated on a 10-square rppd). That spread (1.253) is wider than the 90 to 110 Ω window (1.222). The common-gate input cannot pull it back, because gm is also lowest at ss_hot and highest at ff_cold. rsil and rhigh spread further or in the wrong direction (rsil 0.689 to 1.478, rhigh 0.874 to 1.453 over the same corners).

## 3. Status

The resistors are centred so that the three slow and typical corners pass and ff_cold misses by 0.6 Ω. Closing the window needs a CG bias that rises with temperature (about 30 % more at ss_hot and 25 % less at ff_cold than the present replica bias), or a trimmed termination.
