# afe: ctle pair saturation with its gates near VDD

## 1. Failure

The first cut drove the ctle input pair straight from the common-gate drains, which sit only 0.1 to 0.3 V below VDD, and loaded the pair with plain PMOS diodes in mirror_diff. The pair drains then sat one PMOS VSG below VDD. The afe_dc bench (schematic) printed a pair margin (vds − vdss) of −68 mV at tt and −89 mV at ss_hot, so the pair left saturation on the outer symbols.

## 2. Cause

The margin of the pair is roughly its own threshold plus the common-gate drop, less the VSG of the diode that loads it. The NMOS and PMOS thresholds of SG13G2 are close at every corner, so a diode load leaves almost nothing once the common-gate drop shrinks on the inner peak.

## 3. Fix

Each PMOS diode in mirror_diff takes its gate from a divider on its drain (9 kΩ from drain to gate, 20 kΩ from gate to VSS, gated by EN). The gate sits 200 mV (ss_cold) to 250 mV (tt) below the drain, and the pair drain moves up by the same amount. A cap_cmim across the 9 kΩ resistor holds the divider ratio at high frequency. It must be resized with the diode gate area, because a mismatch gives a gain step near 30 MHz and with it a long ISI tail.

The following margins were printed by the afe_dc bench (schematic) after the fix.

| Corner | Pair margin (mV) | Smallest margin of the afe (mV) |
|---|---|---|
| tt | 134 | 56 |
| ss_cold | 71 | 71 |
