# Logic: order of the two phases' symbols in D[23:0]

## 1. Failure

The transistor lane carried PRBS7 without error at every corner by the lane bench's own count, yet the logic could not have checked its data. Passed through empyx_logic compiled in Icarus, the lane's D[23:0] words gave the PRBS7 checker about 16 mismatches in every 32-bit pair, so the checker never locked, and ERRORS and SYMBOLS stayed at 0. The link read as silent rather than broken.

At commit db07905, which added the checks of section 3 before the mend, the lane bench (`signoff sim signoff/empyx.toml lane` at each corner, extracted slicer3, other blocks schematic) counted 0 bit errors by its own pipeline at tt, ss_hot, ss_cold and ff_cold. The logic's checker found 147, 147, 148 and 129 mismatches in the 144, 144, 144 and 128 symbols read after the wake limit, so row lane_checker_errors failed at every corner. Read from the tt waveform, the eight symbols of each D word after the wake limit, taken with the 180° decision first in each slot, are consecutive runs of the sent PRBS7 (at offsets 87, 95 and 103 for three successive words). Taken with the 0° decision first, none of them occurs in the sequence. The logic bench's case16_lane_order reached RUN and then failed at all three phases of CK250 because the checker did not lock (3 failures in 48 runs).

## 2. Cause

A 180° decision is made at a CKB180 rise, passes its two retime latches and reaches its demux with the 0° decision of the next CKB0 rise (doc/notes/lane-retiming.md, section 2). Within every slot of D[23:0] the 180° decision is therefore the earlier symbol, whatever the phase of the clocks against the data. therm2gray mapped symbol 8 half + 2 slot + phase, with the 0° decision first, and the slicer model of the logic bench delivered D in that same order, so the logic bench passed. The lane bench decodes D in Python by its own pipeline count, which puts each 180° decision first, so it counted no error either. No bench passed the lane's D through the logic's own decode and checker. Calibration and adaptation count ones and zeros, so training was not affected.

## 3. Fix

therm2gray maps symbol 8 half + 2 slot + 1 − phase, and the slicer model's SYMBOL_OF delivers the 180° decision of each slot first. The datasheet's D[23:0] row says which decision is the earlier symbol.

Two checks now hold the lane and the logic to one order. The lane bench reads D[23:0] at every CK250 fall after wake, runs the words through empyx_logic compiled in Icarus (benches/lane_checker.sv), and prints the checker's mismatches in the pairs read after the wake limit (checker_errors, row lane_checker_errors, at most 0) and the symbols judged (checker_symbols, row lane_checker_symbols, at least 127). A mismatch count is the figure that ERRORS adds once the checker has locked, and one wrong bit counts up to three times. The checker needs 16 clean pairs (256 symbols) to lock, more than the lane's run holds after wake, so the bench sums the mismatches of each pair and does not wait for the lock. The logic bench's case16_lane_order packs D in the lane's order, independently of SYMBOL_OF, and must train, lock and check clean.

## 4. Results

At commit e8be0df the logic bench passes all 48 runs, case16_lane_order among them. The D words of the four lane runs at db07905, read from their waveforms by the bench's own code and passed through the repaired logic, give 0 mismatches in 144, 144, 144 and 128 symbols after the wake limit at tt, ss_hot, ss_cold and ff_cold.

The lane bench on the repaired logic (`signoff sim` at commit 3483105) gives 0 mismatches in 144 symbols at tt and ss_hot and in 128 at ff_cold, with 0 bit errors and wake at 14.1, 14.3 and 15.0 ns. Training on the model now finds other codes at ss_hot and ss_cold, because the slicer model's noise draws fall on other symbols, and at ss_cold that run stopped in its aperture run (doc/notes/lane-slicer-deck.md, section 7).

The flow was rerun on the repaired RTL, and its figures are in doc/notes/flow-logic.md, section 4.
