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

The figures below come from `signoff sim signoff/empyx.toml BENCH --corner C` runs of each bench at commits c477a1e to 16b40c6, and `signoff run` in CI's clean clone at commit 1de90d2 (`.ci/run` with an empty HOME, 2,413 s on 8 cores, 312 tests passed, SIGNOFF OPEN with 31 of 44 spec items passed) gave the same figures. The only circuit change among those commits, zero_replica's idle leg, came before the lane, thr_dac and model runs, and the offset and kick benches do not hold zero_replica. Every transistor figure is a schematic simulation with estimated wire loads, nothing is extracted yet, and the figures marked model are estimates of the link model. Error counts are over the symbols stated, and a run of 136 symbols proves no low error rate. The rows marked unmet stand in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN and nothing is signed off.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| prbs_errors_tt | 0 bits | 0 bit errors in 136 symbols | tt | transistors | met |
| prbs_symbols_tt | at least 127 | 136 symbols | tt | transistors | met |
| prbs_errors | 0 bits | 0 in 136 symbols (tt, ff_cold), 0 in 144 (ss_hot), 7 in 144 (ss_cold) | every corner | transistors | unmet, pending |
| prbs_symbols | at least 127 | 136 to 144 symbols | every corner | transistors | met |
| eye_min_slow | at least 50 mV | 82.5 mV (ss_hot), 62.8 mV (ss_cold) | slow | transistors | met |
| offset_residual | at most 10 mV | 8.55 mV (tt), 8.79 mV (ff_cold), 29.9 mV or more (ss_hot, ss_cold), 8 seeds | every corner | schematic block bench | unmet, pending |
| offset_raw (stretch) | none | 150 mV or more (the end of the search) at every corner | every corner | schematic block bench | printed |
| ctle_boost_slow | at least 6 dB | 6.20 dB (ss_hot), 6.42 dB (ss_cold) | slow | schematic | met |
| energy_tt | at most 8 pJ/bit | 4.23 pJ/bit (16.9 mW) | tt | transistors | met |
| wake_slow | at most 50 ns | 0.02 ns (ss_hot, ss_cold): the first symbol after IDLE falls is already right | slow | transistors | met |
| margin_slow | at least 4 mV | -12.5 to -40.6 mV (ss_hot), -20.2 to -41.6 mV (ss_cold) over 8 seeds; -11.5 and -14.0 mV for the nominal sample | slow | model | unmet, pending |
| model_agreement | at most 20 % | 8.2 % (tt), 1.2 % (ss_hot), 43.7 % (ss_cold), 1.1 % (ff_cold) | every corner | model and transistors | unmet, pending |
| eye_mid_width (stretch) | at least 0.3 UI | 0.56 UI (tt), 0.45 UI (ss_hot), 0.43 UI (ss_cold), not measured at ff_cold | every corner | transistors | printed |
| idle_power_tt (stretch) | at most 1 mW | 0.76 mW | tt | transistors | met |
| logic_failures | 0 cases | 0 | none | logic bench on the slicer model | met |
| logic_cases | at least 4 | 11 | none | logic bench on the slicer model | met |
| flow rows | | not built | | | pending |

The eyes at SIG at tt and ss_cold are shown below (lane bench, schematic, 152 symbols after wake), and after them the link model's peak-distortion eyes and vertical margin at ss_cold against the sampling instant (model estimate over 2,000 UI with 1.5 mV rms noise, 5 ps rms jitter and no offset). The lane places its clock at the largest margin of the model's full-swing pulse, and its thresholds and trims are the codes that the training logic found in Icarus on the model of that corner. The transistor eye's best phase lies 0 to 16 ps from the model's at every corner. The seven bit errors at ss_cold arise in the demux path: every slicer decision after wake is right there, but the 180° MID slicer, whose input pairs are both near threshold at ss_cold, changes its output up to 630 ps after its clock on small inputs, and the demux capture margin falls to 102 ps.

![Eye at SIG, tt](doc/eye_tt.png)

![Eye at SIG, ss_cold](doc/eye_ss_cold.png)

![Model margin scan, ss_cold](doc/margin_ss_cold.png)

The training trace of the logic bench's bring-up case on the slicer model is shown below (`make logic`).

![Training trace](doc/training_trace.png)

The project's own rows for the design review (doc/design_review.rst) and the blocks are in `signoff/empyx.toml`. Of these, r9_capture_margin (102 ps at ss_cold), slicer_delay (657 ps at ss_cold), r14_kick (7.0 to 9.0 mV against 3 mV) and r21_offset_residual (5 mV) are unmet and pending. The thresholds settle within one LSB 6.7 ns (ss_hot) and 11.7 ns (ss_cold) after wake, and every front-end row, including the full-swing linearity and outer levels of the afe_pulse bench, is met at the four corners. The slicers are still the double-tail comparators, because the StrongARM cells built so far do not decide at the MID level at ss_cold within the half period (doc/notes/slicer-strongarm.md). The planted faults `tests/faults/ctle_cap_tenth.patch` and `tests/faults/refine_trim_direction.patch` are caught by ctle_boost_slow and logic_failures.

## 3. Use

The sign-off command `signoff` is a tool that the project needs (it is installed on the design machine with ngspice 45, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11). It runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each installs the Python packages of `requirements.txt` first):

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at tt (`signoff sim signoff/empyx.toml lane --corner tt`) and writes `doc/eye_tt.png` and `doc/margin_tt.png` |
| `make test` | runs the known-answer, netlist and RTL tests (`python3 -m pytest`) |

Other targets are `make bench BENCH=ctle CORNER=ss_cold` for one bench at one corner, `make check` for the whole sign-off, `make logic` for the logic bench and its training trace, `make crossed` for the block benches at the crossed corners (outside CI), `make slicer-trim CORNER=C` for the slicer's threshold at every trim code from -31 to +31 (outside CI), `make lane-mismatch` for one mismatch sample of the calibrated lane at ss_cold (outside CI), and `make channel` to regenerate the channel ladder and its loss plot. CI (`.ci/run`) installs the packages, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## 4. Repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file, and the levels afe, slicer3 and rx_lane |
| benches/ | ngspice decks, the lane, model and training scripts, and the generated channel ladder |
| model/ | channel model, transmitter, link model, block runs and measurements, slicer model for the logic bench |
| rtl/ | SystemVerilog training logic |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list, the crossed-corner configuration |
| tests/ | known-answer, netlist and RTL tests, the cocotb logic bench, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes and plots |
