# afe: unequal outer levels at SIG

## 1. Failure

With 0.26 µm PMOS mirrors and a 0.26 µm NMOS output mirror in mirror_diff, the afe_dc bench (schematic) printed outer levels of +259 mV and −229 mV at tt, and +251 mV and −217 mV at ss_hot, where the negative level fell below the 220 mV limit.

## 2. Cause

The ctle output currents were symmetric (±926 µA at tt). The loss sat in the NMOS output mirror, whose current changed by 20 to 30 % between SIG = 0.2 V and SIG = 0.7 V through drain-induced barrier lowering (tt, mirror simulated alone at 0.67 mA), while the PMOS output changed far less. The product of input current and output voltage adds an even-order term, which lifts the positive level and shrinks the negative one. Lengthening the NMOS did not help, because the SG13G2 lv NMOS keeps a low output resistance in weak inversion even at 1 µm (19 % over the same range), and the larger gate added a pole.

## 3. Fix

The PMOS diodes and PMOS outputs were moved to 0.13 µm (at the same W/L), so both output devices carry a similar output conductance and the even-order terms largely cancel. The smaller PMOS gates also moved the mirror poles out. With the final load (990 Ω, output mirrors at 0.41) the outer levels are +254/−236 mV at tt and +245/−224 mV at ss_hot (afe_dc bench, schematic).
