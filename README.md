# Empyx

Empyx is a 2 GBd PAM4 receive lane (4 Gb/s) for the host-facing electrical side of an optical-module retimer, in IHP SG13G2 1.2 V CMOS. A current-mode common-gate front end terminates the line, an RC-degenerated CTLE adds gain and peaking, and a PMOS mirror takes the difference of the two legs, so one single-ended signal (SIG) reaches the slicers with the common mode already cancelled. Three threshold preamps, one for each threshold of a resistor-string DAC referenced to a zero-input replica, amplify SIG less the threshold into a differential pair near 0.8 V, where six NMOS StrongARM slicers with capacitive trim, three a phase at half rate, decide at every corner. Retime latches and CMOS 1:4 demuxes bring the decisions down to 250 MHz for the logic.

## 1. Block diagram

```
 bench TX ─ stripline (0.84 m, 7 dB at 1 GHz), 100 nF ────┬─ PADP ─ rx_pad ─┐
                                                          └─ PADN ─ rx_pad ─┤ cal_short
                                                                            cg_term ─ ctle ─ mirror_diff ─ SIG ─ thr_preamp × 3 ─┬─ slicer3 (0°) ─── 3 × retime_latch ─ 3 × demux4 ─┐
                                               cg_bias, bias_gen ───────────┘                                 ▲ CAL             │                                                  ├─ D[23:0]
                                                             zero_replica ─ VZERO ─ thr_dac ─ VTH_HI/MID/LO ───┘                 └─ slicer3 (180°) ─ 6 × retime_latch ─ 3 × demux4 ─┘
 CK0, CK180 (1 GHz) ─ clk_buf × 2 ─ slicers and latches ;  clk_div (÷2, ÷4 of CK0) ─ demuxes, CK250
```

Every block is one hand-written subcircuit in `analog/`, with the reason for each size beside the device. The levels `afe`, `slicer3` and `rx_lane` connect the blocks and carry an estimated wire load on every net that crosses between them.

## 2. Results

The figures below come from `signoff run` in CI's clean clone at commit 9613fc6 (`.ci/run` with an empty HOME on 8 cores, 4,497 s in all), unless a row names another run. slicer3, the three StrongARM slicers of one phase with their trim, is drawn and simulated as extracted from its layout in the lane, kick, clk_buf and thr_dac benches, and those figures are marked extracted. Every other transistor figure is a schematic simulation with estimated wire loads, and the figures marked model are estimates of the link model. Error counts are over the symbols stated, and a run of that length proves no low error rate. That run ended in SIGNOFF FAIL for one reason, which commit b30458a mends: the offset deck had lost the slicers' estimated wire loads when slicer3's moved into its layout, and the model bench's run of it at ss_cold ended on a decision still between the rails, so fit_residual and margin_nominal_slow gave no value there. The rows marked unmet stand in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN at best and nothing is signed off.

The table gives the specification's rows.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| prbs_errors_tt, prbs_errors | 0 bits | 0 in 144 symbols (288 bits) at each of tt, ss_hot, ss_cold and ff_cold | every corner | transistors, extracted slicer3 | met |
| prbs_symbols_tt, prbs_symbols | at least 127 | 144 at each corner | every corner | transistors | met |
| lane_checker_errors, lane_checker_symbols (own rows) | 0 errors in at least 127 symbols | 0 in 144 symbols at tt and ss_hot and 0 in 128 at ff_cold (lane bench, `signoff sim` at commit 3483105), 0 in 144 at ss_cold (the D[23:0] words of the lane run at commit db07905 through the logic of commit e8be0df), against 147, 147, 148 and 129 with the logic of db07905 | every corner | transistors, extracted slicer3, logic in Icarus | met |
| eye_min_slow | at least 50 mV | 92.3 mV (ss_hot), 88.7 mV (ss_cold) at SIG over the 144 symbols of the bit count | slow | transistors, extracted slicer3 | met |
| energy_tt | at most 8 pJ/bit | 4.76 pJ/bit | tt | transistors, extracted slicer3 | met |
| wake_slow | at most 50 ns | 14.3 ns (ss_hot), 20.3 ns (ss_cold) on D[23:0] | slow | transistors, extracted slicer3 | met |
| model_agreement | at most 20 % | 0.8 % (tt), 3.5 % (ss_hot), 2.4 % (ss_cold), 0.8 % (ff_cold) | every corner | model and transistors, extracted slicer3 | met |
| eye_mid_width (stretch) | at least 0.3 UI | 0.58 (tt), 0.46 (ss_cold) to 0.65 UI (ff_cold) | every corner | transistors, extracted slicer3 | met |
| idle_power_tt (stretch) | at most 1 mW | 1.53 mW | tt | transistors, extracted slicer3 | unmet, printed |
| offset_residual | at most 10 mV | 3.10 mV at ss_cold, worst of 8 samples (offset bench, `signoff sim` at commit b30458a); the other corners were not run at b30458a, and CI's run at 9613fc6, whose offset deck lacked the slicers' wire loads, gave 3.56 mV at worst over the four corners | every corner | schematic block bench | met |
| offset_raw (stretch) | none | 27.7 mV at worst over the four corners, 8 samples each (CI's run at 9613fc6, without the slicers' wire loads) | every corner | schematic block bench | printed |
| ctle_boost_slow | at least 6 dB | 6.12 dB (ss_hot), 6.24 dB (ss_cold) | slow | schematic | met |
| margin_slow | at least 4 mV | -1.88 to 4.13 mV over 8 samples at each slow corner | slow | model | unmet, pending |
| logic_failures | 0 cases | 0 | none | logic bench on the slicer model | met |
| logic_cases | at least 4 | 48 (16 cases at three phases of CK250, logic bench at commit e8be0df) | none | logic bench on the slicer model | met |
| setup_slack_slow, setup_slack_fast | at least 0 ns | 0.234 ns (slow), 1.595 ns (fast), flow bench at commit e8be0df | flow | routed logic, OpenSTA with a 5 % derate | met |
| hold_slack_slow, hold_slack_fast | at least 0 ns | 0.259 ns (slow), 0.078 ns (fast), flow bench at commit e8be0df | flow | routed logic, OpenSTA with a 5 % derate | met |
| route_violations | 0 | 0, flow bench at commit e8be0df | flow | routed logic | met |
| logic_area (stretch) | none | 394,861 µm² of core, 10,184 cells, 961 flops, flow bench at commit e8be0df | flow | routed logic | printed |

The lane bench also passes the D[23:0] words read after wake through empyx_logic compiled in Icarus, so the logic's own decode and PRBS7 checker judge the lane's data beside the bench's count by the clocks (doc/notes/logic-symbol-order.md). The lane measures each slicer's sampling instant on SIG's rising and on its falling edges, on a deck of the afe, the preamps, the clock buffers, the slicers and the retime latches, and places each phase's clock at the mean of its three apertures. With the extracted slicer3 they spread by 18.25 ps at tt, 6.5 ps at ss_hot, 29 ps at ss_cold and 31 ps at ff_cold, where the HI preamp is slower than MID, so r31_aperture_spread (20 ps) is unmet at ss_cold and ff_cold, and the lane carries PRBS7 without error there too (doc/notes/lane-slicer-aperture.md). The clocks sit at the instant of the link model fitted on a PRBS9 run of the front end, whose smallest eye agrees with the transistors' within 3.1 % at every corner, against 40.2 % at ss_cold for the earlier isolated-pulse model (doc/notes/model-fitted-response.md). The eyes at SIG are measured over the symbols of the bit count, after the wake limit. The eye at each preamp's output, referred to SIG through its gain at the crossing, falls 52.1 % (tt), 39.4 % (ss_hot), 41.8 % (ss_cold) and 53.7 % (ff_cold) short of SIG's eye at the same instants against the 10 % of row r44_preamp_eye, because the referred output eyes are largest 40 to 80 ps after the slicers sample them and each clock edge notches the outputs (doc/notes/lane-preamp-eye.md). The notch is the largest term at every corner, and three recorded attempts on the preamps' loads and currents gave at best 35.8, 25.2, 25.6 and 39.8 % at 2.4 times the preamps' power, with a wider aperture spread, so none was kept (doc/notes/thr_preamp-output-eye.md). With the extracted slicer3 every decision in the four lanes still reaches its demux input at least 408 ps before the capture edge (r9_capture_margin, 408 to 448 ps), and the lane takes 34 to 38 CPU minutes a corner (lane_cpu_s). The margin at 1e-12 stays under 4 mV at both slow corners, because the ISI sum over 127 UI is 0.20 to 0.24 of the main cursor there against the plan's 0.193. The eyes at tt and ss_cold below come from the lanes of that run, and after them the fitted model's eyes and margin at ss_cold against the sampling instant (model estimate, 1.5 mV rms noise, 5 ps rms jitter, no offset). The lane's trims and thresholds are the codes that the training logic found in Icarus on the model of that corner, fed with the raw offsets of a calibration run through CAL at that corner. Two mismatch samples of the calibrated lane at ss_cold, trimmed by up to 14 steps, each carried 144 symbols without error (`make lane-mismatch` at commit d3d4202, before the slicer deck, doc/notes/lane-mismatch.md).

slicer3 is drawn in Magic from the kit's generators by `layout/slicer3.tcl` (below, `make layout-plot`), one row of devices a slicer under a channel of Metal3 tracks, and `signoff run signoff/slicer3.toml` finds no DRC error and an LVS match. It measures 197.2 x 94.2 µm (18,578 µm², slicer3.area_um2) and carries 2,245 fF of wiring over all its nets (slicer3.wiring_fF), of which about 35 fF sits on each of DP, DN, XA and XB of every slicer (extracted, same run). That wiring nearly doubles the decision time in the slicer3 bench, 627 ps at tt and 434 ps at ff_cold against 300, with wrong or unsettled decisions at ss_hot and ss_cold (`signoff run signoff/slicer3.toml` at commit 689050a, extracted slicer3 among schematic neighbours, against 326 ps at tt for the schematic slicer3), so the row slicer3_decision stands in `signoff/pending` (doc/notes/slicer3-layout.md). The offset and slicer benches place the schematic slicer, because the specification judges the residual offset on a schematic block bench.

![slicer3 layout](doc/slicer3_layout.png)

![Eye at SIG, tt](doc/eye_tt.png)

![Eye at SIG, ss_cold](doc/eye_ss_cold.png)

![Model margin scan, ss_cold](doc/margin_ss_cold.png)

The training trace of the logic bench's bring-up case on the slicer model is shown below (`make logic`).

![Training trace](doc/training_trace.png)

The project's own rows for the design review (doc/design_review.rst) and the blocks are in `signoff/empyx.toml`, and the figures below come from the same run. The three preamps meet every row of their own at the four corners (gain 1.14 to 1.42, bandwidth 1.60 GHz or more, output common mode 0.747 to 0.871 V, preamp bench), and mirror_diff's legs reach SIG within 3.0 to 7.9 ps of each other (R27). The StrongARM slicer decides ±2 mV at SIG, after a partner decision of each sign, in 291 ps at tt, 393 ps at ss_hot and 397 ps at ss_cold against 300, and at ff_cold the MID and LO slicers decide wrongly at codes 16 and 31 after a low decision of the other phase, whose reset moves their threshold, so slicer_delay and slicer_resolution are pending after three recorded attempts each; every trim step lies between 0.79 and 1.19 LSB of 1.28 to 1.88 mV at SIG (slicer bench, schematic, doc/notes/slicer-threshold-search.md). The kick at SIG through the preamps is 2.03 to 2.64 mV at the four corners (kick bench, extracted slicer3), and the mirror's transient headroom is 53.6 mV or more (afe_pulse bench). The DAC's worst tap error is 0.56 LSB at ss_cold, and the middle preamp's divided threshold lies within 0.71 LSB of its final level from 20 ns after wake (thr_dac bench). With PRBS7 through the channel from before wake, SIG's level means settle within 5 mV in 11.4 ns at ss_hot and 11.2 ns at ss_cold, and its eyes within 10 % of their settled heights in 4.4 and 8.4 ns (afe_wake bench, doc/notes/afe-wake-data.md), after bias_gen gained a second tail-bias branch. The fitted model leaves 0.33 to 1.51 mV rms of SIG unexplained at the four corners against the 3 mV of row fit_residual. The planted faults `tests/faults/ctle_cap_tenth.patch` and `tests/faults/refine_trim_direction.patch` are caught by ctle_boost_slow and logic_failures, and the layout fault `tests/faults/slicer3_trim_gate.patch` (one trim capacitor's gate drawn on the other side's track) by slicer3's LVS. The fault on the model's margin is not built, because margin_nominal_slow is not met.

Benches that need a threshold line without the whole DAC (the front-end, slicer, offset and kick benches) drive it from a source behind thr_dac's tap resistance and reservoir, the front-end benches from a follower of VZERO, because thr_dac's 875 devices would set their run time. The thr_dac bench itself carries the three preamps and both slicer3 as its load. The offset bench sets each preamp's SIG input at its own threshold's level by a DC source in series with the afe's SIG, so the three thresholds are searched in one transient while each preamp still sees the afe's impedance and the slicers' kick.

## 3. Use

The sign-off command `signoff` is a tool that the project needs (it is installed on the design machine with ngspice 45, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11). It runs the benches at every corner and judges each figure against the specification. The logic's flow also needs OpenROAD and the stock OpenROAD flow scripts under `$FLOW_HOME` with the platform ihp-sg13g2. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each installs the Python packages of `requirements.txt` first):

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at tt (`signoff sim signoff/empyx.toml lane --corner tt`), shows its lines and each transient's simulated time as it runs, and writes `doc/eye_tt.png` and `doc/margin_tt.png` |
| `make test` | runs the known-answer, netlist and RTL tests (`python3 -m pytest`) |

Other targets are `make layout` for the slicer3 layout (`build/layout/slicer3.gds`, drawn by Magic from `layout/slicer3.tcl`, with EXTBlock added over its resistors), `make layout-plot` for its picture in `doc/slicer3_layout.png`, `make bench BENCH=ctle CORNER=ss_cold` for one bench at one corner, `make check` for the whole sign-off, `make logic` for the logic bench and its training trace, `make flow` for the logic's stock OpenROAD flow and its timing at the slow and fast Liberty corners (outputs in `build/flow/`), `make crossed` for the block benches at the crossed corners (outside CI), `make slicer-trim CORNER=C` for the slicer's threshold at every trim code from -31 to +31 (outside CI), `make lane-mismatch` for two mismatch samples of the calibrated lane at ss_cold (outside CI, the least that the sign-off tool draws), and `make channel` to regenerate the channel ladder and its loss plot. CI (`.ci/run`) installs the packages, runs `make test`, builds the layout, runs `signoff run` on every configuration in `signoff/` side by side, sharing the machine's cores between them with one simulator a bench, and prints `signoff/pending` (run times in doc/notes/ci-runtime.md).

## 4. Repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file, and the levels afe, slicer3 and rx_lane |
| layout/ | Magic script of the slicer3 layout, its EXTBlock step and its picture |
| benches/ | ngspice decks, the lane, model and training scripts, the lane's checker harness, the generated channel ladder and the wake bench's transmitter |
| model/ | channel model, transmitter, link model, block runs and measurements, slicer model for the logic bench |
| rtl/ | SystemVerilog training logic |
| flow/ | stock OpenROAD flow configuration, constraints, timing script and the flow bench |
| signoff/ | sign-off configurations of the lane and of the drawn slicer3, the copy of the locked limits, the pending list, the crossed-corner configuration |
| tests/ | known-answer, netlist and RTL tests, the cocotb logic bench, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes and plots |
