# afe: outer levels at the sampling instant

## 1. Failure

The outer levels at SIG about VZERO are read at the peak of the small-signal pulse on isolated full-swing pulses through the physical channel (afe_pulse, schematic). The window is 220 to 280 mV at every corner and 240 to 280 mV at the slow corners. The following table holds the figures of commit 283cdb4.

| Corner | Positive (mV) | Negative (mV) |
|---|---|---|
| tt | 267.8 | −247.5 |
| ss_hot | 263.8 | −244.2 |
| ss_cold | 293.8 | −280.6 |
| ff_cold | 259.2 | −240.5 |

ss_cold lies 13.8 mV above the window on the positive side and 0.6 mV beyond it on the negative side.

## 2. Cause

Three bounds meet at the slow corners. The DC outer levels of afe_dc must stay inside 220 to 280 mV, and they read −220.3 mV at ss_hot and 279.4 mV at ss_cold, so the DC gain has no room left. The boost at 1 GHz must stay at 6 dB or more, which sets the peak gain against the DC gain. The gain at ss_cold is 14 % above that at ss_hot, while the window from 240 to 280 mV is 17 % wide and the negative pulse compresses by 5 to 7 %.

## 3. Attempts

The designs of afe-sig-headroom.md were each run here. On commit 8726001 the levels were 305.5 and −284.5 mV at tt and 292.9 and −271.4 mV at ss_hot. With the cap at 26 µm the levels at ss_hot fell to about 241 and −226 mV, under the slow floor, while the boost missed its row. The committed design meets the slow floor at ss_hot and misses the ceiling at ss_cold. The rows stay pending at 293.8 and −280.6 mV (ss_cold). A gain that tracks temperature more closely would close them together with the transient headroom.
