# Lane: slicer deck for the apertures and the calibration

## 1. Design

The lane bench measures the slicers' sampling instants and their raw offsets through CAL on a deck that holds only the blocks between the pads and the retime latches. The deck contains the EN inverter, the afe with bias_gen, the three threshold preamps, both clk_buf, both slicer3 with the 180° clock-load dummy, and the nine retime latches, with the lane's own wire loads. zero_replica, thr_dac, clk_div and the six demux4 are left out. Each threshold line is a source at its code's string tap (the DAC's centre tap plus the code's offset in steps, both measured by the front-end run) behind the DAC's tap resistance and reservoir (1.5 kΩ, 0.3 pF), as in the kick, slicer and offset testbenches. CKB0 carries clk_div's clock-pin gate area (6.15 µm of NMOS, 1.95 µm of PMOS) as a pair of dummy devices, which the 180° buffer already carries in the lane. The deck holds 708 of the lane's 2,081 MOS devices.

ngspice draws each device's mismatch in the order of the flattened netlist, so a device draws other values when a device before it is added or removed. Every lane deck therefore lists the blocks of the slicer deck first, in the lane's order, and the four blocks that the slicer deck leaves out after them. A mismatch sample then draws the same values for every device that the two decks share, and the clock-divider dummies, which come last, draw their own. This order was checked on a deck of three devices, where removing the middle one left the first device's current unchanged and gave the third the second's draw. It also changes which values a given seed gives the lane's devices, so the samples of the mismatch note (lane at ss_cold, commit d3d4202) are not reproduced draw for draw.

## 2. Sampling instants

The transmitter sends the 1 GHz square wave of the whole-lane run, between the outer levels through the channel, and each cycle's rising edge is aimed at a chosen delay after the 0° clock with the falling edge half a period later. A rising and an inverted run go side by side, so every slicer sees SIG rise and fall through its threshold, and its aperture is the mean of the two instants. Each run is two transients.

| Sweep | Aims after the 0° clock | Step | Cycles at tt |
|---|---|---|---|
| Coarse | −300 to +100 ps | 25 ps | 17 |
| Fine | each slicer's bracket, ten steps (one coarse step) wider on each side | 2.5 ps | 122 rising, 121 falling |

A slicer's bracket is the range of delays after its clock that its coarse decisions leave for the instant, mapped onto aims through the lag between an edge's aim and SIG's crossing of that threshold in the coarse run. Brackets that overlap share their cycles. The fine run gives each instant as the whole-lane run did, from the delay at which SIG less its threshold best predicts every decision. The coarse run of a polarity must bracket all six instants, otherwise the bench stops with an error that names the slicer.

The waveforms of the tt fine run (SIG, both clocks at the slicers, the three threshold lines and the six decisions) show each decision turning once, within its own window, and the slicers' kick moving the lines by 3.7 to 6.2 mV peak to peak. The lines' means were 0.3927, 0.5319 and 0.6824 V for LO, MID and HI, against 0.3927, 0.5311 and 0.6819 V on the lane's loaded lines (lane bench at tt, commit eb17102, schematic).

## 3. Calibration through CAL

All six slicers step through their trial codes inside one transient, with CAL and SHORT high and each threshold line at its working code. Each trim bit is a piecewise-linear source through 1 kΩ. A 0° slicer's bits move a quarter period before its cycle starts and a 180° slicer's a quarter period after, so every bit moves while its slicer is in reset. Every code is held for six cycles, and its last three decisions are read, of which two decide.

| Transient | Codes of each slicer | Length |
|---|---|---|
| First | −24, −16, −8, 0, 8, 16, 24 | 43.7 ns |
| Second | the seven steps inside its bracket | 43.7 ns |

The result is the least step whose decision is 0, 32 where step 31 still gives 1 and −31 where step −31 already gives 0, which is what the bisection over six whole-lane runs returns for decisions that fall once with the step. Section 4 shows that the decisions through CAL keep a memory of about one step, so the two searches can differ by one step. Decisions that rise again after falling stop the bench with an error. The known-answer tests run both searches on synthetic slicers at every turn from −31 to 32.

## 4. Agreement with the whole-lane methods

The whole-lane methods (the aperture and calibration functions at commit bb912b0) were run at ss_cold on the inputs of the lane bench's own ss_cold run at commit eb17102: the model's instant 6,031.2 ps after a symbol starts, threshold codes 19, 32 and 44, trims 0, +1, +1, 0, 0 and −1, and a clock delay of 89.3 ps (schematic, the same netlist and header). The table compares each slicer's instants on SIG's two edges and their mean, in picoseconds after its clock.

| Slicer | Whole lane, rising | Whole lane, falling | Whole lane, mean | Slicer deck, rising | Slicer deck, falling | Slicer deck, mean | Difference of means |
|---|---|---|---|---|---|---|---|
| s0lo | −68.5 | −88.5 | −78.5 | −65.5 | −90.5 | −78.0 | +0.5 |
| s0mid | −94.0 | −72.5 | −83.25 | −96.0 | −68.5 | −82.25 | +1.0 |
| s0hi | −67.0 | −61.5 | −64.25 | −67.0 | −62.5 | −64.75 | −0.5 |
| s180lo | −69.5 | −88.0 | −78.75 | −66.0 | −89.0 | −77.5 | +1.25 |
| s180mid | −92.5 | −71.5 | −82.0 | −92.0 | −70.0 | −81.0 | +1.0 |
| s180hi | −66.0 | −67.0 | −66.5 | −65.0 | −65.0 | −65.0 | +1.5 |

The apertures agree within 1.5 ps, and the phases' spreads are 19.0 and 15.5 ps on the whole lane against 17.5 and 16.0 ps on the slicer deck. Single edges differ by up to 4 ps, which is within the whole-lane sweep's own 6 ps step. Run one at a time on a shared machine, the two whole-lane transients took 734 CPU s (896 s wall) and the four slicer-deck transients 325 CPU s (367 s wall).

A fine sweep at 3 ps with one step of margin was also run on the same inputs. It held 51 and 61 cycles at ss_cold and took 280 CPU s, and its means lay within 2.0 ps of the whole lane's. At tt it moved the means by up to 2.75 ps from the 2.5 ps sweep. It saved about 14 % of the aperture part's CPU time, which did not justify the coarser instants, so it was not kept.

The calibration was compared at tt and ss_cold on the working codes of the same runs. The table gives the turn step of each slicer in the order s0lo, s0mid, s0hi, s180lo, s180mid, s180hi.

| Search | tt | ss_cold |
|---|---|---|
| Bisection, six whole-lane runs | 0, 0, +1, 0, 0, +1 | 0, 0, +1, 0, 0, +1 |
| Stepped, read from each code's first cycle (commit eb17102) | +1, +1, 0, +1, +1, 0 | 0, +1, +1, 0, 0, −1 |
| Stepped, read after three cycles of settling (commit 6f0223b) | +1, +1, 0, +1, +1, 0 | 0, 0, 0, 0, +1, 0 |

The stepped search itself returned the bisection's answer on every synthetic slicer, so the differences come from the decisions, which depend on what came before them. Two runs at tt with every trim at code 0 for 25 ns from the operating point, one of the whole lane and one of the slicer deck, gave the same 23 decisions for each slicer: 0 throughout for LO and MID, and 0, 1, 1, 1 and then 0 throughout for HI. Two causes follow.

- The bisection reads the last three of five decisions after its operating point, which for HI are 1, 1 and 0 at code 0 before the decision settles to 0. Its HI turn at +1 is one step high at tt.
- The decision at a code depends on the decisions before it. On the slicer deck at tt, LO and MID decided 1 at code 0 for all six cycles after eighteen cycles of 1 at codes −24 to −8, and 0 for 23 cycles from the operating point. The stepped search approaches each code from the side that decides 1, so its turn lies at the top of this band, one step above the bisection's for LO and MID.

The whole lane holds the same memory. With every trim at −8 for ten cycles and then at 0, its LO and MID slicers decided 1 for all thirteen cycles at code 0, and HI decided 0 from the first (whole-lane calibration deck at tt, schematic).

At ss_cold a slicer whose offset lies near its code-0 threshold also dithers from cycle to cycle. The decisions at code 0 read 110001 (s0hi), 100101 (s180mid) and 100010 (s180hi) on the slicer deck and 01111, 00001 and 01110 in the bisection's whole-lane runs, while every other code gave the same decision each cycle. Each code is held three cycles before its three decisions are read, because the first decisions after a step from −8 to 0 repeated the ones before it (100000 and 110000 for s0lo and s0mid at ss_cold). The two searches therefore agree within one step at both corners and differ by one step for four slicers at tt and three at ss_cold. The turn is not known more closely than the band, and a search that reads each code from both sides and takes the middle of the band would remove the bias of either approach. That search has not been built.

## 5. Lane figures

With the slicer deck the lane carried PRBS7 with 0 bit errors in 144 symbols at tt and at ss_cold (lane bench, schematic, tt at commit 6f0223b and ss_cold at commit 1b7e612). The table gives the lane's other figures at both corners.

| Figure | tt | ss_cold |
|---|---|---|
| Turn steps s0lo to s180hi | +1, +1, 0, +1, +1, 0 | 0, 0, 0, 0, +1, 0 |
| Apertures s0lo, s0mid, s0hi | −57.5, −51.25, −67.0 ps | −78.25, −81.0, −65.25 ps |
| Apertures s180lo, s180mid, s180hi | −57.25, −52.5, −68.5 ps | −78.0, −83.5, −64.5 ps |
| Aperture spread (0°, 180°) | 15.75, 16.0 ps | 15.75, 19.0 ps |
| Smallest eye at SIG | 105.2 mV | 74.3 mV |
| Wake on D[23:0] | 26.1 ns | 32.3 ns |
| Capture margin | 436 ps | 408 ps |
| Energy | 4.51 pJ/bit | 3.07 pJ/bit |

## 6. Run time

The lane prints the CPU and wall time of each of its parts (lane_blocks_cpu_s, lane_calibration_cpu_s, lane_aperture_cpu_s, lane_transient_cpu_s and the rest, with lane_cpu_s and lane_wall_s for the whole bench), and the CI run-time note tabulates them. While it runs it prints its own lines as they come and, every minute, the simulated time of each transient whose log has grown, and `make lane` follows the bench's log while `signoff sim` runs, because the tool prints a bench's figures only at its end.

## 7. Sweep window and fine margin

The coarse sweep first ran from −400 to 0 ps, and each fine bracket was two fine steps wider than its coarse bracket on each side. Once the logic took the 180° decision of each slot as the earlier symbol (doc/notes/logic-symbol-order.md), training on the model found LO code 21 instead of 22 at ss_hot and HI code 46 instead of 47 at ss_cold, because the slicer model's noise draws fell on other symbols. In CI's clean-clone run at commit 7179729 the lane then stopped at both corners before its transient. At ss_hot s0lo decided high in every coarse cycle, the last of which put SIG's rise through LO 2 ps after the clock, so its instant lay beyond the window (it was +2.5 ps with code 22 at commit db07905). At ss_cold s180hi turned in the last coarse cycle, and its fine bracket missed the instant.

The instants of the lanes recorded here and in the lane runs at commit db07905 lie between −96 and +6 ps, so the coarse window now runs from −300 to +100 ps with the same 17 cycles (commit 3483105), and a test places instants at −80 and +10 ps in the bench's own window. With that window the lane at ss_cold stopped again, now on s0hi's falling edge. Its coarse cycles turned between SIG crossing HI 26 ps and 1 ps before the clock, but in the fine run, whose cycles before that bracket had served other slicers 80 ps earlier, s0hi decided high for every crossing from 38 ps before the clock on, so no delay inside the bracket explained its decisions. The decision depends on the cycles before it by more than the two fine steps of margin.

The fine bracket is now one coarse step (ten fine steps) wider on each side. The fine runs with that margin, rebuilt on the coarse runs of the lane runs at commit 3483105 and simulated on their decks, gave every instant at all four corners. s0hi's falling instant at ss_cold is −21 ps, against −18 ps at commit db07905, and the other instants lie within 3 ps of those that the lane runs at 3483105 found at tt, ss_hot and ff_cold. The fine runs hold 111 to 125 cycles against 58 to 68, which nearly doubles the fine transients.
