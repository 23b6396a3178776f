# Offset bench: an undecided slicer at ss_cold sample 8

## 1. Failure

In CI's clean-clone run at commit 09c1152 the offset bench printed no figure for ss_cold sample 8, because one decision was between 20 % and 80 % of VDD when it was read, and the deck then trusts none of its searches (offset bench, schematic). The model bench's sample 8 at ss_cold runs the same deck on the same draw and stopped for the same reason, so margin_slow has 7 values at ss_cold. The other 31 samples give a worst residual of 3.39 mV.

## 2. Cause

The deck's log shows the searches of that sample closing within 2 µV of a flip (mid180 at -0.001 mV, lo180 at -0.0019 mV at SIG). A StrongARM at ss_cold with that little input is expected to resolve slowly, and the read comes at a fixed time after the clock. The waveform of the undecided read has not been looked at, so which slicer it was, and whether it settled later, is not confirmed.

## 3. Next step

Read that decision's waveform. If it settles after the read, a read later in the cycle or a bisection whose last step is never closer than the search's resolution would keep the sample. The offset_residual row stays pending until then.

## 4. Waveform of the undecided read

The sample was rerun by hand from the deck as the sign-off tool writes it, with seed 8 at ss_cold (offset deck at commit ae284e8, schematic). It stopped as in CI, and the undecided decision was not one of the two figures quoted in section 2. Those are residuals, the level at which each search closed, and say nothing about how near a probe came to its crossing. The decision that failed belongs to HI of the 180 degree phase (hi180) in the search at code −6, the code below the crossing. That search had already been set aside, because code −5 crossed at −0.26 mV, below zero, so code −5 was the nearer. The deck still went on bisecting its level and read its decisions.

The table below follows that decision. Times are on the deck's own time axis, and the clock is the slicer's own after clk_buf.

| Time (ns) | Event |
|---|---|
| 35.71 | CLK crosses VDD/2 with the input at −0.87 mV at SIG |
| 35.87 to 36.00 | XA and XB stall at 0.59 V |
| 36.19 | XA 0.51 V and XB 0.66 V, still unresolved |
| 36.24 | CLK falls through VDD/2 and the latch is reset |
| 36.31 | OUTP at 0.90 V, set by the partial split |
| 36.45 | read, OUTP at 0.878 V (77 % of VDD) |
| 36.57 | OUTP at 90 % of VDD |
| 36.71 | next CLK edge of that slicer, OUTP at 1.11 V |

The StrongARM was still regenerating 530 ps after its clock rose, and the SR latch finished the decision during the reset phase. It settled high 120 ps after the read and 140 ps before that slicer's next clock edge. The slicer works as designed, and the fault lay in a read instant that assumed every decision complete by then.

## 5. Fix

The bench now reads every decision at 0.85 ns after its clock edge at the source as before, and a decision that is then between 20 % and 80 % of VDD is read again 60 ps before that slicer's next clock edge. It counts as the answer that it has reached by then. A decision still between 20 % and 80 % at that second read counts against the run, which then prints no figure, as before. The level that follows a slow decision is set only after the second read, so the next decision of that phase is not used and the search loses one period. The log counts slow decisions in a note.

A slow decision lies within microvolts of its crossing, so either answer keeps the bracket a true bound at the search's resolution of 0.1 mV (residual) and 1 mV (raw).

Rerun with this read and nothing else changed (hand run, ss_cold sample 8, schematic), the deck found the same decision slow, read it at the rail, and printed every figure. The six residuals were those of the run at ae284e8 to the last digit, with a worst residual of 0.42 mV and a worst raw offset of 5.00 mV.

## 6. Run time

Three changes shorten the run without touching the residual searches.

* The code 0 search starts at the raw offset that the two codes about the crossing predict (the flip of the upper code less that code times the step between the two codes, or the other phase's step where this one was not measured), and its first step is 1 mV plus 15 % of that shift. It used to start 4 mV from the upper code's flip and step out by 8 mV, doubling.
* The separate operating point for the supply value is dropped, since the three operating points for the working levels give it.
* The save list is given again before the second transient, which kept every node of the deck (a peak of 186 MB against 66 MB in hand runs at ss_cold sample 8).

The trim search keeps its idle period after every code. Without it, three of the six codes at ss_cold sample 8 came out one code away, because the first decision after a code change differed at the last codes of the search, where the threshold lies within 0.3 mV of zero.

The two decks were run side by side at ss_cold sample 1 and at ff_cold sample 3 (hand runs, schematic, those at ff_cold with a log line for each decision) on the shared machine, whose load average stood at 6 to 7 on its 8 cores, so the times are not those of an unloaded machine. The table gives what each run took.

| Corner and sample | Deck | Simulated | CPU time | Peak memory |
|---|---|---|---|---|
| ss_cold sample 1 | ae284e8 | 59.9 ns | 192 s | 186 MB |
| ss_cold sample 1 | 8e477eb | 56.9 ns | 172 s | 66 MB |
| ff_cold sample 3 | ae284e8 | 68.9 ns | 243 s | 186 MB |
| ff_cold sample 3 | 6d98963 | 66.9 ns | 213 s | 65 MB |

The new deck takes 11 to 12 % less CPU time at these samples. The saving varies with the sample, from none at ss_cold sample 6 (62.9 ns both) to 5 ns of transient where a large code puts the raw offset far from the upper code's flip. The eight samples at ss_cold took 1,500 CPU seconds in all (`signoff sim`, -j 2, 187 s a sample). A slow decision costs one period of about 3 CPU seconds at ss_cold.

## 7. Results

The bench was run with eight samples at each corner (`signoff sim signoff/empyx.toml offset --corner C --samples 8`, decks 8e477eb at ss_cold and ff_cold and 6d98963 at tt and ss_hot, which differ in a comment only, schematic). The table below gives the worst figures over each corner's samples beside those of CI's clean-clone run at commit 09c1152.

| Corner | Worst residual | CI at 09c1152 | Worst raw | CI at 09c1152 | Slow decisions |
|---|---|---|---|---|---|
| tt | 2.54 mV (sample 4) | 2.54 mV | 20.8 mV (sample 3) | 21.7 mV | 0 |
| ss_hot | 1.64 mV (sample 5) | 1.64 mV | 21.8 mV (sample 3) | 22.3 mV | 0 |
| ss_cold | 1.66 mV (sample 5) | 1.66 mV (7 samples) | 18.6 mV (sample 3) | 18.3 mV | 1 (sample 8) |
| ff_cold | 3.39 mV (sample 6) | 3.39 mV | 22.9 mV (sample 3) | 25.7 mV | 0 |

Every sample printed both figures, and offset_residual (10 mV) and r21_offset_residual (5 mV) are met in all of them. ss_cold sample 8 now gives a worst residual of 0.42 mV and a worst raw offset of 5.19 mV.

Until a slow decision occurs, the residual searches take the same levels as those of the deck at ae284e8, so the residuals agree to the last digit. Hand runs at ss_cold samples 1 and 6 and the replay of sample 8 show this for all six slicers, and the worst residuals of the table match CI's. The raw offsets at ss_cold samples 1 and 6 moved by 0.07 to 0.81 mV, within the 1 mV resolution of that search, because the code 0 search now takes other levels.

The worst raw offset at ff_cold moved by more. At ff_cold sample 3 the raw offset of mid180 came out at −22.9 mV, against −25.7 mV from the deck at ae284e8 (hand runs side by side, schematic), which is CI's worst raw figure at that corner. mid0 of the same sample agreed within 0.08 mV. The old search came down on the crossing with steps of 8 and 16 mV and read ones down to −25.1 mV, and the new one came up from below and read zeros up to −23.4 mV. The same levels thus gave opposite decisions depending on the direction from which they were reached.

## 8. Open points

Both searches depend on their path by more than their resolution. At ff_cold sample 3 the decisions of mid180 at code 0 between −25.1 and −23.4 mV followed the direction of approach (section 7), as a preamp output still settling from the last steps, or a memory of the slicer's last decisions, would make them. That raw figure is then a bound only to about 3 mV. Reading each level twice and keeping the second decision, or closing the bracket from both sides, would show which it is. The residual figures depend on the path of the other searches too. In a trial that held every closed or set-aside search one step beyond its bracket instead of bisecting on, the residual of hi180 at ss_cold sample 6 became 3.44 mV at code −9 against 1.55 mV from the deck at ae284e8 (hand runs, schematic). Its decisions at −3.4 mV at SIG were consistent in each run and opposite between the runs, while the other slicers of that phase decided alike in both. The cause of this 1.9 mV of history is not traced, and that trial is not kept. The slicer's n-well divider and the preamps' slow tails are the first suspects.

Dropping the idle periods of the trim search would save about 5 ns of the 53 to 72 ns that a sample simulates, but it moves the codes, as section 6 shows. Searching both phases in one stage, with the levels set every half period, would save roughly a third of the periods, but each slicer would then follow a partner that decides a different level, which changes what the deck measures.
