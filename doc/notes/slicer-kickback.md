# slicer: kickback on SIG and the threshold lines

## 1. Testbench

The kick testbench drives the pads with a DC differential input through 50 Ω a side, with bias_gen and the afe, and loads SIG with the three threshold preamps, which drive both slicer3 at 1 GHz through their clock buffers (trims at zero). Each threshold line is held at its working level through the tap resistance and reservoir of thr_dac (1.5 kΩ, 0.3 pF). The pads are set to the four data levels (±400 mV and ±133 mV open circuit, which is ±0.4 and ±0.133 V at VDP) and to the three threshold crossings (±267 mV and zero). SIG and each line are first solved with both clocks held low, and the kick is the largest move of SIG from that level in the first 150 ps after each clock crosses VDD/2 at the slicers, over two edges of each phase after the first. The same window gives the move of each threshold line.

## 2. Results

The table gives the largest move of SIG at each pad setting (kick testbench, `signoff sim`, schematic, preamps of commit ca6ce2d and slicer of commit d54f152).

| Pads (open circuit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| outer, +400 mV | 1.86 mV | 1.56 mV | 1.74 mV | 2.05 mV |
| inner, +133 mV | 2.46 mV | 2.05 mV | 2.11 mV | 2.67 mV |
| inner, −133 mV | 1.40 mV | 1.27 mV | 0.75 mV | 1.54 mV |
| outer, −400 mV | 0.67 mV | 0.60 mV | 0.70 mV | 0.71 mV |
| HI crossing, +267 mV | 2.18 mV | 1.81 mV | 2.08 mV | 2.38 mV |
| MID crossing, 0 | 2.18 mV | 1.87 mV | 1.33 mV | 2.37 mV |
| LO crossing, −267 mV | 0.79 mV | 0.74 mV | 0.73 mV | 0.84 mV |
| worst (kick_max_mv) | 2.46 mV | 2.05 mV | 2.11 mV | 2.67 mV |

The r14_kick row (at most 3 mV) is met at every corner, with the largest kick at the upper inner level. The next table gives the largest move of each threshold line over the seven settings.

| Line | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VTH_HI | 2.27 mV | 1.85 mV | 2.21 mV | 2.42 mV |
| VTH_MID | 0.25 mV | 0.20 mV | 0.34 mV | 0.26 mV |
| VTH_LO | 0.25 mV | 0.20 mV | 0.30 mV | 0.27 mV |

VTH_HI moves about ten times as much as the other lines. The drains of the HI pair are the preamp's outputs, which the StrongARMs kick, and their gate-drain capacitance carries that onto VTH_HI, while the LO pair drains into its low-impedance fold diodes and MID sees its line through the divider.

## 3. Record

The double-tail slicer drove SIG directly and moved it by 12 to 19 mV on each clock edge at tt with one slicer on 1 kΩ. Cascodes on its input drains cut that to 2 to 4 mV on the slicer testbench, but with both slicer3 on the afe the kick testbench gave 8.3 mV (tt), 7.0 mV (ss_hot), 7.4 mV (ss_cold) and 9.0 mV (ff_cold) at the HI crossing, because three slicers fired on SIG at once (kick testbench, schematic). The threshold preamps now stand between SIG and the StrongARMs, so SIG sees only the preamps' input devices and CAL switches.
