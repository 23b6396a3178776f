# slicer3: decisions through CAL in the slicer3 bench

## 1. Failure

The slicer3 bench holds SIG 2 mV above and below each threshold in normal operation (runs 1 to 6), then asserts CAL. Its first version judged the CAL decisions at one trim code for all six slicers, +2 (expect low) and −2 (expect high), timing each slicer's first decision after an output preset. At tt the run at −2 failed on both HI slicers (oh0 and oh1). Their first decision was low, and every decision from the second on was high. Runs 1 to 6 and the run at +2 passed.

## 2. Cause

The waveforms were read on the deck that signoff writes, run by hand with the kit's OSDI models (tt, schematic). The preset is not the cause. The first HI decision was low with its output preset low, not preset at all, or preset high.

The HI preamp's CAL input (GS) is tied to its threshold line through the 1 µm PMOS XMST and carries the junctions of the 24 µm XMSS, while the other input sits on the line's 0.3 pF reservoir. Each clock edge kicks GS through the input pair, and it settles only over several clock periods. During the first evaluation GS fell 21.6 mV below the line. Before the second 0° clock it stood 4.2 mV above it and before the third 1.3 mV above, and the preamp's output difference before the second clock was 8.5 mV against 0 mV before the first. The first decision after the operating point, which sees no kick history, therefore has a different threshold from every later one. The trip codes below come from a sweep of one code on all six slicers through CAL (tt, schematic, no preset). Each entry gives the two codes between which the decision changes from high to low.

| Slicer | Decision 1 | Decision 2 | Decision 3 | Decision 4 and later |
|---|---|---|---|---|
| HI, 0° | −5 / −4 | 0 / +1 | 0 / +1 | −1 / 0 |
| HI, 180° | −3 / −2 | 0 / +1 | −1 / 0 | −1 / 0 |
| MID and LO, both phases | −1 / 0 | −1 / 0 | −1 / 0 | −1 / 0 |

Code −2 lies on the low side of both HI slicers' first trip, so both first decisions were low. A fixed code of ±2 does not set the sign of a slicer whose offset through CAL may exceed two steps. Note also that HI's settled crossing lies within a few hundredths of a step of code 0, so codes that merely straddle the crossing would be judged with almost no overdrive.

## 3. Fix

The bench now finds each slicer's own trip code through CAL and judges codes about it. Each of the six slicers has its own six trim lines, so all six search in the same transients. The design in analog/ is unchanged. The CAL steps are listed below.

| Step | Codes | Read |
|---|---|---|
| 1 to 6 | last high code found plus 32, 16, 8, 4, 2, 1, counted from −32 | fourth decision of each phase, as the level of the output |
| 7, 8 | H (highest code that decides high) and H + 1 | fourth decision after a preset against it, as the integral of the output over 850 ps |
| 9 | trip code + 1 (now + 2, section 5), expect low | fourth decision after a preset, timed to 10 % of VDD, read again after the next decision |
| 10 | trip code − 1 (now − 2, section 5), expect high | fourth decision after a preset, timed to 90 % of VDD, read again after the next decision |

The trip code is whichever of H and H + 1 decided more slowly in steps 7 and 8, because it lies nearer the crossing. Codes one above and one below it leave 0.5 to 1.5 trim steps of overdrive (about 2 mV at SIG for a step of 1.0 to 2.2 mV), never less than half a step. The comparison in steps 7 and 8 includes the SR latch's difference between rising and falling outputs, so a crossing near the middle of a step may be assigned to either code. Every step reads the fourth decision of each phase, by which HI's trip has settled. A trip at either end of the trim range, a missed clock edge, an untimed decision or a decision that changes by the next edge ends the bench in an `error:` line. Runs 1 to 6 are unchanged. The bench prints normal_ps, cal_ps and decision_ps, the same figures for each threshold, and the trip code of each slicer.

## 4. Results

The table gives the figures at the four corners (signoff sim on a copy of signoff/slicer3.toml with an empty layout key, schematic, commit ba1e118). The row slicer3.decision_ps has a limit of 300 ps.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| normal_hi_ps | 307.6 | 432.6 | 447.7 | 229.5 |
| normal_mid_ps | 326.0 | 450.7 | 479.7 | 249.1 |
| normal_lo_ps | 316.2 | 438.7 | 452.9 | 240.5 |
| cal_hi_ps | 264.0 | 383.4 | 421.4 | 188.7 |
| cal_mid_ps | 282.6 | 403.0 | 440.5 | 205.6 |
| cal_lo_ps | 281.5 | 402.6 | 437.1 | 203.8 |
| normal_ps | 326.0 | 450.7 | 479.7 | 249.1 |
| cal_ps | 282.6 | 403.0 | 440.5 | 205.6 |
| decision_ps | 326.0 | 450.7 | 479.7 | 249.1 |
| CPU time of the run | 238 s | 220 s | 250 s | 242 s |

Every decision was right and timed at every corner. At each corner the search ended on H = −1 for all six slicers, and code 0 decided more slowly than −1, so every slicer was judged at +1 and −1. The row is met at ff_cold only. The worst decision at every corner is the low MID decision of the 0° slicer in normal operation, and the decisions through CAL are 39 to 48 ps faster than those of normal operation. The single-slicer bench gives 392 to 397 ps at the slow corners. It times decisions 3 to 6, after the preamp outputs have settled, where this bench times the first decision after the operating point in normal operation. The circuits were not changed for this row.

## 5. Extracted slicers

On the first extracted slicer3 (`signoff sim signoff/slicer3.toml slicer3 --corner tt`), every slicer decided the same way at +2 mV and −2 mV about its threshold in runs 1 to 6, which the schematic had never done. The layout's own offset of one to three trim steps (doc/notes/slicer3-layout.md) was larger than the 2 mV that runs 1 to 6 applied at trim code 0. Once the offset was reduced, the HI slicers still failed through CAL at the trip code minus one (step 10), because their decisions through CAL keep about one step of memory of the kick on the HI preamp's CAL input.

The bench therefore runs the CAL search first and holds every slicer at its own trip code in runs 1 to 6, as the lane does after calibration, and runs 1 to 6 now judge the fourth decision of each phase after the same preset as the CAL steps. Steps 9 and 10 are judged two codes either side of the trip code, which leaves 1.5 to 2.5 trim steps (1.9 to 4.7 mV at SIG) of overdrive through CAL. Normal operation is still judged at ±2 mV at SIG.
