# afe: saturation margin at SIG's transient extremes

## 1. Failure

The afe_pulse bench drives the physical channel with full-swing pulses and a PAM4 pattern of long outer-level runs and single-UI toggles, and reads vds − vdsat of every signal-path device over the whole transient. On the front end of commit 8726001 the smallest margin was −52.9 mV at tt and −76.2 mV at ss_hot (schematic). SIG swung from 0.119 V to 0.853 V at tt, so the N-side output device of mirror_diff (XMON) left saturation on every negative transition. The DC sweep of afe_dc had shown 56 mV at tt and 23 mV at ss_hot.

## 2. Cause

The CTLE overshoots on a transition between the outer levels, so SIG's extremes lie 1.2 to 1.4 times further from VZERO than the outer levels at the sampling instant. Between VSS and VDD the output pair must hold these extremes plus the vdsat of both output devices (about 0.18 V for the NMOS and 0.25 V for the PMOS at ss_hot) and 50 mV each, which leaves about 0.6 V of swing at 1.14 V. The CTLE must also keep 6 dB of boost at 1 GHz, which fixes the overshoot against the DC gain. With an rppd load the rest level of SIG and the gain hardly move with temperature, while the output mirrors weaken at hot, so XMON ran out of room at ss_hot and XMOP at ss_cold.

## 3. Attempts

The following table lists the designs that were simulated. The figures are the smallest margin over the afe_pulse transients (schematic).

| Design | tt (mV) | ss_hot (mV) | ss_cold (mV) | ff_cold (mV) | Boost at ss_hot (dB) |
|---|---|---|---|---|---|
| Commit 8726001 | −52.9 | −76.2 | not run | not run | 7.22 |
| Commit 283cdb4 with XCDEG at 26 µm | not run | 52.8 | not run | 54.6 | 5.42 |
| Commit 283cdb4 | 69.5 | 23.8 | 16.5 | 40.6 | 6.39 |
| Commit b12e756 | 79.5 | 52.0 | 81.4 | 57.0 | 6.22 |

The second design missed the specification's boost row, which is locked. The third keeps the boost but leaves XMOP at ss_cold and XMON at ss_hot short of margin.

## 4. Fix

The committed design (b12e756) makes the following changes.

- The NMOS output mirror is 2.5 times wider and the PMOS diodes and outputs 1.6 times wider, with the diode gate shift cut from 9 to 8 kohm so that the diodes keep their own margin.
- A third of the SIG load to VSS is rsil. Its temperature coefficient raises the rest level and the load at hot and lowers them at cold, so the margin moves to the side that needs it. The gain at ss_cold is now 8 % above that at ss_hot, against 15 % before. zero_replica holds the same mix.
- The ctle tails are four times wider and the pair twice as wide, and the CG loads are 20 % larger, so the tails keep their margin with the CG drains lower.

The DC sweep of afe_dc keeps 57.2 mV or more at every corner.
