# thr_preamp: output eye against SIG's eye

## 1. Failure

Row r44_preamp_eye holds the eye at each preamp's output, referred to SIG through the preamp's gain at its crossing, within 10 % of SIG's eye at the same instants. In CI's clean-clone run at commit 7796373 (lane bench, schematic) the worst preamp fell short by 49.8 % at tt (HI), 35.6 % at ss_hot (HI), 33.3 % at ss_cold (MID) and 55.5 % at ff_cold (HI). The measure itself is described in the note "Lane: eyes over the bit count and at the preamp outputs".

## 2. Where the shortfall comes from

The shortfall of each preamp was split on that run's lane waveforms by replacing the output with three stand-ins, each measured exactly as the row measures the output (gain and delay fitted at the crossing, eye at the slicers' instants):

1. a linear stage with one pole at the preamp bench's bandwidth for that cell and corner, driven by SIG less the threshold line (bandwidth alone);
2. the same stage followed by a fifth-order curve fitted to the real output over the quiet part of each UI, 250 to 480 ps after a clock edge (bandwidth and limiting);
3. the real output with the notch taken out, the notch being how far the output's error against the second stand-in moves from 20 ps before the clock edge to the instant at which the row reads it (everything but the notch).

The split and the static-notch deck of section 3 were scratch scripts that are not kept in the repository, so these figures cannot be regenerated from it. The mean size of the notch is given referred to SIG. A negative shortfall means that the stand-in's referred eye is larger than SIG's at those instants. The table gives the figures in percent.

| Corner | Cell | Measured | Bandwidth alone | Bandwidth and limiting | All but the notch | Notch, mean at SIG | Largest term |
|---|---|---|---|---|---|---|---|
| tt | LO | 30.2 | −6.5 | 13.8 | 2.0 | 34.4 mV | notch |
| tt | MID | 26.9 | −18.6 | −18.1 | −0.6 | 36.5 mV | notch |
| tt | HI | 49.8 | 26.8 | 51.6 | 21.6 | 30.1 mV | notch, then bandwidth |
| ss_hot | LO | 30.5 | −0.7 | 39.5 | 13.6 | 32.9 mV | notch, then limiting |
| ss_hot | MID | 33.8 | −5.9 | 1.0 | 8.5 | 35.3 mV | notch |
| ss_hot | HI | 35.6 | 17.6 | 38.6 | −1.3 | 33.5 mV | notch |
| ss_cold | LO | 27.5 | −15.1 | −1.0 | −17.6 | 33.7 mV | notch |
| ss_cold | MID | 33.3 | −24.8 | −19.6 | −3.0 | 35.9 mV | notch |
| ss_cold | HI | 19.2 | −18.2 | 6.2 | −33.1 | 36.1 mV | notch |
| ff_cold | LO | 35.2 | −2.5 | 16.8 | 8.8 | 33.9 mV | notch, then limiting |
| ff_cold | MID | 30.9 | −14.7 | −16.4 | 3.8 | 37.4 mV | notch |
| ff_cold | HI | 55.5 | 29.1 | 54.2 | 30.2 | 28.4 mV | notch, then bandwidth and limiting |

The notch is the largest term at every corner and in every cell. Without it, LO and MID would lie within 10 % at tt, ss_cold and ff_cold, LO would miss by 3.6 points at ss_hot, where its PMOS pair limits about 101 mV below its threshold (preamp bench), and HI would still miss by 21.6 points at tt and 30.2 points at ff_cold. The notch pulls both sides of every eye toward the crossing, as a brief loss of gain would, and it is largest about 40 ps after the clock crosses VDD/2 at the slicers, which is where the row reads the outputs (31 to 64 ps after the clock over the corners).

HI has the narrowest bandwidth (1.60 to 1.97 GHz against 2.15 to 3.59 GHz for LO and MID), so a linear stage with its pole alone already loses 17.6 to 29.1 % at tt, ss_hot and ff_cold, where SIG's HI eye at the slicers' instants is still rising. Its pair limits about 150 to 170 mV below its threshold at tt, and the curve fitted on the quiet samples compresses the low symbols more than the real output does at the instants, so the third column overstates HI's limiting. HI's shortfall without the notch is the fourth column.

## 3. Notch on a static input

The notch was also measured on a scratch copy of the kick bench (afe, the three preamps and both slicer3 clocked at 1 GHz, threshold lines behind the DAC's tap resistance and reservoir, schematic, tt) in which SIG is held 40 mV above and then 40 mV below one preamp's threshold. The figure is the loss of the differential output at 40 ps after each clock edge against its value 20 ps before the edge, mean of both signs and of the edges from 2 to 4.3 ns. With the cells of commit 7796373 it is 28 % (LO), 28 % (MID) and 32 % (HI), which agrees with the lane's notch of about a third of a 100 mV eye. The output recovers within 80 ps of the edge. This deck takes about 2 minutes against 35 for the lane, so it served to size the attempts below. With the cells of attempt 2 and a further 54 fF of cap_cmim across the outputs of LO and HI, the notch fell from 19 to 12 % (LO) and from 20 to 11 % (HI), while a third of the load resistance had taken it only from 28 to 19 %. Capacitance at the outputs therefore cuts the notch faster than resistance, but every femtofarad slows the output pole, so the load must fall with it to hold the delay, at the cost of current.

## 4. Attempts

Each attempt changed the three cells in a way that keeps each delay from SIG at 1 GHz close to that of the cells at commit 7796373 on the preamp bench, because the spread of the three slicers' apertures follows those delays nearly one for one (note "thr_preamp: delay from SIG to the three outputs", section 12). Each ran the preamp bench and the lane bench at the four corners (`signoff sim signoff/empyx.toml BENCH --corner C`, schematic, each lane from a clone of the branch at the attempt's commit, one job each, four lanes side by side). The figures of the cells at commit 7796373 come from CI's clean-clone run at that commit.

### 4.1 Attempt 1: half the load at twice the output current

LO and MID take a 5× output mirror in place of 2.5× (XMO at 10 µm with its source resistor halved and its capacitor doubled) into loads of half the resistance (0.65 and 0.72 kΩ), with a differential cap_cmim across the outputs of 4.6 fF (LO) and 6.6 fF (MID) to hold each delay. HI takes twice the tail (5.5 times the bias_gen diode) into loads of 1.13 kΩ on the same pair, with 19 fF across its outputs. The gain of LO and MID is unchanged, and HI's falls by a fifth while its pair limits about 1.4 times further from its threshold. On the static-input deck the notch falls to 22 % (LO), 21 % (MID) and 20 % (HI). Commit ed9662d.

The table gives the preamp bench at commit ed9662d, with the figures of commit 7796373 in parentheses.

| Corner | LO, MID, HI delay at 1 GHz | Smallest gain | Smallest bandwidth | Common mode | Input-path spread | Range | Power |
|---|---|---|---|---|---|---|---|
| tt | 84.8, 83.3, 89.4 ps (84.1, 81.8, 88.7) | 1.33 (1.32) | 1.77 GHz (1.82) | 0.77 to 0.83 V | 3.4 ps | 106 mV | 2.27 mW (1.31) |
| ss_hot | 101.6, 101.5, 101.3 ps (99.6, 98.2, 96.7) | 1.15 (1.14) | 1.54 GHz (1.67) | 0.75 to 0.79 V | 1.5 ps | 83 mV | 1.78 mW (1.03) |
| ss_cold | 109.4, 112.6, 103.5 ps (106.2, 108.0, 100.4) | 1.30 (1.42) | 1.51 GHz (1.60) | 0.86 to 0.88 V | 3.3 ps | 115 mV | 1.27 mW (0.73) |
| ff_cold | 69.6, 66.2, 78.6 ps (70.2, 66.6, 81.6) | 1.33 (1.33) | 2.03 GHz (1.97) | 0.76 to 0.85 V | 4.0 ps | 107 mV | 3.02 mW (1.75) |

Every preamp row holds, HI's bandwidth at ss_cold by 5 MHz. The kick bench gives r14_kick at 2.50 mV at tt and 2.69 mV at ff_cold, against 2.71 and 2.89 mV in CI's run. The lane gave the figures below (wall time of the whole bench 31 to 35 minutes a corner, transient 863 to 967 CPU seconds).

| Corner | LO | MID | HI | Aperture spread | Errors | Smallest eye at SIG | Energy |
|---|---|---|---|---|---|---|---|
| tt | 22.2 % (30.2) | 19.4 % (26.9) | 38.0 % (49.8) | 12.0 ps (15.0) | 0 in 144 | 106.1 mV | 4.79 pJ/bit (4.56) |
| ss_hot | 22.7 % (30.5) | 27.1 % (33.8) | 25.5 % (35.6) | 6.0 ps (4.5) | 0 in 144 | 91.6 mV | 3.82 pJ/bit |
| ss_cold | not run | not run | not run | refused | | | |
| ff_cold | 25.3 % (35.2) | 25.3 % (30.9) | 43.1 % (55.5) | 20.0 ps (26.25) | 0 in 144 | 112.9 mV | 6.17 pJ/bit |

At ss_cold the lane stopped before its transient, because the fine aperture sweep of s180hi on SIG's falling edge left one wrong decision at every delay from −66 to −57 ps except −62 ps, where it left two, and the placement requires the best delays to form one interval. The capture margin (436.9, 408.8 and 448.9 ps) and the wake (13.2, 14.3 and 13.1 ns) held where the lane ran. Halving the loads took 7 to 12 points off every shortfall, and the notch at tt fell from 34 to 26 mV at LO and MID and from 30 to 20 mV at HI, so it follows the load resistance only weakly. The attempt was not kept, because the lane did not run at ss_cold and the aperture spread at ss_hot grew from 4.5 to 6.0 ps.

### 4.2 Attempt 2: a third of the load in LO and MID

LO and MID take a 7.5× output mirror (XMO at 15 µm) into loads of a third of the resistance (0.43 and 0.48 kΩ). The larger output devices load the diode node, which gives back the delay that the lower load takes off, so LO needs no output capacitor and MID 2 fF. HI takes 8 times the bias_gen diode as its tail into 1.13 kΩ, which brings its gain back to that of commit 7796373 with a limit 1.3 times further from its threshold, and 18 fF across its outputs. On the static-input deck the notch falls to 19 % (LO), 18 % (MID) and 20 % (HI). Commit 6364707.

| Corner | LO, MID, HI delay at 1 GHz | Smallest gain | Smallest bandwidth | Common mode | Input-path spread | Range | Power |
|---|---|---|---|---|---|---|---|
| tt | 85.9, 82.2, 85.9 ps | 1.33 | 1.83 GHz | 0.77 to 0.84 V | 3.9 ps | 106 mV | 3.20 mW |
| ss_hot | 102.5, 99.9, 97.4 ps | 1.15 | 1.60 GHz | 0.74 to 0.80 V | 1.6 ps | 83 mV | 2.51 mW |
| ss_cold | 111.3, 112.1, 99.9 ps | 1.43 | 1.56 GHz | 0.86 to 0.89 V | 2.5 ps | 115 mV | 1.80 mW |
| ff_cold | 70.7, 65.2, 75.6 ps | 1.33 | 2.09 GHz | 0.76 to 0.85 V | 4.5 ps | 107 mV | 4.26 mW |

Every preamp row holds. The kick bench gives r14_kick at 2.48 mV at tt and 2.69 mV at ff_cold. The lane ran at the four corners (wall time 32 to 36 minutes a corner) and gave the figures below.

| Corner | LO | MID | HI | Aperture spread | Errors | Smallest eye at SIG | Energy |
|---|---|---|---|---|---|---|---|
| tt | 21.6 % | 17.6 % | 35.8 % | 10.0 ps | 0 in 144 | 106.2 mV | 5.02 pJ/bit |
| ss_hot | 25.2 % | 24.5 % | 22.8 % | 9.75 ps | 0 in 144 | 90.9 mV | 4.00 pJ/bit |
| ss_cold | 15.5 % | 25.6 % | −6.0 % | 26.75 ps | 0 in 144 | 87.7 mV | 3.38 pJ/bit |
| ff_cold | 25.3 % | 24.7 % | 39.8 % | 20.0 ps | 0 in 144 | 113.1 mV | 6.47 pJ/bit |

The capture margin was 409.1 to 448.2 ps and the wake 13.1 to 20.3 ns. The largest shortfall fell to 35.8 % at tt, 25.2 % at ss_hot, 25.6 % at ss_cold and 39.8 % at ff_cold. Split as in section 2, the lane's notch at tt is 23.2 mV (LO), 22.6 mV (MID) and 20.0 mV (HI) referred to SIG, two thirds of what it was, and without it LO and MID would fall short by 1.0 and 0.7 % and HI by 19.6 %. At ff_cold the notch is 19.6 to 23.8 mV and the shortfalls without it 7.1 % (LO), 8.8 % (MID) and 23.3 % (HI). The aperture spread grew at ss_hot (9.75 ps) and ss_cold (26.75 ps), where HI's slicers now sample 9 ps later after their clock than with the cells of commit 7796373 (−54.25 against −63.25 ps at ss_cold), although HI's delay on the preamp bench moved by only 0.5 ps. A lower source resistance makes a StrongARM sample later (note "thr_preamp: delay from SIG to the three outputs", section 11), and HI's load fell from 2.27 to 1.13 kΩ against 1.3 to 0.43 kΩ at LO, so the apertures no longer follow the bench's delays one for one. The attempt was not kept.

### 4.3 Attempt 3: a third of the load in HI

LO and MID stay as in attempt 2. HI takes 12 times the bias_gen diode as its tail into loads of 0.76 kΩ, a third of those at commit 7796373, with 38 fF across its outputs to hold its delay, so its gain falls by about a tenth and its pair limits about 1.5 times further from its threshold. On the static-input deck HI's notch falls to 15 %. Commit da612e6.

| Corner | LO, MID, HI delay at 1 GHz | Smallest gain | Smallest bandwidth | Common mode | Input-path spread | Range | Power |
|---|---|---|---|---|---|---|---|
| tt | 85.9, 82.2, 86.6 ps | 1.33 | 1.81 GHz | 0.77 to 0.85 V | 4.0 ps | 106 mV | 3.35 mW |
| ss_hot | 102.5, 99.9, 99.7 ps | 1.15 | 1.55 GHz | 0.74 to 0.82 V | 1.6 ps | 83 mV | 2.62 mW |
| ss_cold | 111.3, 112.1, 101.2 ps | 1.40 | 1.53 GHz | 0.86 to 0.90 V | 2.5 ps | 115 mV | 1.89 mW |
| ff_cold | 70.7, 65.2, 74.8 ps | 1.33 | 2.12 GHz | 0.76 to 0.87 V | 4.5 ps | 107 mV | 4.46 mW |

Every preamp row holds, HI's bandwidth at ss_cold by 25 MHz and its common mode at ss_cold 4.7 mV below the 0.9 V limit. The kick bench gives r14_kick at 2.29 mV at tt and 2.51 mV at ff_cold. The lane gave the figures below.

| Corner | LO | MID | HI | Aperture spread | Errors | Smallest eye at SIG | Energy |
|---|---|---|---|---|---|---|---|
| tt | 22.2 % | 20.0 % | 34.0 % | 11.0 ps | 0 in 144 | 106.7 mV | 5.05 pJ/bit |
| ss_hot | 25.6 % | 24.6 % | 19.6 % | 7.75 ps | 0 in 144 | 90.9 mV | 4.02 pJ/bit |
| ss_cold | 16.4 % | 25.1 % | −19.8 % | 30.0 ps | 0 in 144 | 87.2 mV | 3.40 pJ/bit |
| ff_cold | 26.8 % | 25.5 % | 44.2 % | 18.5 ps | 0 in 144 | 113.3 mV | 6.51 pJ/bit |

The capture margin was 408.9 to 448.3 ps and the wake 14.1 to 20.3 ns (wall time 33 to 38 minutes a corner, transient 914 to 1,055 CPU seconds). HI's shortfall fell to 34.0 % at tt and 19.6 % at ss_hot but rose to 44.2 % at ff_cold, where its gain at the crossing is 2.01 against 1.93 in attempt 2, and the spread at ss_cold grew to 30.0 ps as HI's slicers sampled later still. The attempt was not kept.

## 5. Status

Row r44_preamp_eye stays unmet at every corner. The table gives the largest shortfall of each attempt, with the commit-7796373 figures from CI's run.

| Corner | Commit 7796373 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| tt | 49.8 % (HI) | 38.0 % (HI) | 35.8 % (HI) | 34.0 % (HI) |
| ss_hot | 35.6 % (HI) | 27.1 % (MID) | 25.2 % (LO) | 25.6 % (LO) |
| ss_cold | 33.3 % (MID) | not run | 25.6 % (MID) | 25.1 % (MID) |
| ff_cold | 55.5 % (HI) | 43.1 % (HI) | 39.8 % (HI) | 44.2 % (HI) |
| Largest | 55.5 % | 43.1 %, three corners | 39.8 % | 44.2 % |
| Aperture spread, tt, ss_hot, ss_cold, ff_cold | 15.0, 4.5, 20.0, 26.25 ps | 12.0, 6.0, refused, 20.0 ps | 10.0, 9.75, 26.75, 20.0 ps | 11.0, 7.75, 30.0, 18.5 ps |

The best figure is attempt 2's, 39.8 % at ff_cold.

No attempt was kept, and the three cells are those of commit 7796373. Every attempt met the preamp rows, the kick row at tt and ff_cold, the lane's bit count, capture margin and wake where the lane ran, and the energy at tt (at most 5.05 pJ/bit against 8), and each drew more than the 1.1 mW of the preamps' budget (2.27, 3.20 and 3.35 mW at tt). Each moved the slicers' apertures beyond the spread of commit 7796373 at one corner or more, because the slicers sample later behind a lower source resistance whatever the preamp's delay on its own bench. A preamp change that keeps r31_aperture_spread therefore needs the lane at all four corners, and the preamp bench alone cannot size it.

Lower load resistance took the notch from about 34 to 23 mV at SIG in LO and MID, and capacitance at the outputs cuts it faster (section 3), but a notch small enough for 10 % needs roughly three times less again, and the load current that would hold the delay with that capacitance would take the three preamps to roughly 10 mW (an estimate from attempt 2). The notch is the slicers' kick, so neutralising it in the StrongARM (finding R45) acts on its cause. HI also needs more bandwidth at tt and ff_cold, where its shortfall without the notch stayed near 20 % with the loads of attempts 1 and 2.
