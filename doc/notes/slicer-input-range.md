# slicer: input pair against the 0.22 to 0.70 V common mode

## 1. Failure

The first cut was a StrongARM with a PMOS input pair, its drains reset low and a PMOS tail switched by the inverted clock. At CM 0.70 V it did not decide within the 500 ps evaluation phase even at tt, because the pair drains rose at only about 2.5 mV/ps. At CM 0.45 V the same circuit needed about 400 ps for a 2 mV input at tt (schematic, 1 GHz clock from an ideal 50 Ω source).

## 2. Cause

At the top of the range the PMOS pair has VSG = VDD − 0.70 V less the tail drop, which is 0.49 V at tt and about 0.42 V at ss_cold. A DC sweep of one lv NMOS (w = 1 µm, l = 0.13 µm) gave the drain currents below against VGS. The lv PMOS is similar (2.8 µA at VSG = 0.59 V at ss_cold), so the PMOS pair is in weak inversion at the top of the range and an NMOS pair is off at the bottom of it.

| Corner | 0.45 V | 0.50 V | 0.55 V | 0.60 V |
|---|---|---|---|---|
| tt | 3.7 µA | 7.9 µA | 14 µA | 24 µA |
| ss_cold | 0.17 µA | 0.92 µA | 3.2 µA | 7.5 µA |

The threshold lies near VDD/2 at ss_cold, so no single pair type covers VZERO ± 187 mV there (design review finding R4).

## 3. Fix

The slicer has an NMOS pair and a PMOS pair that work into the same first-stage nodes (FNP and FNN, reset to VDD). A higher INP discharges FNP faster through the NMOS pair and also cuts the current that the PMOS pair feeds back into FNP, so both pairs act with the same sign wherever both conduct. Clocked NMOS sinks discharge FNP and FNN when the NMOS pair is off at the bottom of the range, so the latch is always released. The sinks (0.5 µm each) must outpull half the PMOS tail current at every corner. The circuit keeps the StrongARM timing (evaluation while CLK is high) and the SR latch.
