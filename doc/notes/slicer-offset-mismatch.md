# slicer: offset before and after trim behind the preamps

## 1. Testbench

The offset testbench holds the six StrongARM slicers of the lane (both slicer3) behind the three threshold preamps. SIG comes from the afe with bias_gen, both clocks pass through clk_buf from 50 Ω sources with 40 ps edges, and each threshold line is held at its working level through the tap resistance and reservoir of thr_dac (1.5 kΩ, 0.3 pF). The working levels are SIG with the pads at 2/3 of the outer level (HI and LO) and at zero input (MID), from operating points of the afe.

SIG stays at the middle level, and a DC source in series with each preamp's SIG input lifts that input to its own threshold's level and sets the test level. The source has no impedance, so each preamp still sees the afe's output and the kickback of all six slicers, and the three thresholds are searched at once. The two slicers of one threshold share their preamp and are searched one phase after the other.

All searches run in paused transients. The transient stops 0.85 ns after each clock edge of the phase under test, the decisions are read, and the next trim code or test level is set in that phase's reset, so every decision costs one clock period and no operating point is solved between them. The differential input of each test is read at the preamp pins where the slicer's clock crosses VDD/2.

1. Trim search. CAL ties each preamp's SIG input to its own threshold line, as in calibration. A binary search over six codes finds, for each slicer, the two adjacent codes about the crossing (code_low decides one, code_high zero). Each code is held for two decisions and the second is read, because the first decision after a code change still carries the switching of the trim gates. All six slicers are searched together.
2. Residual. A second transient starts from the operating point with CAL low and every slicer at code_high, because releasing CAL leaves tens of millivolts on the MID preamp's divider taps, which decay with about 3 ns. The level at which each slicer flips is searched at code_high and at code_low. The residual is the smaller magnitude of the two, which is the code that calibration keeps, since its share of ones is nearer one half. The code_low search starts at −|t_high| and stops there if that test gives a one, since code_high is then the nearer code, and it is not run where t_high is not above zero.
3. Raw offset. The same search at code 0, started at the level that the step t_high − t_low between the two codes about the crossing predicts from t_high and code_high (c_high). Where code_low was not searched the other phase's step stands in, and 1.5 mV where neither was.

A search steps out from its start with a doubling step until the decision changes, then bisects, keeping the highest level that gave a zero and the lowest that gave a one as measured. The searches near zero come first, because the preamps carry a part of a large step for several nanoseconds, and a late step of a few millivolts would bias the residual. The following table gives the settings.

| Search | Start | First step | Range | Resolution |
|---|---|---|---|---|
| code_high | 0 | 0.5 mV | ±20 mV | 0.1 mV |
| code_low | −\|t_high\| | 0.5 mV | ±20 mV | 0.1 mV |
| code 0 | t_high − c_high × (t_high − t_low) | 1 mV + 0.15 × \|c_high × (t_high − t_low)\| | ±250 mV | 1 mV |

A search that reaches the end of its range or does not close within 14 decisions prints no figure and an error line, so the row fails. A decision that is not at a rail when read is read again 60 ps before that slicer's next clock edge (see the note on the offset bench's undecided read), and one that is still not at a rail then fails the whole run, and so does, in the level searches, a decision that changes after it was read. The testbench prints raw_max_mv and residual_max_mv, each slicer's raw offset, residual and chosen code, and the step between code_low and code_high where both were measured.

## 2. Results

The figures come from `signoff sim signoff/empyx.toml offset --corner C --samples N`, with 8 samples at tt and ss_cold, 3 at ss_hot and 2 at ff_cold (schematic, kit mismatch models, fixed seeds, so the first samples of each corner are those of an 8-sample run), with the preamps of commit ca6ce2d and the slicer of commit d54f152.

The following table gives the worst slicer of each sample, over the samples run at each corner. CPU time is that of ngspice for one sample on the shared machine.

| Corner | Samples | raw_max_mv | residual_max_mv | Samples over 5 mV | CPU a sample | Simulated |
|---|---|---|---|---|---|---|
| tt | 8 of 8 | 15.9 mV | 1.93 mV | 0 | 170 to 207 s | 57 to 67 ns |
| ss_hot | 3 of 8 | 16.8 mV | 1.48 mV | 0 | 167 to 188 s | 63 to 69 ns |
| ss_cold | 8 of 8 | 16.1 mV | 1.50 mV | 0 | 153 to 209 s | 49 to 66 ns |
| ff_cold | 2 of 8 | 16.1 mV | 1.45 mV | 0 | 166 to 185 s | 65 to 66 ns |

Both rows, offset_residual (10 mV) and r21_offset_residual (5 mV), are met in every sample that was run. Samples 4 to 8 at ss_hot and 3 to 8 at ff_cold were not run, so those two corners are not yet shown for the rows.

The next table gives the worst raw offset and worst residual of each slicer over the same samples, as raw / residual in mV.

| Corner | HI 0° | MID 0° | LO 0° | HI 180° | MID 180° | LO 180° |
|---|---|---|---|---|---|---|
| tt | 14.5 / 1.54 | 9.2 / 1.54 | 8.0 / 1.49 | 12.6 / 1.51 | 15.9 / 1.93 | 8.0 / 0.78 |
| ss_hot | 15.3 / 1.17 | 9.0 / 0.97 | 8.7 / 0.57 | 12.6 / 0.44 | 16.8 / 1.48 | 4.1 / 0.52 |
| ss_cold | 14.5 / 0.77 | 9.3 / 1.50 | 11.2 / 0.83 | 10.5 / 1.17 | 16.1 / 1.17 | 11.0 / 0.49 |
| ff_cold | 3.9 / 1.42 | 9.5 / 1.23 | 7.3 / 0.79 | 2.9 / 0.50 | 16.1 / 1.45 | 3.7 / 0.78 |

Over the 8 samples at tt the raw offset of each slicer has a spread of 4.6 to 7.5 mV rms at SIG, and the trim codes chosen lie between −9 and +11. Raw offset over code gives a mean trim step of about 0.7 to 2.1 mV at SIG for slicers with a code of 3 or more. The step between the two codes about the crossing, where both were searched, lies between 0 and 2.9 mV. Steps under about 0.3 mV are within the error that the preamps' slow tail leaves on one search, so they do not show a missing code by themselves.

## 3. Record

The double-tail slicer that stood in the lane before the preamps reached the end of the old ±150 mV raw search at every corner, and its residual reached the end of the ±30 mV search at both slow corners (3 of 8 samples over 10 mV at ss_hot, 6 of 8 at ss_cold), because its small pairs and latch passed their mismatch to the input behind a first stage of little gain and its current-sink trim stepped by 18.75 mV at ss_cold. The old testbench solved an operating point and a 3.5 ns transient for every decision and took about 100 s of CPU a sample.

Three faults of the first version of this testbench were found on the waveforms and mended.

1. The trim search read the first decision after each code change. When the sign bit flips, every trim gate of the slicer switches, and that first decision was wrong, so slicers whose search went from code 0 to −16 stopped near −16. At tt, sample 2, the MID 0° search at code −16 did not close within ±20 mV and the MID 180° residual was 13.1 mV (offset testbench, schematic). Each code now gets two decisions and the second is read, and the same sample gives a worst residual of 1.13 mV.
2. The level searches first ran in the transient of the trim search. Releasing CAL left up to 24 mV between the MID preamp's gate and its divider tap, which decayed with about 3 ns, so the MID 0° search closed on a bracket from that time at −7.7 mV while the same code gave 0.5 mV later in the run (tt, no mismatch, scratch run, schematic). The level searches now start from a new operating point with CAL low.
3. A bisection over ±250 mV started every search with steps of 125 and 60 mV. The preamps keep about a fifth of a step after 1 ns (MID), so later decisions of the same search still saw the large steps and the thresholds at one code differed by up to 1.7 mV between searches. The searches now step out from a nearby start with a small doubling step, and the searches near zero run before the raw search.
