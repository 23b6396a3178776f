# clk_div: divider delay against the demux capture window

## 1. Failure

In the first cut of clk_div, CK passed a clock gate (a NAND with the latched EN and an inverter) before the two flip-flops, the slave latch cleared through a NOR in its forward path, and each output had three stages after the slave. The delay from the CK rise to the CK2 edge was 390 ps at tt. With D changing 180 ps after the CK fall, the CK2 edge came only 296 ps before the next D change at tt (demux bench, schematic, read from the waveform), which is below the 300 ps of design review finding R9 before any slow corner is counted.

## 2. Cause

The demux captures at the CK rise plus the divider delay, while D changes about half a CK period earlier and later. The capture sits mid-bit only when the divider delay is close to the delay of D after the CK fall (about 200 ps). Seven gate delays between CK and CK2 put the edge too late, and the slow corners stretch that delay further.

## 3. Fix

EN is now sampled on the CK fall and acts on the next-state multiplexers of both flip-flops, so the flip-flops take CK directly. The clear became a PMOS pull-up on the slave node, and the slave latch is differential, so CK2 and CK2B are each two inverters behind the slave pass gates. The delay from the CK rise to the CK2 edge is now 220 ps at tt, and the capture margin is 479 ps at tt (demux bench, schematic). The other corners are listed in "clk_div and demux4: clocking and timing", section 4.
