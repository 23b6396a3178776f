# Lane: slicer aperture after the clock edge

## 1. Failure

With the DAC settled and the decode mended, the tt lane gave 2 bit errors in 136 symbols, both LO decisions of a level-1 symbol after a run of top symbols (lane bench, schematic). The clock was placed so that it crossed VDD/2 at the slicers at the model's sampling instant, where the eyes at SIG peak (49.7, 56.3 and 63.0 mV for LO, MID and HI) and from which they close by about 1 mV/ps. Read against SIG and the thresholds, the LO decisions of both phases are consistent only with sampling 35 to 40 ps after the clock edge, where the LO eye is 39 mV and the two failing symbols had already crossed the threshold.

## 2. Fix

The lane script measures each slicer's sampling instant at its corner. Three slicer3, each behind its own clk_buf, see a 1 mV/ps step across one threshold that moves 5 ps later every clock cycle, and the instant lies where the decision turns from 1 to 0. At tt the instants are 49, 40 and 20 ps for LO, MID and HI, at ss_hot 75, 60 and 41 ps and at ss_cold 59, -16 and 20 ps, so the sweep is centred on the clock delay that the lane measures at its corner. The clock is placed earlier by the mean of the three. The tt lane then gave 0 bit errors in 136 symbols (272 bits), with the smallest eye at SIG 48.6 mV (CI run at commit fc4d996).

## 3. Sweep window

The first sweep ran from 100 ps before to 150 ps after the bench clock's edge. At ss_hot the clock buffer adds 82 ps, so the window ended 65 ps after the clock reached the slicers, before the LO slicer's instant, and the lane stopped with an error (whole sign-off run at commit 6626440). The sweep is now centred on the clock delay that the lane has measured at its corner.

## 4. Apertures through the preamps

With the threshold preamps in the lane, the sampling instant is taken at SIG rather than at the slicer input, so it holds the preamp's delay as well as the StrongARM's own aperture. The lane bench drives the pads of the whole lane, DC-coupled at their own common mode through 50 Ω, with a 1 GHz square wave between the outer levels whose edges move 5 ps later every clock cycle. SIG's rising edge crosses each threshold once a cycle for the 0° slicers and its falling edge for the 180° slicers, so one run gives all six instants, each as the time from the slicer's clock crossing VDD/2 to SIG's own crossing of that threshold at which the decision turns. The thresholds are at the trained codes, and the trims are the trained ones.

Each phase's clock is placed from its own slicers, so that the mean of its three instants falls on the model's sampling instant, with that phase's own clock delay. The clock is never placed at a mean of instants that spread over more than 20 ps (finding R31), because the mean then samples at least one slicer 10 ps or more from the instant that the model chose. The lane bench prints the six instants and each phase's spread, and stopped with an error before the lane run when either spread exceeded 20 ps, until the change of section 10. The row r31_aperture_spread holds the larger spread to 20 ps at every corner.

## 5. First runs through the preamps

The first aperture runs with the threshold preamps and the StrongARM slicer3 (lane bench at tt and ss_cold, schematic) swept SIG's rising edge from 60 ps before to 240 ps after the 0° clock, aimed at half a UI before the model's sampling instant. Both stopped with an error, and no lane transient was run. The first cycle rose from the common mode, so it never crossed VTH_LO, and SIG's edges in fact crossed the middle threshold about 110 ps after their aim, LO about 80 ps earlier and HI about 100 ps later. Read against SIG itself, every decision of both runs is explained by one sampling instant per slicer, which lies before the clock crosses VDD/2 at the slicers. The table gives the instants that the sweep passed, and the interval that the decisions leave for the others (schematic).

| Slicer | tt | ss_cold |
|---|---|---|
| s0lo | −102.5 ps | −119.0 ps |
| s0mid | −132 to 55 ps | −127 to 17 ps |
| s0hi | −226 to 155 ps | −248 to 161 ps |
| s180lo | −227 to 148 ps | −251 to 149 ps |
| s180mid | −149 to 75 ps | −188 to 77 ps |
| s180hi | −81.0 ps | −80.0 ps |

The analysis now takes each slicer's instant as the delay after its clock at which SIG less its threshold predicts every decision, so the rising and the falling edges both count. The wave opens with a low half period, and the sweep runs from 250 ps before to 50 ps after the clock. These changes have not been run yet, and the r31_aperture_spread row is not yet measured. A negative instant means that the preamp's delay is shorter than the time from the clock's crossing of VDD/2 to the StrongARM's sampling. This has not been checked against the preamp and slicer benches.

A scratch run of the new aperture deck at tt (schematic, the tt run's codes and trims, not a lane bench run) gave −71.0 ps for s0lo, −84.0 ps for s0mid, −77.0 ps for s180mid and −65.0 ps for s180hi. The sweep did not pass the instants of s0hi and s180lo, whose decisions fit −416 to −50 ps and −416 to −47 ps. The s0lo instant differs by 31 ps from the first run, in which the falling edge set it, so the instant depends on the edge that passes it, and the sweep must cover both edges at every threshold before the spread can be judged.

## 6. Spread beyond 20 ps at tt and ss_hot

The aperture run at the four corners (lane bench in CI's clean clone at commit 2553114, schematic) found the following instants, referred to SIG after each slicer's clock. The 0 degree slicers see SIG's rising edges and the 180 degree slicers its falling ones, so the preamps' rising and falling delays both enter.

| Corner | s0lo | s0mid | s0hi | s180lo | s180mid | s180hi | Spread 0, 180 |
|---|---|---|---|---|---|---|---|
| tt | −47.5 | −54.5 | −68.5 | −64.5 | −56.5 | −63.5 | 21.0, 8.0 ps |
| ss_hot | −48.0 | −61.5 | −73.0 | −79.5 | −67.0 | −49.0 | 25.0, 30.5 ps |
| ss_cold | −69.5 | −85.5 | −64.5 | −88.5 | −74.5 | −62.0 | 21.0, 26.5 ps |
| ff_cold | −49.5 | −44.5 | −65.5 | −55.5 | −45.5 | −64.5 | 21.0, 19.0 ps |

The lane then refused its clock placement at every corner, so no lane transient ran and every lane row went unmeasured, among them prbs_errors_tt and energy_tt, which the double-tail lane had met. The refusal stays, as finding R31 asks, and the rows stay in the pending list. The next step is a placement midway between a phase's extreme instants, where no slicer samples more than half the spread from its own instant (10.5 ps at tt, 15.3 ps at ss_hot, 13.3 ps at ss_cold, 10.5 ps at ff_cold), with the r31 row still judging the spread, once a lane run shows what that costs. The spread comes mostly from the preamps' unequal delays, which the faster fold mirrors brought to 8.0, 1.7, 6.3 and 15.1 ps at 1 GHz small-signal (doc/notes/thr_preamp-delay-spread.md), and from the difference of their rising and falling delays at full swing, which the small-signal figure does not show.

## 7. Both edges for every slicer

In data every slicer meets SIG's rising and falling crossings alike, but the run of section 6 showed the 0 degree slicers only rising edges and the 180 degree ones only falling edges, so each phase's spread held the preamps' difference between the two edges. The aperture run is now two transients side by side, the second with the wave inverted. Each slicer's aperture is the mean of its instants on the two edges, half their difference is how far either edge is sampled from its own instant, and the lane bench prints both instants, the mean and the largest difference. The refusal at 20 ps and the r31_aperture_spread row judge the spread of the means.

The first runs of the two-edge deck used a window from 220 ps before to 50 ps after the clock and then from 230 ps before to 100 ps after it (lane bench at tt and ss_cold, schematic, with the 1 Mohm MID divider not yet merged). Both stopped with an error, because the slow edge at SIG crosses MID about 110 ps after the instant on which the sweep aims it, and HI on a rising edge and LO on a falling one about 300 ps after it, so the sweep never passed those two instants. The instants that it did pass are given below, in picoseconds after each slicer's clock.

| Slicer, edge | tt | ss_cold |
|---|---|---|
| s0lo rising | −53.5 | −72.5 |
| s0mid rising | −59.5 | −82.5 |
| s0mid falling | −58.5 | −70.5 |
| s0hi falling | −60.5 | −62.5 |
| s180lo rising | −52.5 | −72.0 |
| s180mid rising | −52.5 | −83.0 |
| s180mid falling | −51.5 | −76.5 |
| s180hi falling | −65.5 | −61.5 |

The window now opens 400 ps before the clock and ends at the clock, 67 cycles of 6 ps, as the one-edge run of section 6 did.

## 8. Two-edge apertures at the four corners

The two-edge aperture run at the four corners (lane bench in CI's clean clone at commit 09c1152, schematic) gave the means below, in picoseconds after each slicer's clock, with each phase's spread and the largest difference between a slicer's rising and falling instants.

| Corner | s0lo | s0mid | s0hi | s180lo | s180mid | s180hi | Spread 0, 180 | Edge difference |
|---|---|---|---|---|---|---|---|---|
| tt | −58.5 | −51.75 | −64.75 | −60.5 | −51.0 | −67.5 | 13.0, 16.5 ps | 20.0 ps |
| ss_hot | −65.5 | −63.0 | −63.0 | −64.75 | −62.0 | −62.5 | 2.5, 2.75 ps | 32.5 ps |
| ss_cold | −78.5 | −83.0 | −66.0 | −78.0 | −82.75 | −62.75 | 17.0, 20.0 ps | 21.5 ps |
| ff_cold | −51.0 | −44.0 | −67.0 | −51.0 | −43.5 | −69.75 | 23.0, 26.25 ps | 5.0 ps |

The spread is within 20 ps at tt, ss_hot and ss_cold, where the lane now places each phase's clock and runs. At ff_cold HI samples about 24 ps later than MID, which is the preamps' own delay spread at that corner (HI 81.9 ps against MID 66.8 ps at 1 GHz, doc/notes/thr_preamp-delay-spread.md), so the lane refuses its placement there and r31_aperture_spread stays unmet. Slowing LO and MID by a few picoseconds, so that the folded cells' delays straddle HI's at both ends of the corners, is the next attempt. The largest edge difference, 32.5 ps at ss_hot, is the LO preamp's, which passes a falling edge 32 ps later than a rising one, so either edge is sampled up to 16 ps from its own instant.

## 9. The lane at tt, ss_hot and ss_cold

With each phase placed from its own two-edge apertures, the lane carried PRBS7 with 0 bit errors in 144 symbols on D[23:0] at tt, ss_hot and ss_cold (lane bench in CI's clean-clone run at commit 09c1152, schematic, the tt and ss_hot figures after the eye computed from that run's waveforms as doc/notes/lane-idle-clock-pulse.md describes). The smallest eye at SIG was 108.6 mV at tt, 83.2 mV at ss_hot and 79.0 mV at ss_cold, and the transistor eye's best phase lay 0, 23 and 31 ps from the model's instant.

## 10. Placement at any spread

The refusal at 20 ps stopped the lane at ff_cold, so every lane row was unmeasured there (finding R41). Each phase's clock is now placed at the mean of its three apertures whatever their spread, and r31_aperture_spread judges the spread as a row of its own. At ff_cold (lane bench at commit 4d5ef53, schematic) the spreads were 25.75 ps at 0° and 24.0 ps at 180°, with HI's instants 24 to 26 ps earlier after the clock than MID's and 16 to 17 ps earlier than LO's, and the lane carried PRBS7 with 0 bit errors in 144 symbols. HI's slicers therefore sample 13 to 14 ps before the instant that the model chose, and every HI decision after the wake limit still had at least 45.6 mV of SIG to spare (doc/notes/lane-preamp-eye.md).

## 11. A gap in the best fit

With the StrongARM's trim law in the slicer model, the lane at ss_cold trained s0hi to trim 0 instead of −1 and stopped in its aperture part: "s180hi slicer: the decisions fit delays from −59 to −55 ps, so the sweep did not pass the sampling instant" (lane bench at commit c62ee99, schematic). The measure then asked that the delays which explain the decisions best form one unbroken interval. The fine run's waveforms, read again at 1 ps steps on SIG less the HI line, give one miss at −58 to −56 ps and at −54 to −53 ps and two at −55 ps, because one decision taken at the crossing went the other way. The interval is 5 ps wide, inside the 15 ps that the measure allows, so the instant was well defined and the stop was the measure's.

The measure now asks only that the best delays lie within 15 ps, and takes the instant midway between the first and the last. A known-answer test with one late decision that leaves a 2.5 ps gap fails on the earlier measure and gives the instant within 2.5 ps on the new one, and decisions that the sweep never passes still stop the bench.
