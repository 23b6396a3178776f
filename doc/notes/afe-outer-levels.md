# afe: outer levels at the sampling instant

## 1. Failure

The outer levels at SIG about VZERO are read at the peak of the small-signal pulse on isolated full-swing pulses through the physical channel (afe_pulse, schematic). The window is 220 to 280 mV at every corner and 240 to 280 mV at the slow corners. On commit 8726001 the levels were 305.5 and −284.5 mV at tt and 292.9 and −271.4 mV at ss_hot, above the window. On commit 283cdb4 they were 293.8 and −280.6 mV at ss_cold, still above it.

## 2. Cause

Three bounds meet at the slow corners. The DC outer levels of afe_dc must stay inside 220 to 280 mV, the boost at 1 GHz must stay at 6 dB or more, and the negative pulse compresses by 5 to 7 %. With an rppd load the gain at ss_cold was 15 % above that at ss_hot, against a window of 17 % (240 to 280 mV).

## 3. Fix

The rsil share of the SIG load (afe-sig-headroom.md) cut the gain spread between ss_cold and ss_hot to 8 %, and the CTLE cap went from 29.5 to 28.5 µm. The offset between VZERO and SIG at zero input, which had shifted both levels by up to 4 mV, was trimmed to under 0.5 mV in zero_replica. The following table holds the figures of commit b12e756 (afe_pulse, schematic).

| Corner | Positive (mV) | Negative (mV) |
|---|---|---|
| tt | 250.5 | −237.9 |
| ss_hot | 256.4 | −242.6 |
| ss_cold | 268.2 | −263.2 |
| ff_cold | 235.2 | −225.4 |

The smallest slow-corner margin is 2.6 mV (ss_hot, negative), and ff_cold lies 5.4 mV inside its floor.
