# afe: SIG loaded by the three threshold preamps

## 1. Change

The ctle, afe_dc, afe_pulse, afe_idle and afe_legs testbenches load SIG with thr_preamp_lo, thr_preamp_mid and thr_preamp_hi and 30 fF of SIG wire, in place of an ideal 80 fF. Each preamp output carries the input devices of two slicers (sg13_lv_nmos, 12 µm / 0.13 µm) and 10 fF of wire. The thresholds stand ±165 mV about VZERO and reach the preamps through 1.5 kΩ, the largest tap resistance of thr_dac, and a 0.3 pF cap_cmim reservoir. A unity follower of VZERO stands in for the DAC's centre servo. Without it the MID preamp's 100 kΩ divider drew about 5 µA from zero_replica, which moved VZERO and made the full-swing levels at ss_hot read +287/−240 mV about it.

The preamps load SIG more than the ideal capacitor did. The MID divider adds its 127 fF input cap in series with the tap, the HI preamp a 20 µm PMOS switch and the LO preamp a 5 µm NMOS switch. The divider's 100 kΩ also lowers SIG's zero level by about 3 mV, so VZERO now reads 1 to 5 mV above it (afe_dc, schematic).

## 2. Failure

With the CTLE cap at 25.5 µm, the boost at 1 GHz fell from 6.35 to 5.57 dB at ss_hot and from 6.44 to 5.68 dB at ss_cold (ctle bench, schematic), below the specification's 6 dB.

## 3. Fix and attempts

The CTLE cap was raised again. The following table holds the points tried at ss_hot (ctle bench, and the full-swing pulses and PAM4 data of the afe_pulse testbench, schematic).

| XCDEG side (µm) | Boost ss_hot (dB) | Boost ss_cold (dB) | Outer levels ss_hot (mV) | Transient headroom ss_hot (mV) |
|---|---|---|---|---|
| 25.5 | 5.57 | 5.68 | not run | not run |
| 27 | 6.06 | 6.18 | +257.4 / −249.5 | 46.4 (XMON) |
| 28.5 | 6.50 | 6.64 | +269.5 / −260.5 | 27.1 (XMON) |

The cap is 27 µm. The smallest headroom at ss_hot comes in the PAM4 data, where single-UI toggles reach further than the isolated pulses because the first post-cursor is negative. XMON at the bottom of SIG has 46.4 mV and XMOP at the top 54.1 mV, so moving SIG's zero level cannot give both 50 mV. More boost widens the toggles, and less breaks the 6 dB row, so r16_headroom_transient stays open at ss_hot with 46.4 mV.

## 4. Later change

The cap was then raised to 27.6 µm, which gave 6.14 dB of boost at ss_hot and 6.28 dB at ss_cold (ctle, schematic) and left 40.7 mV of transient headroom at ss_hot (afe_pulse, schematic). A wider NMOS output mirror and a slightly lower SIG load in mirror_diff then brought the headroom to 53.8 mV with the 27.6 µm cap, as described in "afe: transient headroom at ss_hot with the preamps on SIG".
