# afe: CTLE tuned against the physical channel

## 1. Failure

With the physical stripline the small-signal pulse of commit 8726001 had an ISI sum of 0.223 of its main cursor at tt and 0.260 at ss_hot (afe_pulse, schematic, from pre-cursor 3 to post-cursor 127 at the phase of least ISI). The second post-cursor was −0.15 of the main one, so the CTLE over-equalised the line. Its zero sat near 160 MHz.

## 2. Retune

The degeneration cap and resistor were swept at tt with the small-signal pulse alone. The ISI sum is least near a zero of 300 MHz, but there the boost at 1 GHz falls under 6 dB at the slow corners. The following table gives the points that set the choice (afe_pulse and ctle benches, schematic, designs of the working tree between commits 8726001 and 283cdb4).

| RDEG (ohm) | XCDEG side (µm) | ISI sum at tt | Boost at ss_hot (dB) |
|---|---|---|---|
| 380 | 42 | 0.223 | 7.22 |
| 380 | 30 | 0.102 | 5.50 |
| 505 | 27.5 | 0.114 | 6.49 |
| 690 | 23 | 0.097 | 6.68 |

The output mirror and tails were then resized for headroom, which moved the mirror's poles and with them the boost, so the final cap is larger. The committed CTLE has RDEG of 610 ohm and a 28.5 µm cap, with the zero near 210 MHz.

## 3. Results

The following table holds the figures of commit b12e756 (afe_pulse and ctle benches, schematic).

| Corner | ISI sum to 127 UI | Part beyond 12 UI | Boost at 1 GHz (dB) |
|---|---|---|---|
| tt | 0.137 | 0.018 | 6.60 |
| ss_hot | 0.174 | 0.016 | 6.20 |
| ss_cold | 0.173 | 0.016 | 6.42 |
| ff_cold | 0.116 | 0.020 | 6.42 |

The slow corners stay under the bound of 1/3 − 35 mV / A, which is 0.189 at A = 243 mV (ss_hot, negative).
