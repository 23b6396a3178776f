# afe: saturation margin at SIG's transient extremes

## 1. Failure

The afe_pulse bench drives the physical channel with full-swing pulses and a PAM4 pattern of long outer-level runs and single-UI toggles, and reads vds − vdsat of every signal-path device over the whole transient. On the front end of commit 8726001 the smallest margin was −52.9 mV at tt and −76.2 mV at ss_hot (schematic). SIG swung from 0.119 V to 0.853 V at tt, so the N-side output device of mirror_diff (XMON) left saturation on every negative transition. The DC sweep of afe_dc had shown 56 mV at tt and 23 mV at ss_hot.

## 2. Cause

The CTLE overshoots on a transition between the outer levels, so SIG's extremes lie 1.2 to 1.4 times further from VZERO than the outer levels at the sampling instant. Between VSS and VDD the output pair must hold these extremes plus the vdsat of both output devices (about 0.18 V for the NMOS and 0.25 V for the PMOS at ss_hot) and 50 mV each. At 1.14 V this leaves about 0.6 V of swing at SIG. The gain at ss_cold is 14 % above that at ss_hot, and the CTLE must keep 6 dB of boost at both, so the extremes at ss_cold are the largest.

## 3. Attempts

The following table lists the three designs that were simulated. The figures are the smallest margin over the afe_pulse transients (schematic).

| Design | tt (mV) | ss_hot (mV) | ss_cold (mV) | ff_cold (mV) | Boost at ss_hot (dB) |
|---|---|---|---|---|---|
| Commit 8726001 | −52.9 | −76.2 | not run | not run | 7.22 |
| Commit 283cdb4 with XCDEG at 26 µm | not run | 52.8 | not run | 54.6 | 5.42 |
| Commit 283cdb4 | 69.5 | 23.8 | 16.5 | 40.6 | 6.39 |

The second design meets the margin at every corner but misses the specification's boost row, which is locked, so the committed design keeps the larger cap. The changes common to the last two rows are an NMOS output mirror 2.5 times wider, SIG's rest level raised by about 65 mV, ctle tails four times wider and a pair twice as wide, and the CTLE retune of afe-ctle-retune.md. With them the DC sweep of afe_dc keeps at least 55.6 mV at every corner.

## 4. Status

The transient row r16_headroom_transient is left pending at 16.5 mV (ss_cold). Closing it needs a smaller gain spread over temperature, so that ss_cold no longer carries the largest swing, or output mirrors with less vdsat at the same output conductance.
