# Empyx

Empyx is a 2 GBd PAM4 receive lane (4 Gb/s) for the host-facing electrical side of an optical-module retimer, in IHP SG13G2 1.2 V CMOS. A current-mode common-gate front end terminates the line, an RC-degenerated CTLE adds gain and peaking, and a PMOS mirror takes the difference of the two legs, so one single-ended signal (SIG) reaches the slicers with the common mode already cancelled. Six StrongARM slicers, three a phase at half rate, compare SIG with three thresholds from a resistor-string DAC referenced to a zero-input replica. CMOS 1:4 demuxes bring the decisions down to 250 MHz for the logic.

## 1. Block diagram

```
 bench TX ─ channel (RLGC ladder, 7 dB at 1 GHz, 100 nF) ─┬─ PADP ─ rx_pad ─┐
                                                          └─ PADN ─ rx_pad ─┤ cal_short
                                                                            cg_term ─ ctle ─ mirror_diff ─ SIG ─┬─ slicer3 (0°) ─ 3 × retime_latch ─ 3 × demux4 ─┐
                                               cg_bias, bias_gen ───────────┘                                   │                                                ├─ D[23:0]
                                                             zero_replica ─ VZERO ─ thr_dac ─ VTH_HI/MID/LO ────┴─ slicer3 (180°) ──────────────── 3 × demux4 ─┘
 CK0, CK180 (1 GHz) ─ clk_buf × 2 ─ slicers ;  clk_div (÷2, ÷4 of CK0) ─ demuxes, CK250
```

Every block is one hand-written subcircuit in `analog/`, with the reason for each size beside the device. The levels `afe`, `slicer3` and `rx_lane` connect the blocks and carry an estimated wire load on every net that crosses between them.

## 2. Results

The figures below come from `signoff run signoff/empyx.toml` in CI's clean clone at commit fc4d996 (`.ci/run` with an empty HOME, 1,272 s on 8 cores, SIGNOFF OPEN). Every transistor figure is a schematic simulation with estimated wire loads, nothing is extracted yet, and no figure comes from the link model except where the row says so. Error counts are over the symbols stated, and a run of 136 symbols proves no low error rate. The rows marked unmet stand in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN and nothing is signed off.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| prbs_errors_tt | 0 bits | 0 bit errors in 136 symbols | tt | transistors | met |
| prbs_symbols_tt | at least 127 | 136 symbols | tt | transistors | met |
| prbs_errors | 0 bits | 0 in 136 symbols (tt, ff_cold), 3 in 144 (ss_hot), 5 in 144 (ss_cold) | every corner | transistors | unmet, pending |
| prbs_symbols | at least 127 | 136 to 144 symbols | every corner | transistors | met |
| eye_min_slow | at least 50 mV | 41.2 mV (ss_hot), 9.2 mV (ss_cold) | slow | transistors | unmet, pending |
| offset_residual | at most 10 mV | not built | every corner | schematic block bench | pending |
| ctle_boost_slow | at least 6 dB | 7.22 dB (ss_hot), 7.63 dB (ss_cold) | slow | schematic | met |
| energy_tt | at most 8 pJ/bit | 4.09 pJ/bit (16.3 mW) | tt | transistors | met |
| wake_slow | at most 50 ns | 81.4 ns (ss_hot), 81.3 ns (ss_cold) | slow | transistors | unmet, pending |
| margin_slow | at least 4 mV | not built | slow | model | pending |
| model_agreement | at most 20 % | 3.6 % (tt), 14.5 % (ff_cold), 23.3 % (ss_hot), 304 % (ss_cold) | every corner | model and transistors | unmet, pending |
| eye_mid_width (stretch) | at least 0.3 UI | 0.49 UI (tt), 0.39 UI (ss_hot), 0.35 UI (ss_cold), not measured at ff_cold | every corner | transistors | printed |
| idle_power_tt (stretch) | at most 1 mW | 0.75 mW | tt | transistors | met |
| logic and flow rows | | not built | | | pending |

The eye at SIG at tt is shown below (lane bench, schematic, 152 symbols after wake). Thresholds come from the front end's DC transfer at that corner and the DAC's own measured step, and every trim is zero, because the training logic is not built yet. The clock is placed so that the slicers sample at the model's best phase one aperture after their clock edge (doc/notes/lane-slicer-aperture.md). At the slow corners the slicer decides in 542 to 657 ps, and the remaining bit errors are single LO and HI decisions at ss_hot, where the smallest eye at SIG is 41.2 mV, and single LO, MID and HI decisions at ss_cold, where the LO eye closes to 9.2 mV.

![Eye at SIG, tt](doc/eye_tt.png)

The project's own rows for the design review (doc/design_review.rst) and the blocks are in `signoff/empyx.toml`. Of these, r1_input_resistance (89.4 ohm at ff_cold), r9_capture_margin (218 ps at ss_hot, 162 ps at ss_cold) and slicer_delay (657 ps at ss_cold) are unmet and pending. The threshold DAC meets dac_linearity (0.35 LSB at worst, ss_cold) and dac_settle (19.9 ns at ss_cold, 12.3 ns at ss_hot, against 20) with VZERO from zero_replica and both slicer3 as its load. The planted fault `tests/faults/ctle_cap_tenth.patch` is caught by ctle_boost_slow.

## 3. Use

The sign-off command `signoff` is a tool that the project needs (it is installed on the design machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11). It runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each installs the Python packages of `requirements.txt` first):

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at tt (`signoff sim signoff/empyx.toml lane --corner tt`) and writes `doc/eye_tt.png` |
| `make test` | runs the known-answer and netlist tests (`python3 -m pytest`) |

Other targets are `make bench BENCH=ctle CORNER=ss_cold` for one bench at one corner, `make check` for the whole sign-off, and `make channel` to regenerate the channel ladder and its loss plot. CI (`.ci/run`) installs the packages, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## 4. Repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file, and the levels afe, slicer3 and rx_lane |
| benches/ | ngspice decks, and the generated channel ladder |
| model/ | channel model, transmitter, link model, measurements and the lane script |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | known-answer and netlist tests, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes and plots |
