# Offset bench: the slicers' wire loads

## 1. Failure

CI's clean-clone run at commit 9613fc6 ended in SIGNOFF FAIL because the model bench at ss_cold gave no value for fit_residual and margin_nominal_slow. Its run of the offset deck stopped with one slicer decision still between the rails 60 ps before that slicer's next clock, which the deck refuses as an untrusted search.

## 2. Cause

Once slicer3 was drawn, its estimated wire loads (3 fF on each slicer input, output and unused output, and 9 fF on each phase's clock) left analog/slicer3.sp, because the extraction gives them. The offset deck places the schematic slicers one by one, so it lost those loads with them. The circuit it searched was no longer the one of earlier runs, and at ss_cold one step of the search landed close enough to a trip point that the decision had not settled by the next clock.

## 3. Fix

The offset deck carries the same estimated wire loads beside its six slicers (commit b30458a). The model bench's offset run at ss_cold then ended without error (raw offset 0.65 mV, residual 1.26 mV, nominal devices, the deck of that CI run with the loads added, run by hand), and the offset bench at ss_cold gave 3.10 mV at worst over 8 samples (`signoff sim signoff/empyx.toml offset --corner ss_cold` at commit b30458a). No whole CI run has been made at b30458a.
