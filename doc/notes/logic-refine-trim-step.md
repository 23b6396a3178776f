# Logic: REFINE's trim step and the StrongARM's trim law

## 1. Failure

The slicer model of the logic bench still carried the trim law of the earlier double-tail slicer, a strength of 65 to 90 mV with a unit of 3.3 % of the integrating capacitance, which gives an LSB of 2.1 to 2.9 mV and a reach of 46 to 63 mV at SIG. The StrongARM with its capacitive trim moves its threshold by 1.4 to 1.7 mV a step and reaches 38 to 50 mV at tt (slicer bench in CI's clean-clone run at commit 7796373, schematic). The lane takes each slicer's raw offset from the step at which its decision turns through this law and trains on it, so the offsets that it printed were in the model's units, about 1.5 times too large.

With the model's law fitted to the StrongARM, case6_refine_phases failed at all three CK250 phases. Its two HI slicers, 12 mV apart with CAL low, were left 5.52 mV apart after REFINE, against one DAC step of 5 mV (logic bench, 45 runs, Icarus).

## 2. Cause

REFINE moved each phase's trim by half the difference of the two eye centres in DAC codes, counted in half codes. That is one trim step for each 5 mV of offset difference, 2.5 mV on each side, and it matched a trim LSB of about 2.5 mV. With the StrongARM's LSB of 1.0 to 1.9 mV at SIG over the corners, each pass corrected only about half of the difference, and the last pass ended within the alignment window of one code but with more than one DAC step left between the phases.

## 3. Fix

The trim law of `model/slicers.py` is now S ln(1 + m r) with r = 0.005 and S of 301, 350 and 270 mV for LO, MID and HI, fitted to the slicer bench's thresholds at codes ±1, ±16 and ±31 at tt within 2 % rms. REFINE moves each phase's trim by one step for each half code of difference, which is half the offset difference on each side for an LSB of 1.25 mV. Over the corners' LSBs of 1.0 to 1.9 mV a pass corrects 0.8 to 1.5 times the difference, so the alignment converges without oscillating. The logic bench then passed all 45 runs, with the HI phases of case6_refine_phases 2.44 mV and 1.13 mV apart after REFINE, and the refine_trim_direction fault patch, moved to its new line, still applies.

Case11_trim_at_working_level sets its own trim strengths, which were scaled to the new unit ratio so that its LSBs stay at 1.9 mV at VZERO and 3.9 mV at HI.
