# thr_preamp: input stage of each threshold

## 1. Design

Each threshold has its own continuous-time preamp between SIG and the two NMOS StrongARMs of that threshold. Its input stage is chosen for the level at which it works at ss_cold (ss, 1.14 V, −40 °C), where the lv thresholds are about 0.47 V and a tailed pair of either type starves between about 0.42 and 0.72 V.

| Cell | Level at ss_cold | Input stage | Output stage |
|---|---|---|---|
| thr_preamp_lo | 0.39 V | PMOS pair, 10 µm, tail from a local PMOS mirror | degenerated NMOS mirrors, 2.5× into the loads |
| thr_preamp_mid | 0.55 V | rppd and cap_cmim divider of 0.75 on SIG and VTH into the same PMOS pair | as thr_preamp_lo with 25 % more tail current |
| thr_preamp_hi | 0.72 V | NMOS pair, 12 µm, tail mirrored from VBN | straight into the loads |

The loads of every cell are two rppd from the outputs to a common node and one rppd from that node to VDD. The common leg sets the output common mode from the sum of the two output currents, and the differential load is the output resistor alone. A Thevenin pair of rppd to VDD and ground at 0.8 V with 1.5 kΩ per side draws at least (VDD − 0.8 V) × 0.8 V / (1.5 kΩ × VDD) ≈ 180 µA per side at tt before the stage carries any current, so the three preamps would have needed about 2 mW against their 1.1 mW budget. No output resistor returns to a shared reference, so the difference of two tail currents never flows through it.

CAL opens the series switch from SIG and ties the pair's SIG-side gate to VTH (to the divided VTH at MID). The switch is an NMOS at LO and MID, where it passes about 0.4 V, and a PMOS with its body on the gate side at HI.

## 2. Evidence at ss_cold

The stage of each level was chosen on a scratch deck holding bias_gen, the cell, an ideal SIG level source with VTH at the same level, and 30 fF on each output (kit models, schematic). The LO cell and the HI cell were each swept over the input level with everything else fixed. The table below gives the DC gain, the −3 dB bandwidth and the output common mode.

| Input level | PMOS pair (LO cell) | NMOS pair (HI cell) |
|---|---|---|
| 0.39 V | 1.71, 1.76 GHz, 0.86 V | 0.03, tail off |
| 0.45 V | 1.67, 1.64 GHz, 0.87 V | not run |
| 0.50 V | 1.57, 1.38 GHz, 0.91 V | 0.77, 0.55 GHz, 1.06 V |
| 0.55 V | 1.34, 0.83 GHz, 0.96 V | 1.23, 1.23 GHz, 0.97 V |
| 0.60 V | 0.97, 0.23 GHz, 1.03 V | 1.49, 1.68 GHz, 0.91 V |
| 0.72 V | 0.09, tail off | 1.67, 2.02 GHz, 0.85 V |

At 0.55 V the PMOS tail carries 29 µA of its 55 µA and the NMOS tail 50 µA of its 89 µA, and neither stage reaches 1.5 GHz, so MID cannot use either pair at its own level. The divider of 0.75 moves the MID pair to 0.41 V, where the PMOS pair keeps its full tail. Its first cut was a divider of 0.7 with 200 kΩ of rppd, whose own capacitance (about 0.18 fF per kΩ at 0.5 µm width) and the pair gate left the ratio at 0.51 at 1 GHz against 0.70 at DC, so the bandwidth fell to 0.70 GHz. With 100 kΩ, 10 fF of cap_cmim at the gate and C1 chosen for a flat ratio, the ratio is 0.750 at DC and 0.74 at 1 GHz at ss_cold. A pseudo-differential MID stage was not tried.

## 3. Figures

The figures below come from the preamp bench at commit ca6ce2d (`signoff sim signoff/empyx.toml preamp`, schematic). SIG comes from the afe with its pads at the DC input that puts SIG on each threshold, VTH from thr_dac on zero_replica with each code corrected to the midpoint of SIG's DC levels, and each preamp drives two StrongARMs of branch `slicer`, held in reset, and 10 fF of wire a side. Gains are from SIG to the differential output. The input capacitance is that of each preamp on SIG at 1 GHz.

| Corner | DC gain LO, MID, HI | Gain at 1 GHz | −3 dB bandwidth (GHz) | Input capacitance (fF) |
|---|---|---|---|---|
| tt | 1.76, 1.45, 1.74 | 1.57, 1.24, 1.51 | 1.92, 1.83, 1.80 | 23.8, 37.4, 49.2 |
| ss_hot | 1.51, 1.25, 1.56 | 1.30, 1.07, 1.33 | 1.70, 1.71, 1.66 | 22.7, 38.1, 45.9 |
| ss_cold | 1.68, 1.38, 1.63 | 1.47, 1.19, 1.38 | 1.67, 1.65, 1.59 | 23.1, 38.2, 47.4 |
| ff_cold | 2.00, 1.63, 1.95 | 1.84, 1.39, 1.72 | 2.19, 1.95, 1.96 | 25.0, 36.6, 52.8 |

The second table holds the output common mode, the supply current, the delay of the input path from SIG to the pair's gate at 1 GHz (the CAL switch's time constant) and the delay from SIG to the output at 1 GHz.

| Corner | Common mode (V) | Current (µA) | Input path (ps) | SIG to output (ps) |
|---|---|---|---|---|
| tt | 0.76, 0.77, 0.82 | 383, 460, 108 | 6.3, 4.2, 8.0 | 112, 103, 89 |
| ss_hot | 0.73, 0.75, 0.78 | 321, 383, 92 | 9.2, 8.0, 9.7 | 127, 119, 97 |
| ss_cold | 0.85, 0.86, 0.87 | 231, 269, 70 | 12.1, 12.6, 10.3 | 135, 129, 101 |
| ff_cold | 0.76, 0.77, 0.83 | 483, 582, 135 | 4.6, 2.3, 6.4 | 98, 90, 82 |

The three preamps draw 1.14 mW at tt against their 1.1 mW budget. The input-path spread is 3.8 ps at tt, 1.7 ps at ss_hot, 2.3 ps at ss_cold and 4.1 ps at ff_cold, and the delay spread to the outputs is 22, 30, 34 and 16 ps. The large-signal gain stays above 1 for SIG at least 97 mV from its threshold on either side at every corner. Twelve mismatch samples at tt on the scratch deck give an input offset of 4.8 mV rms (LO), 6.1 mV rms (MID) and 3.6 mV rms (HI) at SIG.

## 4. Bandwidth target

A single pole was applied to the small-signal pulse at SIG from the afe_pulse bench at ss_cold (schematic), and the PAM4 peak-distortion eye over the whole tail was taken at its best phase. The eye at the output, referred to SIG, keeps 77 % of the eye at SIG with the pole at 1.0 GHz, 87 % at 1.2 GHz, 94 % at 1.5 GHz, 98 % at 2.0 GHz and 98 % at 2.5 GHz, so the preamp_bandwidth row asks for 1.5 GHz.

## 5. Crossed corners

The preamp bench was run once at the four crossed corners of `signoff/crossed/empyx_crossed.toml` (outside CI, commit ca6ce2d, schematic). Every preamp row is met at ss_passive_fast and ff_passive_slow. The output common mode follows VDD and the tail currents, so it leaves the 0.7 to 0.9 V window at the two corners that pair supply and temperature the other way, as the table below shows.

| Corner | Smallest gain | Smallest bandwidth | Common mode LO, MID, HI | Input-path spread |
|---|---|---|---|---|
| ss_cold_high | 1.60 | 1.63 GHz | 0.88, 0.90, 0.94 V | 2.3 ps |
| ff_hot_low | 1.15 | 2.02 GHz | 0.62, 0.63, 0.67 V | 3.6 ps |
| ss_passive_fast | 1.13 | 1.75 GHz | 0.76, 0.77, 0.81 V | 2.9 ps |
| ff_passive_slow | 1.78 | 1.67 GHz | 0.74, 0.75, 0.82 V | 3.4 ps |

Both misses concern the slicers' input common mode only. An NMOS StrongARM decides faster at 0.94 V than at 0.8 V, and at ff and 125 °C the lv NMOS threshold is near 0.3 V, so its input pair is still well on at 0.62 V. Neither is expected to stop a decision. The slicer bench at these common modes is the test.
