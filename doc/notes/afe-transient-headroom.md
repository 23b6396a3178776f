# afe: transient headroom at ss_hot with the preamps on SIG

## 1. Failure

With the three preamps on SIG and the CTLE cap at 27.6 µm, the smallest vds − vdsat of the signal path over the afe_pulse transients was 40.7 mV at ss_hot, against the specification's 50 mV (afe_pulse, ss_hot, schematic). The other corners met the row with 68.3 mV (tt), 80.9 mV (ss_cold) and 53.3 mV (ff_cold).

## 2. Cause

The PAM4 run of the afe_pulse testbench was repeated at ss_hot with the waveforms of SIG and of the output pair written out. Both output devices of mirror_diff fall short on the same pattern, two UI of the upper outer level followed by two UI of the lower one. Its fundamental is near 500 MHz, where the CTLE already gives most of its boost, so SIG peaks 324 mV above its zero level and 305 mV below it, against about 255 mV at the sampling instant of an isolated pulse.

The following table holds the two extremes (PAM4 run of afe_pulse, ss_hot, schematic).

| Time (ns) | SIG (V) | Device | Drain current (µA) | vdsat (mV) | Margin (mV) |
|---|---|---|---|---|---|
| 23.70 | 0.857 | XMOP | 762 | 198 | 47.6 |
| 24.68 | 0.228 | XMON | 818 | 187 | 40.7 |

The two margins add up to 88 mV, so moving SIG's zero level cannot give 50 mV to both. The swing at SIG or the vdsat of the pair had to fall by about 12 mV in total.

## 3. Attempts

Each attempt was judged on the PAM4 run of the afe_pulse testbench alone at ss_hot, and the chosen design was then run through the whole testbench at every corner. The following table holds the figures of the PAM4 run (ss_hot, schematic).

| Design | SIG low (V) | SIG high (V) | XMON margin (mV) | XMOP margin (mV) |
|---|---|---|---|---|
| Before the change | 0.228 | 0.857 | 40.7 | 47.6 |
| 1. XMNZ 79 µm, XMON 92 µm | 0.225 | 0.843 | 41.3 | 60.9 |
| 2. SIG load 3 % lower | 0.232 | 0.855 | 44.8 | 49.0 |
| 3. Both, XMON 91 µm | 0.234 | 0.847 | 51.0 | 57.6 |
| 4. Both, XMON 90.5 µm | 0.237 | 0.849 | 53.8 | 55.3 |

The wider NMOS mirror of attempt 1 lowered the vdsat of XMON by only 4 mV at its largest (189 to 185 mV). It also cut the swing at SIG by 10 mV, but the new widths lowered SIG's zero level by 10 mV, so nearly all of the gain went to XMOP. The lower load of attempt 2 cut the settled swing between the long outer-level runs by 1.2 % and the peaks by 0.9 %, with the zero level 1.7 mV higher. Attempt 3 combined the two with a smaller XMON ratio to lift the zero level again, and attempt 4 trimmed that ratio until the two margins were even.

## 4. Fix

The committed design is attempt 4.

- XMNZ is 79 µm (16 fingers) and XMON 90.5 µm (18 fingers), both 0.13 µm long, so XMON is 1.15 times XMNZ instead of 1.16.
- XRLU, XRLD and XRLS of the SIG load are 3 % shorter, which gives 0.91 kΩ at the same Thevenin level.
- zero_replica follows, with XMNZ at 10.09 µm, XMON at 11.17 µm and its load 3 % shorter.

## 5. Results

The following table holds the front-end rows after the change at the four corners (afe_pulse, afe_dc, ctle, afe_legs and afe_idle testbenches, schematic).

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Transient headroom (mV) | 76.3 | 53.8 | 81.9 | 53.8 |
| Transient CG current (%) | 56.4 | 53.8 | 44.6 | 60.0 |
| Outer levels at the sampling instant (mV) | +247.2 / −242.6 | +254.4 / −244.4 | +270.8 / −269.4 | +232.8 / −233.8 |
| Main cursor error (%) | −3.2 | −5.0 | −3.6 | −2.5 |
| Post-cursor error (%) | 1.1 | 1.5 | 1.5 | 0.8 |
| DC outer levels (mV) | +249.1 / −234.0 | +246.5 / −228.1 | +261.2 / −254.8 | +250.7 / −237.4 |
| DC headroom (mV) | 105.7 | 58.2 | 70.3 | 81.3 |
| DC CG current (%) | 51.6 | 48.8 | 38.6 | 55.5 |
| Input resistance (Ω) | 100.2 | 109.2 | 108.5 | 91.9 |
| VZERO error (mV) | 3.2 | 2.8 | 0.9 | 4.3 |
| CTLE boost at 1 GHz (dB) | 6.33 | 6.12 | 6.24 | 6.02 |
| Leg skew (ps) | 4.2 | 2.9 | 7.8 | 4.8 |
| Wake settling (ns) | 17.3 | 19.7 | 16.8 | 14.9 |

Note that the rows at ss_hot have less room than before. The negative outer level at the sampling instant lies 4.4 mV inside its slow-corner floor of −240 mV, the DC negative outer level 8.1 mV inside −220 mV, and the boost 0.12 dB above 6 dB. The wake settling at ss_hot was 19.8 ns before the change.
