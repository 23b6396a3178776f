# Model: peak distortion over the whole tail

## 1. Failure

The model's peak-distortion eye is closed at tt and at both slow corners. Its pulse is the mean of a rising and a falling outer-level pulse from a full-swing transient of channel and afe for the first 20 UI, and the AC pulse of the same front end from there on, and its ISI sum counts every cursor to 2,000 UI.

The figures below come from the model bench (`signoff sim signoff/empyx.toml model --corner C --samples 0`, schematic blocks, no mismatch) at commit d766a2b. They are model estimates. The offset deck was not built, so these runs read a stand-in deck from tests/cases/ that prints a residual of 6 mV at 1.2 V, and their margin only shows that the path works.

| Corner | isi_ratio | isi_tail_ratio | tail_eye_loss_mv | eye_pda_mv | slope_mv_per_ps | margin_mv (stand-in offset) |
|---|---|---|---|---|---|---|
| tt | 0.454 | 0.086 | 42.7 | -70.0 | 0.79 | -70.7 |
| ss_hot | 0.448 | 0.077 | 39.4 | -70.0 | 0.55 | -62.8 |
| ss_cold | 0.453 | 0.078 | 44.0 | -74.2 | 0.63 | -67.3 |

The ISI over the first 127 UI alone is 0.37 of the main cursor at all three corners, against 0.193 for a 70 mV eye at outer levels of ±250 mV. Most of it is the channel's conductor loss, whose slow part lies below the CTLE's zero near 160 MHz. The channel's own pulse at the pads (model/channel.py, 100 ns window) is still 0.37 % of its peak 10 ns after it and 0.16 % after 20 ns, and at SIG at tt the pulse is 2.3 mV/V 5 ns after it starts, 0.78 mV/V after 10 ns and 0.30 mV/V after 20 ns.

The part beyond 127 UI is the droop of the 100 nF coupling capacitors into about 100 Ω, a 10 µs time constant. Each cursor there is only about 1.4e-5 V/V at tt, but the 1,873 cursors add up to 0.08 of the main cursor and take about 43 mV off every eye. While the time constant is far longer than 1 µs, this sum falls in proportion to it, so doubling the coupling capacitors halves it.

## 2. Large signal against small signal

The full-swing main cursor is 0.96 of the small-signal one at tt, 0.94 at ss_hot and 0.92 at ss_cold, and the first post-cursor moves by 1.6, 1.5 and 3.4 % of the small-signal main cursor, so the front end meets the 10 % linearity of finding R12 at these corners. The joint at 20 UI is smooth, with a step below 0.01 % of the main cursor at every corner.

The best phase of the full-swing model at tt is 758 ps after the transmitter's symbol boundary. The lane bench at tt (commit 6f54c3a, schematic, 136 symbols) places its clock by the small-signal model at 771 ps and finds the transistor eye's best phase at 763 ps.

## 3. Status

Not fixed. The model bench stays pending until the offset deck is built, and margin_slow is unmet by the eye alone. The physical channel of findings R10 and R22, with a CTLE retuned against it, is needed for the ISI within 127 UI, and the far tail needs a longer coupling time constant.
