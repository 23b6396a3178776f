# slicer: kickback on SIG and the threshold lines

## 1. Testbench

The kick testbench drives the pads with a DC differential input through 50 Ω a side, with bias_gen and the afe, and loads SIG with the three threshold preamps, which drive both slicer3 at 1 GHz through their clock buffers (trims at zero). Each threshold line is held at its working level through the tap resistance and reservoir of thr_dac (1.5 kΩ, 0.3 pF). The pads are set to the four data levels (±400 mV and ±133 mV open circuit, which is ±0.4 and ±0.133 V at VDP) and to the three threshold crossings (±267 mV and zero). SIG and each line are first solved with both clocks held low, and the kick is the largest move of SIG from that level in the first 150 ps after each clock crosses VDD/2 at the slicers, over two edges of each phase after the first. The same window gives the move of each threshold line.

## 2. Results

The table gives the largest move of SIG at each pad setting (kick testbench, `signoff sim`, schematic, preamps of commit ca6ce2d and slicer of commit d54f152).

RESULTS_TABLE

## 3. Record

The double-tail slicer drove SIG directly and moved it by 12 to 19 mV on each clock edge at tt with one slicer on 1 kΩ. Cascodes on its input drains cut that to 2 to 4 mV on the slicer testbench, but with both slicer3 on the afe the kick testbench gave 8.3 mV (tt), 7.0 mV (ss_hot), 7.4 mV (ss_cold) and 9.0 mV (ff_cold) at the HI crossing, because three slicers fired on SIG at once (kick testbench, schematic). The threshold preamps now stand between SIG and the StrongARMs, so SIG sees only the preamps' input devices and CAL switches.
