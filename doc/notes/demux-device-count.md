# demux4: device count against the lane simulation budget

## 1. Failure

The first demux4 held 132 transistors in fifteen static transmission-gate latches (eight devices each) and twelve output-driver devices. The six cells of the lane added up to 792 of the roughly 2,200 devices of the transistor-level lane, whose transient ran at about 20 CPU seconds per simulated nanosecond (lane bench at tt, schematic, 2,224 transistors). That is too slow for CI.

## 2. Cause

Static storage was not needed. While the clocks run, no latch of demux4 holds for longer than 2 ns, and the contents are not required across idle because the word alignment discards the first words after wake. Half of every static latch (feedback inverter and hold gate) and the output buffers of Q3 and Q0 therefore carried no function.

## 3. Fix

Every latch is now a C2MOS clocked inverter of four devices, with the clock devices next to the output. The latch count, the clock phases and the order of the bits are unchanged. The last latches of Q3 and Q0 drive the 25 fF output load directly, and Q2 and Q1 take one inverter each to restore the polarity. The cell contains 64 transistors, so six cells contain 384. The demux bench at tt (signoff sim, schematic) now takes 55 to 71 CPU seconds in repeated runs, against 106 before.

The C2MOS latches take their clocks from the CK2, CK2B, CK4 and CK4B complements of clk_div and need no local clock inverter. The pin capacitance was derived from the charge drawn on a rising clock edge in a development deck (schematic). It depends on the data held in the latches, so the larger value of two complementary data patterns is listed below.

| Pin | Before, tt (fF) | After, tt (fF) | After, largest over corners (fF) |
|---|---|---|---|
| CK2 | 3.6 | 2.2 | 2.3 (ff_cold) |
| CK2B | 3.4 | 1.8 | 1.9 (ff_cold) |
| CK4 | 6.2 | 4.2 | 4.5 (ff_cold) |
| CK4B | 6.2 | 4.6 | 4.8 (ff_cold) |

The demux bench represents the other five cells by five times the largest value of each pin (12, 10, 23 and 25 fF). The timing figures at every corner are listed in "clk_div and demux4: clocking and timing", section 4.

## 4. Caveat

Dynamic storage depends on leakage, which is largest at ss_hot. The retention measured with the clocks stopped is given in "clk_div and demux4: clocking and timing", section 3.
