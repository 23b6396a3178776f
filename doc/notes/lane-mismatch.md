# Lane: mismatch samples at ss_cold

## 1. Run

`make lane-mismatch` runs the calibrated lane at ss_cold with the kit's mismatch models (`signoff sim signoff/empyx.toml lane --corner ss_cold --samples 2 --seed 0`). The sign-off tool draws at least two samples and runs the lane without mismatch beside them. Each lane measures its own slicers' raw offsets through CAL, trains on the model with them, measures its own apertures and runs its PRBS7 transient. The run below was made at commit d3d4202 (schematic, smooth-edged bench sources).

## 2. Results

The table gives each lane's figures. Trims are the signed steps that the training logic chose.

| Figure | No mismatch | Sample 1 | Sample 2 |
|---|---|---|---|
| Bit errors on D[23:0] | 0 in 144 symbols | 0 in 144 symbols | 0 in 144 symbols |
| Smallest eye at SIG | 74.3 mV (HI) | 92.3 mV (HI) | 74.5 mV (HI) |
| Model's eye, error | 104.2 mV, 40.2 % | 102.2 mV, 10.7 % | 105.9 mV, 42.0 % |
| Transistor best phase after the model's | 31 ps | 8 ps | 23 ps |
| Wake on D[23:0], at the slicers | 32.3 ns, 24.9 ns | 28.3 ns, 20.4 ns | 30.3 ns, 22.9 ns |
| Capture margin | 409 ps | 399 ps | 409 ps |
| Aperture spread of a phase | 19.25 ps | 16.25 ps | 11.0 ps |
| Trim steps s0lo, s0mid, s0hi | 0, 0, +1 | +7, +10, −8 | −5, 0, −6 |
| Trim steps s180lo, s180mid, s180hi | 0, 0, +1 | +3, +14, −8 | −2, 0, −4 |
| Largest residual after training (model units) | 1.46 mV | 1.16 mV | 1.29 mV |
| Energy | 3.07 pJ/bit | 3.27 pJ/bit | 3.15 pJ/bit |

Both mismatch samples carry PRBS7 without error over the 144 symbols checked, which proves no low error rate. The calibration found trims of up to 14 steps, so the CAL path and the training logic now work on transistors with real offsets (finding R30). The raw offsets and residuals that the lane prints are trim steps converted by the model's trim law, which still describes the double-tail slicer (about 2.1 to 3.0 mV a step against 1.25 to 1.87 mV measured on the StrongARM), so only the steps are the transistors' own.

## 3. Observations

Mismatch moves the apertures by up to 16 ps (MID of sample 1 at −66 ps against −82 ps without mismatch), more than the spread between the three thresholds, so the aperture spread of the design review's 20 ps depends on the draw as much as on the preamps' nominal delays.

Without mismatch the eye at SIG is 74.3 mV here against 79.0 mV in CI's run at commit 09c1152. The model's instant moved 2.5 ps earlier with the smooth-edged sources, and at ss_cold the instant lies on the steep early side of the transistor eye, about 1.6 mV a picosecond (doc/notes/lane-model-agreement.md), so the model's agreement at ss_cold is now 40.2 % where it was 29.9 %. The lane at ss_cold therefore samples its eye 31 ps before its best phase, and the margin that this costs depends on the model's timing at that corner.
