# thr_preamp: delay from SIG to the three outputs

## 1. Failure

In the first set of cells the HI preamp's delay from SIG to its outputs at 1 GHz was 68 ps at ss_cold against 114 ps (LO) and 117 ps (MID), a spread of 49 ps (preamp bench, ss_cold, schematic, 30 fF loads in place of the StrongARMs). The three slicers of a phase share one clock, so the HI slicer would sample its eye about 25 ps away from the other two wherever the clock is placed, against the 20 ps of finding R31. The preamps are given at most 10 ps of that, so the slicers' own spread fits in the rest.

## 2. Cause

LO and MID fold their PMOS pair through NMOS mirror diodes, so they have two poles, and the diode pole follows the tail current, which bias_gen lowers by almost half at ss_cold. HI has one pole, set by its load resistance and the StrongARM gates, which does not follow the current.

## 3. First fixes

HI's loads were raised from 2.0 to 2.27 kΩ with its tail lowered from 3.25 to 2.75 times the bias_gen diode, which lowers its bandwidth toward that of the folded cells and raises its gain. With the StrongARMs of branch `slicer` as the load, the spread was 15 ps at tt and 28 ps at ss_cold (preamp bench, schematic, commit 5ed79ac). The degenerated mirrors that halved the LO and MID offset later slowed those two cells again, and the spread at commit ca6ce2d is 22 ps at tt, 30 ps at ss_hot, 34 ps at ss_cold and 16 ps at ff_cold. HI's bandwidth is then 1.59 GHz at ss_cold, close to the 1.5 GHz row, so HI cannot be slowed further and the folded cells must become faster.

## 4. Attempts on the fold mirrors

Each attempt below changed LO and MID alone and left HI as it was. The figures come from a copy of the preamp bench with a 10 mV step in its range sweep (schematic, StrongARMs of branch `slicer` at commit d54f152 as the load). The starting point is commit ca6ce2d, with a spread of 33.9 ps at ss_cold on the same deck (LO 134.9 ps, MID 128.5 ps, HI 100.9 ps).

| Attempt | LO and MID change | Spread at ss_cold | Other corners |
|---|---|---|---|
| 1 | mirror devices at half width (2 and 5 µm), source resistors doubled to 3.5 kΩ | 16.8 ps | not run |
| 1a | as 1 with the source capacitors halved | 14.4 ps | not run |
| 1b | base with the source capacitors doubled | 35.6 ps | not run |
| 2 | as 1 with the source capacitors halved and 25 % (LO) or 30 % (MID) more tail | 8.0 ps | fails at tt and ss_hot |
| 3 | as 2 with the source resistors back at 1.75 kΩ and the capacitors at 0.29 pF | 9.1 ps (ss_hot) | 10.4 ps at tt |
| 4 | as 3 with lower common legs, the MID tail at 20 % above LO's and LO's loads at 1.3 kΩ | 6.3 ps | 15.1 ps at ff_cold |

Half-width mirror devices carry the same current at twice the density, so the diode node's gm over its capacitance rises, and this alone took half of the spread. The capacitors across the source resistors slow the diode node through their own parasitics at the sizes of attempt 1b, so they were not made larger. More tail current raises the diode's gm further and takes the spread below 10 ps at ss_cold.

Attempt 2 failed at tt and ss_hot. With 3.5 kΩ in each source and the larger tail, the diode node rose to about 0.7 V at ss_hot, which puts the PMOS pair, with its gates near 0.37 V, into triode, and the output devices lost their headroom too. The DC gain fell to 0.38 (MID) and the range to below 2 mV (preamp bench, ss_hot, schematic, commit 0c821fb). Attempt 3 returned the source resistors to 1.75 kΩ. Its output common mode then fell to 0.67 to 0.69 V at tt and ss_hot, and MID became 10 ps faster than HI at tt, so attempt 4 lowered the common legs of LO (0.9 to 0.67 kΩ) and MID (0.59 to 0.41 kΩ) and took MID's tail from 13 to 12 units of the local bias. LO's loads were lowered from 1.45 to 1.3 kΩ, because LO was still the slowest cell at ss_cold.

## 5. Result

The cells of attempt 4 (commit 2feb44e) were run on the preamp bench at the four corners (`signoff sim signoff/empyx.toml preamp`, schematic, StrongARMs of branch `slicer` at commit d54f152 as the load). The table below gives the delay from SIG to each output at 1 GHz and the spread.

| Corner | LO (ps) | MID (ps) | HI (ps) | Spread (ps) | Spread at ca6ce2d (ps) |
|---|---|---|---|---|---|
| tt | 84.1 | 81.2 | 89.3 | 8.0 | 22 |
| ss_hot | 98.7 | 97.0 | 97.4 | 1.7 | 30 |
| ss_cold | 106.2 | 107.2 | 100.9 | 6.3 | 34 |
| ff_cold | 70.6 | 66.8 | 81.9 | 15.1 | 16 |

Every other preamp row holds at the four corners, as the next table shows.

| Corner | Smallest gain | Smallest bandwidth | Common mode | Input-path spread | Range | Power |
|---|---|---|---|---|---|---|
| tt | 1.31 | 1.80 GHz | 0.77 to 0.82 V | 3.5 ps | 102 mV | 1.30 mW |
| ss_hot | 1.12 | 1.66 GHz | 0.75 to 0.78 V | 1.5 ps | 70 mV | 1.03 mW |
| ss_cold | 1.42 | 1.59 GHz | 0.86 to 0.87 V | 2.8 ps | 106 mV | 0.73 mW |
| ff_cold | 1.35 | 1.96 GHz | 0.77 to 0.83 V | 3.8 ps | 98 mV | 1.73 mW |

The three preamps draw 0.16 mW more than at commit ca6ce2d at tt. The spread now stays within 10 ps at tt, ss_hot and ss_cold but not at ff_cold, where LO and MID have become faster than HI. The diode pole of the folded cells follows the tail current, so their delay moves by about 40 ps from ss_cold to ff_cold while HI's moves by 19 ps, and no single sizing of the fold mirrors brings both ends within 10 ps. Slowing LO and MID by a few picoseconds would centre the two ends at about 12 ps each. The preamp_delay_spread row therefore stays printed without a limit. A fold mirror whose pole does not follow bias_gen's current (for example a resistor across each diode) was not tried.

The smaller mirror devices also raise the offset. Twelve mismatch samples at tt (scratch deck with bias_gen and the two folded cells, ideal SIG and VTH at 0.40 V for LO and 0.55 V for MID, kit mismatch models, schematic) give 7.2 mV rms (LO) and 7.6 mV rms (MID) at SIG, against 6.1 and 6.7 mV rms for the cells of commit ca6ce2d on the same deck. The slicers' trim must cover this extra offset, or the mirror devices must grow back at the cost of part of the delay gained.
