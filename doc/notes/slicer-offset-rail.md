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

The trim search keeps its idle period after every code. Without it, three of the six codes at ss_cold sample 8 came out one code away, because the first decision after a code change differed at the last codes of the search, where the threshold lies within 0.3 mV of zero. The residual searches are unchanged.

RUNTIME_TABLE

## 7. Results

RESULTS_TABLE

## 8. Open points

The residual figures depend on the path of the other searches by more than the search's resolution. In a trial that held every closed or set-aside search one step beyond its bracket instead of bisecting on, the residual of hi180 at ss_cold sample 6 became 3.44 mV at code −9 against 1.55 mV from the deck at ae284e8 (hand runs, schematic). Its decisions at −3.4 mV at SIG were consistent in each run and opposite between the runs, while the other slicers of that phase decided alike in both. The cause of this 1.9 mV of history is not traced, and that trial is not kept. The slicer's n-well divider and the preamps' slow tails are the first suspects.

Releasing the idle periods of the trim search would save about 5 ns of the 55 to 65 ns a sample, and searching both phases in one stage with levels set every half period would save roughly a third of the periods, but each changes which decision the slicers see before their own and so what the deck measures.
