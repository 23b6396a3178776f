# CI: sign-off run time with the StrongARM lane

## 1. Failure

With the two-edge aperture run the lane places its clock and runs its transient at tt, ss_hot and ss_cold, and the whole sign-off run no longer fits the 120 minutes that CI allows on 8 cores. In the clean-clone run at commit 09c1152 the tests took about 2 minutes and `signoff run` began 2 minutes after `.ci/run`. The four lane corners started together. Each spent about 16 minutes on the front-end, pulse, calibration and training runs and about 30 minutes on its two aperture transients, and the three lanes that ran began their 126.5 ns transient about 47 minutes in, at about 2.5 simulated ns a minute. The model bench took 8 to 11 minutes a sample over its 16 samples and the offset bench 2 to 6 minutes a sample over its 32, side by side with the lanes, so the machine ran 11 to 16 simulations on 8 cores throughout. The slicer bench, which now takes about 35 CPU minutes a corner, started about 85 minutes into the run. The lanes ended after about 100 minutes, close to their own 110-minute limit, and `.ci/run` took 7,487 s in all.

## 2. Cause

Every transient of the lane evaluates about 1,850 PSP transistors at each time point. A 12 ns profile of the aperture deck at tt (ngspice `rusage`, schematic) spent 75 of 99 s in matrix load, 14 s in factoring with Sparse 1.3 and 8 s with KLU, at 79 time points a nanosecond, so neither the solver nor the 20 ps step limit sets the cost. The demuxes, the divider and the retime latches are 18 % of it. The sample counts of the model bench (8 at each slow corner) and the offset bench (8 at every corner) are locked.

## 3. Next steps

The aperture run needs 67 cycles because SIG's slow edge crosses LO, MID and HI up to 300 ps apart after the instant at which it is aimed. Aiming one short sweep at each threshold, or a coarse sweep followed by a fine one about the instants found, would cut its two transients to about a third. The model bench repeats the front-end runs for each mismatch sample; how far mismatch moves the pulse and the DC transfer has not been measured, and if it is small against the margin those runs could be shared by the samples of a corner. The order of the benches in the configuration sets when the slicer bench starts, so the longest benches should be listed first.

## 4. Dispatch order

The folders of that run show the order in which the tool started the benches: lane, offset, ctle, model and logic, which are the benches of the limits file's rows in their order, and then the benches of the configuration's own rows in theirs (afe_dc, afe_pulse, kick, afe_idle, afe_legs, slicer, clk_buf, demux, thr_dac, preamp). Eight runs went at once, so the 32 offset samples and the 16 model samples held four of the eight places for the first 75 minutes, the slicer bench began 85 minutes in, thr_dac 99.5 and preamp 108 minutes in. The limits file's order is locked, so the configuration's rows now lead with the slicer bench, then thr_dac, demux and the preamp bench (afe_pulse is the first of the design review rows).

## 5. Shorter runs

Three changes cut the lane's and the model bench's own decks without changing what they compute.

| Change | Measured effect |
|---|---|
| Transmitter and clock sources with tanh edges of the same 10 to 90 % times instead of PWL and PULSE corners | 16 ns of the aperture deck at tt: 130 s instead of 142 s with clocks alone, 102 s with both (1,273 time points before, 850 after) |
| `noopiter`, because plain Newton never finds the lane's operating point | 417 instead of 517 iterations for each operating point, about 3 s of 30 |
| The front end's AC grid ends at 25 GHz, the Nyquist frequency of the tail's 20 ps step, and holds the DC point, so one AC run and its operating point go | the tail pulse identical to the last bit on the AC data of CI's run; one operating point and 300 of 919 AC points fewer in a front-end run, which took 133 s unloaded before (not timed after) |

An operating point seeded with `.nodeset` from an earlier run of the same netlist still went through gmin stepping (384 iterations, and 76 s with the long node list), so it was not kept.

## 6. Result

CI's clean-clone run at commit 9d5b793 (`.ci/run` with an empty HOME on 8 cores) took 6,344 s, against 7,487 s at commit 09c1152, and ended in SIGNOFF OPEN. The tests took about 2 minutes. The lanes at tt, ss_hot and ss_cold took 78, 73 and 78 minutes (about 96 to 99 before) and ff_cold 48 minutes up to its refused placement. The offset bench held four places for the first 38 minutes and the model bench until 65 minutes in, when the slicer bench started (85 minutes before) and took 20 to 23 minutes a corner. The benches that come last in the row order (preamp, afe_dc, afe_idle, clk_buf, afe_pulse, kick) started 86 to 93 minutes in, and afe_pulse at about 12 minutes a corner then set the end. The run fits CI's 120 minutes with about 14 minutes to spare on this machine, and a run of 45 minutes is still far off, because each lane alone takes over an hour beside the other benches, and the 16 model samples and 32 offset samples that the locked rows ask for fill the other places meanwhile.

## 7. Lane parts on the slicer deck

The lane now measures its apertures and its raw offsets on the slicer deck (see the note "Lane: slicer deck for the apertures and the calibration") and prints the CPU and wall time of each part, CPU time including every simulator run that it waits for. The table gives two runs outside CI with LANE_JOBS=2, on a machine shared with other simulations (lane bench, schematic, tt at commit 6f0223b and ss_cold at commit 1b7e612).

| Part | tt CPU | tt wall | ss_cold CPU | ss_cold wall |
|---|---|---|---|---|
| Block runs (front end, clock delay, two pulses) | 171 s | 108 s | 173 s | 113 s |
| Link model | 4 s | 4 s | 4 s | 4 s |
| Calibration through CAL, two transients | 83 s | 83 s | 75 s | 75 s |
| Training in Icarus | 6 s | 6 s | 5 s | 5 s |
| Apertures, four transients | 273 s | 146 s | 267 s | 136 s |
| Lane transient | 604 s | 635 s | 563 s | 563 s |
| Whole bench (lane_cpu_s, lane_wall_s) | 1,142 s | 983 s | 1,088 s | 898 s |

Before this change the lane spent about 14 minutes on six whole-lane calibration runs and 22 to 30 minutes on its two whole-lane aperture transients a corner in CI. On the same inputs at ss_cold and one run at a time, the two whole-lane aperture transients took 734 CPU s and the slicer deck's four took 325 CPU s, and the bisection's six runs took 244 CPU s against about 96 for the two stepped ones. If CI's load stretches both alike, the aperture part will take about 10 to 13 minutes a corner in CI, more than the 5 that the budget gives it, because the fine sweeps still hold 58 to 68 cycles. This is an estimate, and CI's clean-clone run will give the figures.

## 8. Clean-clone run at commit 7796373

`.ci/run` in a clean clone with an empty HOME on 8 cores took 4,607 s (77 minutes) in all: about 2 minutes of tests, 71 minutes of sign-off rows (4,268 s) and 4 minutes of faults (257 s). The run ended in SIGNOFF FAIL for one reason only, a stale pending row (model_agreement, met at every corner with the fitted model), which was then removed. The table gives each bench's runs from the run folders' file times, its own CPU figure where it prints one, and the place-minutes it held (the sum of its runs' wall times).

| Bench | Runs | Started, minutes into sign-off | Wall a run | CPU a run (printed) | Budget | Place-minutes |
|---|---|---|---|---|---|---|
| lane | 4 | 0 | 33.6 to 37.0 min | 25.9 to 29.2 min | 40 min wall | 143.7 |
| flow | 1 | 0 | 24.6 min | 45.6 min on 4 threads | 30 min wall | 24.6 |
| model | 20 | 0 | 9.0 to 12.9 min | 7.8 to 11.0 min | 4 CPU min | 206.1 |
| offset | 32 | 36.8 | 1.1 to 3.0 min | 1.1 to 1.9 min | 2.5 CPU min | 49.4 |
| logic | 1 | 47.2 | 4.8 min | not printed | as before | 4.8 |
| slicer | 4 | 48.6 | 11.4 to 13.1 min | 11.1 to 13.0 min | 12 CPU min | 50.2 |
| afe_pulse | 4 | 56.8 | 3.9 to 4.5 min | not printed | | 16.9 |
| thr_dac | 4 | 60.9 | 4.5 to 5.5 min | not printed | | 19.6 |
| preamp | 4 | 61.6 | 1.8 to 3.0 min | not printed | | 9.3 |
| afe_wake | 2 | 63.8 | 5.2 to 5.5 min | not printed | | 10.7 |
| demux | 4 | 67.2 | 3.4 to 3.6 min | not printed | | 14.1 |
| kick, clk_buf, afe_idle, afe_legs, afe_dc, ctle | 22 | 47.2 to 67.6 | under 2 min | not printed | | 11.8 |

The runs held 561 place-minutes, or 70 minutes on 8 cores, against the 60 of the budget without the layout's configuration. The lane met its 40 minutes at every corner, and its aperture part took 4.0 to 5.2 minutes wall (lane_aperture_wall_s), about the 5 of the budget. The lane's parts at tt were 7.7 CPU minutes of block runs (the PRBS9 data run among them), 1.6 of calibration, 5.5 of apertures and 13.5 of transient.

The model bench is over its budget by a factor of two to three and holds 37 % of the place-minutes. Its 16 samples and 4 nominal runs each run the PRBS9 data run (5.6 to 7.2 CPU minutes on the slicer deck, doc/notes/model-data-run-deck.md), the front end's AC and DC runs and the sample's offset deck. The nominal runs at tt and ff_cold come from the fit_residual row, which is judged at every corner. The slicer bench ran at its budget. It started 48.6 minutes into the run, after the model and offset samples that the locked rows put ahead of it, so it and the shorter block benches set the end of the run. A data run on the signal path alone, without the slicers, or one PRBS9 run a corner shared by its samples where mismatch moves the pulse little, would bring the model bench down.

## 9. Clean-clone run at commit 2114ced

`.ci/run` in a clean clone with an empty HOME on 8 cores took 5,040 s (84 minutes) in all and ended in SIGNOFF OPEN: about 2 minutes of tests, 78 minutes of sign-off rows (4,683 s) and 4 minutes of faults (229 s). Between this run and the one at commit 7796373 the RTL changed in one line and the lane's trims by one step on a few slicers, yet every bench took longer, the logic bench's Icarus run included (5.1 against 4.8 minutes). The lane's training part, which is pure Python and Icarus, took 12.8 against 8.0 CPU seconds at tt. The machine was therefore slower in this run, and the figures of the two runs are not a comparison of the design. The table gives each bench's runs from the run folders' file times, as in section 8.

| Bench | Runs | Started, minutes into sign-off | Wall a run | CPU a run (printed) | Budget | Place-minutes |
|---|---|---|---|---|---|---|
| lane | 4 | 0 | 39.0 to 44.3 min | 33.4 to 37.9 min | 40 min wall | 171.2 |
| flow | 1 | 0 | 26.9 min | 54.9 min on 4 threads | 30 min wall | 26.9 |
| model | 20 | 0 | 9.9 to 15.1 min | 10.4 to 13.3 min | 4 CPU min | 240.1 |
| offset | 32 | 44.0 | 1.4 to 2.9 min | 1.3 to 2.0 min | 2.5 CPU min | 56.0 |
| logic | 1 | 55.8 | 5.1 min | not printed | as before | 5.1 |
| slicer | 4 | 56.7 | 12.2 to 13.0 min | 12.0 to 12.4 min | 12 CPU min | 50.1 |
| afe_pulse | 4 | 66.0 | 3.3 to 4.5 min | not printed | | 16.1 |
| thr_dac | 4 | 69.2 | 4.0 to 4.7 min | not printed | | 17.3 |
| preamp | 4 | 70.6 | 1.6 to 2.7 min | not printed | | 8.3 |
| afe_wake | 2 | 72.6 | 4.2 to 4.3 min | not printed | | 8.6 |
| demux | 4 | 75.2 | 2.7 to 2.8 min | not printed | | 11.0 |
| kick, clk_buf, afe_idle, afe_legs, afe_dc, ctle | 22 | 55.7 to 75.7 | under 2 min | not printed | | 9.4 |

The runs held 620 place-minutes, or 78 minutes on 8 cores. The lanes at tt, ss_cold and ff_cold went over their 40 minutes of wall time (43.9, 44.0 and 44.3), and the model bench stays over its budget by a factor of about three.

A scratch trial on the model bench's PRBS9 data run at ss_cold, on that run's deck, showed where its time goes. A longer largest time step (40 or 80 ps against 20) saved nothing (435 s of CPU against 427), because the truncation error sets the step. Without the held slicers, clock buffers and retime latches the run took 176 s. The held slicers are the preamps' real load, so they were kept.

## 10. Clean-clone run at commit 9613fc6, extracted slicer3

`.ci/run` in a clean clone with an empty HOME on 8 cores took 4,497 s (75 minutes) in all, against the 90 minutes that the budget gives the sign-off with the layout and the flow. It ended in SIGNOFF FAIL on the model bench's offset run at ss_cold (doc/notes/offset-wire-loads.md). The empyx configuration's rows took 4,196 s and its faults 215 s. slicer3's configuration ran beside it: its bench at the four corners took 1,802 s, DRC 21 s, LVS 2 s and its layout fault 7 s, and building the layout before sign-off took a few seconds. The lane, now with the extracted slicer3, printed 2,047 (ss_hot), 2,144 (ss_cold), 2,153 (tt) and 2,288 CPU s (ff_cold), 34 to 38 minutes a corner, and the lanes at ss_hot and ss_cold printed 2,710 and 2,746 s of wall time. The wall times of the lanes at tt and ff_cold and of the other benches were not read before that run's folder was removed. The slicer3 bench printed no CPU time in that run, and prints slicer3_cpu_s since.

## 11. Shared cores

### 11.1 Failure

CI's run at commit 437fa06 did not end within its 120 minutes. In a clean-clone run of the same commit on this machine the four lanes printed 4,100 to 4,380 CPU s and took 4,845 to 5,075 s of wall time, and the slicer and afe_pulse benches were still running 111 minutes in. The lane at tt, run alone with `signoff sim` at commit 437fa06, printed 2,560 CPU s and 2,091 s of wall time (blocks 665 CPU s, calibration 157, apertures 877, transient 842). The wider fine sweep of that commit (doc/notes/lane-slicer-deck.md, section 7) accounts for about 370 CPU s of a lane, so most of the lanes' CPU time in CI came from the load, not from the work.

### 11.2 Cause

`.ci/run` started both configurations with the tool's default of all cores each, and the lane and model benches ran two simulator runs at a time inside each place, while the flow ran on four threads. At the start of sign-off that made about 20 simulator threads on 8 cores. A 12 ns run of the lane's calibration deck took 24.6 CPU s alone, 24.5 to 27.8 CPU s with eight copies at once and 35.3 to 38.2 CPU s (70 to 75 s of wall time) with sixteen, so two threads a core cost about a third of the machine.

### 11.3 Fix

`.ci/run` now sets LANE_JOBS=1 and MODEL_JOBS=1, gives slicer3's configuration one core (`signoff run -j 1`) and the lane's configuration the rest (`-j 7` on 8 cores). The flow keeps its four threads, on which its route was recorded, so the machine holds about eleven threads while the flow runs and eight after. Nothing that a bench computes depends on these settings.

### 11.4 Result

`.ci/run` in a clean clone of commit c89d718 with an empty HOME on 8 cores took 5,221 s (87 minutes) and ended in SIGNOFF OPEN for both configurations. The tests took 86 s. The lane configuration's rows took about 82 minutes and its faults 3.6. slicer3's configuration ended after 54 minutes. The table gives each bench's runs from the run folders' file times, as in section 8.

| Bench | Runs | Started, minutes into sign-off | Wall a run | CPU a run (printed) | Place-minutes |
|---|---|---|---|---|---|
| lane | 4 | 0 | 43.9 to 46.8 min | 2,452 to 2,634 s | 182.6 |
| flow | 1 | 0 | 15.4 min | 2,136 s on 4 threads | 15.4 |
| model | 20 | 0 | 8.0 to 10.8 min | 457 to 594 s | 189.7 |
| offset | 32 | 46.5 | 1.0 to 1.8 min | not read | 45.6 |
| logic | 1 | 56.0 | 3.9 min | not printed | 3.9 |
| slicer | 4 | 57.3 | 10.9 to 11.9 min | not read | 45.2 |
| thr_dac | 4 | 68.6 | 4.8 to 5.4 min | not printed | 20.5 |
| kick | 4 | 75.0 | 2.4 to 6.6 min | not printed | 14.1 |
| afe_pulse | 4 | 65.6 | 2.9 to 3.4 min | not printed | 12.7 |
| demux | 4 | 76.6 | 2.5 to 2.8 min | not printed | 10.9 |
| preamp, afe_wake, clk_buf, afe_idle, afe_legs, afe_dc, ctle | 24 | 55.9 to 77.7 | under 3.1 min | not printed | 20.7 |

The runs held 561 place-minutes, or 80 minutes on 7 places. The lanes' parts were 644 to 701 CPU s of block runs, 786 to 851 of apertures and 817 to 885 of transient, and their figures were those of the lanes in the run at commit 437fa06 (0 bit errors and 0 checker mismatches in 144, 144, 144 and 128 symbols at tt, ss_hot, ss_cold and ff_cold). The lanes stay over their 40 minutes of wall time (43.9 to 46.8), and the model bench over its 4 CPU minutes a sample (7.6 to 9.9 CPU minutes, about twice the budget).

A second clean-clone run, at commit d2113d5, which changes only this note and the text of one pending row, took 5,441 s and ended in SIGNOFF OPEN for both configurations, with lanes of 50.1 to 52.6 minutes of wall time and the same bit and checker counts.
