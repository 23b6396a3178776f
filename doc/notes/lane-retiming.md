# Lane: retiming of both phases before the demuxes

## 1. Failure

Only the 0° decisions passed a retime latch. A 180° demux input changed at its slicer's decision time, so its capture margin was 500 ps less the distance between that time and the divider delay, and a decision 450 ps after the clock left about 50 ps. With a latch behind the 180° slicers alone, transparent while CKB180 is low, the 180° inputs change 12 to 26 ps after CKB0 rises plus a latch delay, which is 115 to 197 ps from the capture at CKB0 plus the divider delay. No capture instant shared by the six demuxes can lie 250 ps from both phases' changes.

## 2. Design

Every slicer output passes a retime_latch transparent while its own clock is low, and each 180° decision then passes a second retime_latch transparent while CKB0 is low. All six demux inputs therefore change one latch delay after CKB0 falls, whatever the decision time of the slicer, as long as the decision settles before its own clock falls. The demux captures on both edges of CK2, one divider delay after each CKB0 rise, so the capture margin is 500 ps less the difference between the divider delay and the latch delay. CKB0 drives six latches and clk_div, CKB180 three latches, and the dummy load on CKB180 stays the gate area of clk_div and three latches.

The pipeline from a decision to D[23:0] is fixed by the clocks. The CK2 edge that follows CKB0 rise n captures the 0° decision of rise n − 1 and the 180° decision that followed rise n − 2. A demux4 brings a capture to Q(i) at the CK250 fall 6 − i CK2 edges later, so Q0 of every demux holds a decision made 7 CK0 cycles before the CK250 fall (the 180° decisions half a cycle later than the 0° ones). The lane bench aligns D[23:0] by this count and never searches for the alignment after wake.

## 3. Results

The demux bench drives clk_div, four demux4 and six retime_latch from CK0 and CK180 through 50 Ω and clk_buf, with PRBS7 decisions that change early or late after each phase's clock at the slicers. The figures come from `signoff sim signoff/empyx.toml demux` (schematic).

| Figure | tt | ss_cold | ff_cold | Limit |
|---|---|---|---|---|
| decision_early_ps | 150.6 | 154.1 | 146.7 | about 150 |
| decision_late_ps | 485.5 | 490.8 | 479.4 | about 480 |
| capture_margin_ps | 448.0 | 424.0 | 457.4 | at least 300 |
| divider_delay_ps | 195.3 | 271.8 | 142.4 | |
| order_latency_0_cycles | 7 | 7 | 7 | |
| order_latency_180_cycles | 7 | 7 | 7 | |
| order_ok | 1 | 1 | 1 | 1 |

The dynamic latches leave floating nodes at the operating point, where ss_cold did not converge until the bench set a 10 GΩ shunt on every node.
