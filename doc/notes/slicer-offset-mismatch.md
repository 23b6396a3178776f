# slicer: offset before and after trim behind the preamps

## 1. Testbench

The offset testbench holds the six StrongARM slicers of the lane (both slicer3) behind the three threshold preamps. SIG comes from the afe with bias_gen, both clocks pass through clk_buf from 50 Ω sources with 40 ps edges, and each threshold line is held at its working level through the tap resistance and reservoir of thr_dac (1.5 kΩ, 0.3 pF). The working levels are SIG with the pads at 2/3 of the outer level (HI and LO) and at zero input (MID), from operating points of the afe.

SIG stays at the middle level, and a DC source in series with each preamp's SIG input lifts that input to its own threshold's level and sets the test level. The source has no impedance, so each preamp still sees the afe's output and the kickback of all six slicers, and the three thresholds are searched at once. The two slicers of one threshold share their preamp and are searched one phase after the other.

All searches run in paused transients. The transient stops 0.85 ns after each clock edge of the phase under test, the decisions are read, and the next trim code or test level is set in that phase's reset, so every decision costs one clock period and no operating point is solved between them. The differential input of each test is read at the preamp pins where the slicer's clock crosses VDD/2.

1. Trim search. CAL ties each preamp's SIG input to its own threshold line, as in calibration. A binary search of six decisions finds, for each slicer, the two adjacent codes about the crossing (code_low decides one, code_high zero). All six slicers are searched together.
2. Residual. A second transient starts from the operating point with CAL low and every slicer at code_high, because releasing CAL leaves tens of millivolts on the MID preamp's divider taps, which decay with about 3 ns. The level at which each slicer flips is searched at code_high and at code_low. The residual is the smaller magnitude of the two, which is the code that calibration keeps, since its share of ones is nearer one half.
3. Raw offset. The same search at code 0.

A search steps out from its start with a doubling step until the decision changes, then bisects, keeping the highest level that gave a zero and the lowest that gave a one as measured. The searches near zero come first, because the preamps carry a part of a large step for several nanoseconds, and a late step of a few millivolts would bias the residual. The following table gives the settings.

| Search | Start | First step | Range | Resolution |
|---|---|---|---|---|
| code_high | 0 | 0.5 mV | ±20 mV | 0.1 mV |
| code_low | −\|t_high\| | 0.5 mV | ±20 mV | 0.1 mV |
| code 0 | t_high | 4 mV | ±250 mV | 1 mV |

A search that reaches the end of its range or does not close within 14 decisions prints no figure and an error line, so the row fails. A decision that is not at a rail when read, or that changes after it was read, fails the whole run. The testbench prints raw_max_mv and residual_max_mv, each slicer's raw offset, residual and chosen code, and the step between code_low and code_high where both were measured.

## 2. Results

The figures come from `signoff sim signoff/empyx.toml offset --samples 8` at each corner (schematic, kit mismatch models, fixed seeds), with the preamps of commit ca6ce2d and the slicer of commit d54f152.

RESULTS_TABLE

## 3. Record

RECORD
