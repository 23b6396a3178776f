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

@RESULTS@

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
