# flow: stock OpenROAD flow of the training logic

## 1. Design

The training logic (top `empyx_logic`, all of `rtl/`) is taken from RTL to a routed layout by the stock OpenROAD flow in `$FLOW_HOME` with the platform ihp-sg13g2. `make flow` calls the stock Makefile with `flow/config.mk` as its design configuration and then times the routed result with OpenSTA at the slow and at the fast Liberty corner, each in a session of its own (`flow/sta.tcl`). Every output goes to `build/flow/`, or to the run's folder when the sign-off tool runs the bench, and nothing of `$FLOW_HOME` is copied into the repository. The flow stops at the merged GDS, because `make lvs` fails as installed.

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS | slow fast | repair at 1.08 V, 125 °C and at 1.32 V, −40 °C |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | allowance for the routed parasitics |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 | detailed routing converges |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty limits every buffer to a fanout of 8 |
| MAKE_TRACKS | 0.48 µm by 0.42 µm on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | shorter detailed routing |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells among the fillers |
| SKIP_REPORT_METRICS | 1 | the bench times the result itself |

Yosys's abc needs `TMPDIR=/tmp`, which the make target sets.

## 2. Constraints

`flow/constraint.sdc` names ports and clocks only, so it holds on the flat netlist. The clocks are given in the following table.

| Clock | Port | Period | Source |
|---|---|---|---|
| CK250 | ck250 | 4 ns | CK4 of clk_div |
| CLK_REF | clk_ref | 8 ns | bench reference, never gated |

The two clocks are unrelated. Every path between them ends in a two-flop synchronizer or carries a value held under request and acknowledge, and the acknowledge passes two flops of the receiving clock before the value is used. Each crossing is therefore bounded by one period of the receiving clock with `set_max_delay -ignore_clock_latency` (8 ns into CLK_REF, 4 ns into CK250) and has no hold check. A first run bounded both directions by 4 ns. The logic before its repairs then fed its 72-bit decision count from the CK250 flops straight into the search logic of thr_adapt, and that path missed the bound by 2.7 ns in the flow's own repair after global routing, so the run was stopped and the bound into CLK_REF was set to the CLK_REF period.

D[23:0] comes from the demux4 output latches, which change at the CK4 rise, and the logic samples it at the CK250 fall. On the demux bench the change comes 0.12 to 0.37 ns after the CK4 rise, at least 1.63 ns before the CK4 fall and at least 2.12 ns after it (q_setup_ns and q_hold_ns in "clk_div and demux4: clocking and timing", section 4, schematic). The input delay is 0.10 ns minimum and 0.50 ns maximum after the CK250 rise, which leaves 0.13 ns for the wires from the demuxes. The 0.10 ns minimum is an assumed hold bound and not the lane's timing. At the lane's pins, with the channel, the bench transmitter and the extracted slicer3, D[23:0] leaves 10 % of its swing 0.012 to 0.18 ns after CK250 crosses VDD/2 and crosses VDD/2 itself 0.104 to 0.33 ns after it, the earliest at ff_cold (lane bench at commit db07905 at tt, ss_hot, ss_cold and ff_cold, read from the waveforms after wake), so D can begin to change as early as the CK250 rise. The hold slack of D covers this, because D is captured on the CK250 fall. OpenSTA on the routed logic of the flow bench at commit e8be0df gives 1.753 ns of hold slack on D with the fast library, so a change at the CK250 rise itself, 0.10 ns before the bound, would still leave about 1.65 ns. The first demux stage captures at least 300 ps away from a change of its data (finding R9, 409 to 437 ps at tt, ss_hot and ss_cold on the lane bench of CI's clean-clone run at commit 9d5b793, schematic), so D carries the decided bits and only the output latch sets its timing.

The repaired logic inverts CK250 once, and every flop of that domain is a rising-edge flop on the inverted clock (CK250' in the timing reports). The stock clock-tree step would clone that inverter beside every flop it drives, so `flow/cts_pre.tcl` turns the cloning off and the tree is built below the one inverter. The logic before its repairs had a clock inverter at each of its falling-edge flops, which gave 415 warnings (CTS-0041) of clock nets with one sink.

The bus, the reset and the lane controls belong to CLK_REF. Their ports have 2 ns of input and output delay, 0 ns minimum, and every output carries 20 fF. A derate of 0.95 early and 1.05 late applies to cell and net delays.

## 3. Figures

The bench `flow` runs `python3 -m flow.bench`, which calls `make flow` with 4 threads and prints the figures below. OpenSTA loads one Liberty corner at a time with the routed layout's SPEF from OpenRCX, propagated clocks and the derate, and reports the worst path of every path group. The parser (`flow/figures.py`) takes the worst of them, and any missing report or unreadable section ends the bench with an error.

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup and hold slack with the slow library, recovery and removal included |
| setup_slack_fast_ns, hold_slack_fast_ns | the same with the fast library |
| route_violations | violations after the last detailed-routing iteration plus the nets that break the antenna rule |
| area_um2 | core area |
| cells, flops | placed cells other than fillers, and edge-triggered flops |
| flow_wall_s, flow_cpu_s | wall and CPU time of `make flow` |

## 4. Results

The bench was run by `signoff sim signoff/empyx.toml flow` (no corners) with 3 threads on the shared 8-core machine, whose load stood at about 10 throughout. Run A holds the logic before its repairs (commit 3306721, RTL of commit bb912b0) and run B the repaired logic (commit 1d6a811, RTL of commit c9d770b). The figures of both runs are listed below.

| Figure | Limit or budget | Run A | Run B |
|---|---|---|---|
| setup_slack_slow_ns | at least 0 | 0.257 | 0.119 |
| hold_slack_slow_ns | at least 0 | 0.268 | 0.258 |
| setup_slack_fast_ns | at least 0 | 1.446 | 1.582 |
| hold_slack_fast_ns | at least 0 | 0.082 | 0.106 |
| route_violations | at most 0 | 0 | 0 |
| area_um2 | none | 425,673 | 419,475 |
| cells | none | 11,355 | 10,773 |
| flops | none | 1,120 | 961 |
| flow_wall_s | 30 minutes on 4 threads in CI | 1,323 | 1,051 |
| flow_cpu_s | none | 2,214 | 2,272 |

A rerun of run B's design at commit fc04fa8, whose changes touch comments and documents only, gave the same figures in 949 s of wall time and 2,253 s of CPU time.

Synthesis gave 10,857 cells of 150,227 µm² in run A and 10,799 cells of 147,597 µm² in run B. Detailed routing converged in both runs, in 5 iterations in run A. In run B it reached 0 violations in 7 iterations. One net then broke the antenna rule, and the routing pass after its repair went from 1 violation to 0.

In run B the worst setup path at the slow corner runs inside the PRBS checker, from the held mismatch flags to the mismatch count, through 14 cells in one CK250 period. The flow's repair after global routing left the checker's paths 0.14 ns short by its own estimate, and the routed extraction gives 0.119 ns of slack. D[23:0] has 2.02 ns of setup slack at the slow corner and 1.76 ns of hold slack at the fast corner, and the crossings keep at least 0.52 ns inside their bounds. The insertion delay of CK250 through its inverter is about 0.8 ns at the slow corner, and the skew of each clock is at most 0.19 ns at the slow corner and 0.09 ns at the fast one.

REFINE's trim step was then changed to one step a half code (doc/notes/logic-refine-trim-step.md). The flow bench on that RTL in CI's clean-clone run at commit 2114ced gave 0.186 ns of setup slack and 0.254 ns of hold slack at the slow corner, 1.594 ns and 0.095 ns at the fast corner, no routing violation, 394,861 µm² and 10,209 cells with 961 flops, in 1,613 s of wall time and 3,296 s of CPU time on 4 threads. The same figures came from a run of the bench alone at commit 077c6df.

therm2gray then took the 180° decision of each slot as the earlier symbol (doc/notes/logic-symbol-order.md). The flow bench on that RTL, run by `signoff sim signoff/empyx.toml flow` at commit e8be0df with 4 threads while four lane runs shared the machine, gave 0.234 ns of setup slack and 0.259 ns of hold slack at the slow corner, 1.595 ns and 0.078 ns at the fast corner, no routing violation, 394,861 µm² and 10,184 cells with 961 flops, in 1,196 s of wall time and 3,533 s of CPU time.

## 5. Run time

Detailed routing takes most of the time, 841 s of the 1,009 s that the stock flow spent in run B, and the timing of both corners about 40 s more. The bench's own `minutes = 60` is a guard against a hung run and no budget.
