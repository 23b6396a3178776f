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

## 6. The lane's apertures against the preamp bench

The lane's apertures (lane bench in CI's clean-clone run at commit 09c1152, schematic) spread further than the preamp bench's delays. The table below gives each folded cell's delay less HI's, from the preamp bench at 1 GHz (schematic, commit ae284e8) and from the lane's apertures as the mean of the two phases.

| Corner | LO, bench | MID, bench | LO, lane | MID, lane |
|---|---|---|---|---|
| ss_cold | +5.8 ps | +7.7 ps | +13.9 ps | +18.5 ps |
| ff_cold | −11.4 ps | −15.0 ps | −17.4 ps | −24.7 ps |

A scratch copy of the preamp deck that drives the pads with a 1 GHz square wave between the outer levels (100 ps edges, slicers in reset, schematic, commit ae284e8) gave large-signal delays of 112.4, 113.0 and 102.7 ps for LO, MID and HI at ss_cold and 68.0, 64.5 and 79.5 ps at ff_cold. Full swing therefore adds about 3 ps to the folded cells' lag at ss_cold and nothing at ff_cold, and most of the difference between the two tables comes from the clocked slicers.

## 7. Attempt 5: resistor across the fold diodes

A 6 kΩ rppd between FS and FT in LO and MID carries no DC current and adds its conductance to the diode node for the differential signal only. The table below gives the preamp bench's figures (scratch copy, schematic, HI unchanged).

| Corner | LO delay | MID delay | LO gain | MID gain |
|---|---|---|---|---|
| ss_cold | 106.2 to 81.0 ps | 108.0 to 84.9 ps | 1.60 to 0.73 | 1.42 to 0.67 |
| ff_cold | 70.2 to 48.5 ps | 66.6 to 47.8 ps | 1.63 to 0.88 | 1.33 to 0.77 |

The resistor takes 25 ps (LO) and 23 ps (MID) off at ss_cold but also 22 and 19 ps at ff_cold, so the spread over the corners narrows by only 3.5 and 4.2 ps while the gain halves. The admittance of the diode node barely follows the corner, because bias_gen holds gm constant, so the diode pole is not what makes the folded cells follow the corners. The resistor was not kept.

## 8. Attempt 6: source capacitors halved

Halving the four capacitors across the mirror source resistors of LO and MID moved the delays by −0.5 and −0.9 ps at ss_cold and by −0.7 and −2.2 ps at ff_cold (preamp bench, scratch copy, schematic). The spread over the corners grows, so the capacitors stay as they were.

## 9. Where the folded cells follow the corners

The preamp bench also prints each input path's delay, from SIG to the pair gate. From ss_cold to ff_cold it falls by 8.1 ps in LO, 11.0 ps in MID and 3.7 ps in HI, so the NMOS switches of LO and MID carry 4 to 7 ps of the difference between the folded cells and HI. An NMOS switch at 0.4 V has about a third of its gate drive at ss_cold that it has at ff_cold, while HI's PMOS switch at 0.72 V changes far less. A probe of the diode node in the same run (FS less FT, schematic) lags SIG by 88.6 ps at ss_cold and 80.0 ps at ff_cold, or by 75.7 and 75.2 ps after the input path, which confirms that the fold itself hardly follows the corner. The rest of the difference lies between the diode node and the outputs, in the mirror's source networks and the output pole.

## 10. Attempt 7: wider input switches

The input switches were widened (LO 5 to 10 µm, MID 7 to 8 µm, HI 24 to 30 µm), and the folded cells' loads were raised (LO 1.3 to 1.41 kΩ, MID 1.44 to 1.55 kΩ) with their common legs lowered (0.67 to 0.63 kΩ, 0.41 to 0.37 kΩ) to hold the common mode. HI's wider switch keeps the three input paths within 5 ps of each other. MID's switch could not grow further, because at 10 µm its input path fell to 1.7 ps at tt against HI's 6.7 ps and the CAL input-path spread reached 5.04 ps. The switches carry no DC current and the longer load resistors have more area, so the offset is not expected to rise, but no mismatch run was made.

The table below gives the preamp bench's delays at 1 GHz with the cells of commit 4dcbd6e (`signoff sim signoff/empyx.toml preamp` at ss_hot, ss_cold and ff_cold, a scratch copy of the same deck at tt, schematic), and in the last column those of MID's switch at 10 µm (scratch copies, schematic).

| Corner | LO | MID | HI | Spread | Spread at ae284e8 | MID at 10 µm |
|---|---|---|---|---|---|---|
| tt | 84.8 ps | 84.0 ps | 87.8 ps | 3.7 ps | not run | 82.2 ps |
| ss_hot | 98.9 ps | 99.9 ps | 95.7 ps | 4.2 ps | not run | 97.2 ps |
| ss_cold | 104.2 ps | 109.3 ps | 99.2 ps | 10.1 ps | 7.7 ps | 105.7 ps |
| ff_cold | 71.6 ps | 69.1 ps | 80.8 ps | 11.7 ps | 14.9 ps | 67.8 ps |

From ss_cold to ff_cold LO's delay less HI's now spans 14.2 ps against 17.2 ps before. MID's spans 21.8 ps against 22.7 ps, because the 8 µm switch keeps most of the old switch's lag at ss_cold (11.2 ps). At 10 µm MID's span is 19.5 ps. The other preamp rows hold at the corners run, as the next table shows (same runs).

| Corner | Smallest gain | Smallest bandwidth | Common mode | Input-path spread | Range |
|---|---|---|---|---|---|
| tt | 1.41 | 1.82 GHz | 0.76 to 0.82 V | 3.2 ps | 106 mV |
| ss_hot | 1.22 | 1.67 GHz | 0.74 to 0.78 V | 2.2 ps | 101 mV |
| ss_cold | 1.52 | 1.60 GHz | 0.86 to 0.87 V | 4.0 ps | 115 mV |
| ff_cold | 1.41 | 1.97 GHz | 0.75 to 0.83 V | 3.6 ps | 107 mV |

The kick bench at ff_cold (MID's switch at 10 µm, schematic) gave 2.81 mV, against 2.89 mV in CI's run at commit 09c1152.

## 11. The slicer's sampling instant against its source

A scratch deck measured how the StrongARM's own sampling instant depends on the common mode and the resistance of the preamp that drives it. One clk_buf, driven from 50 Ω with 37.5 ps edges, clocks three slicers at trim code 0, each fed through a resistor and 10 fF a side from an ideal 1 GHz sine of 0.3 V differential at its own common mode. The clock period is 1.006 ns, so the sampling point slips 6 ps a cycle over 68 cycles, and the instant is the delay after the clock crosses VDD/2 at which the sine's sign matches every decision (schematic, kit models, no mismatch). The table gives the instants, each the middle of a 5 ps interval.

| Corner, source | CM 0.77 V | CM 0.83 V | CM 0.87 V |
|---|---|---|---|
| tt, 1.3 kΩ | 24.5 ps | 18.5 ps | not passed |
| ss_hot, 1.3 kΩ | 28.5 ps | 22.5 ps | 16.5 ps |
| ss_cold, 1.3 kΩ | 48.5 ps | 36.5 ps | 30.5 ps |
| ss_cold, 2.27 kΩ | 42.5 ps | 24.5 ps | 18.5 ps |
| ff_cold, 1.3 kΩ | 18.5 ps | 12.5 ps | 6.5 ps |
| ff_cold, 2.27 kΩ | 6.5 ps | −5.5 ps | −5.5 ps |

A higher common mode makes the slicer sample earlier, by about 0.1 ps/mV at tt, ss_hot and ff_cold and 0.15 to 0.2 ps/mV at ss_cold. A source of 2.27 kΩ, HI's load, makes it sample about 12 ps earlier than 1.3 kΩ at both ss_cold and ff_cold, which is consistent with the kick acting on the source. Both effects enter the lane's apertures and not the preamp bench's delays. At tt and ff_cold the folded cells' outputs sit 50 to 70 mV below HI's, which moves their slicers' instants later and explains part of their lead in the lane at those corners. Neither effect alone explains the folded cells' lag at ss_cold, where the three common modes agree within 12 mV at DC. These figures come from one slicer a source, while the lane has two slicers on each preamp and its outputs' common mode rises with the kick, so they show the direction and size of the effects rather than the lane's own values.

## 12. Lane at ff_cold with attempt 7

The lane bench at ff_cold with the cells of commit 4dcbd6e (`signoff sim signoff/empyx.toml lane --corner ff_cold`, schematic) gave the apertures below, in picoseconds after each slicer's clock. The lane then refused its clock placement, so no lane transient ran.

| Run | s0lo | s0mid | s0hi | s180lo | s180mid | s180hi | Spread 0, 180 |
|---|---|---|---|---|---|---|---|
| CI, commit 09c1152 | −51.0 | −44.0 | −67.0 | −51.0 | −43.5 | −69.75 | 23.0, 26.25 ps |
| commit 4dcbd6e | −52.5 | −45.0 | −67.75 | −52.25 | −45.0 | −67.5 | 22.75, 22.5 ps |

The largest difference between a slicer's rising and falling instants rose from 5.0 to 12.5 ps, so either edge is now sampled up to 6 ps from its own instant. The folded cells' lead over HI fell by 2.2 ps (LO) and 2.0 ps (MID), against 2.2 and 3.3 ps on the preamp bench, so a change of the preamps' small-signal delay reaches the apertures nearly one for one, and the lane's excess over the bench (section 6) is a term of the slicers that the preamps' delay does not change. The lane was not run at the other corners. With the same one-for-one transfer, the bench figures of section 10 put the ss_cold spread near 19.5 ps (0 degrees) and 22.5 ps (180 degrees), against 17.0 and 20.0 ps at commit 09c1152, because MID is now 2.4 ps slower against HI there. Attempt 7 would therefore move the failure from ff_cold to ss_cold, so the cells were returned to those of commit ae284e8. With MID's switch at 10 µm the same estimate gives about 19 ps at ss_cold and 24 ps at ff_cold, and the input-path spread at tt reaches 5.04 ps, so that variant fails too.

## 13. Status

r31_aperture_spread stays unmet at ff_cold. Its best figure is 22.75 ps with the cells of attempt 7, which were not kept, and 26.25 ps with the cells in place. Taking the lane's excess of section 6 as fixed, MID's delay less HI's on the preamp bench must stay within about +9 ps at ss_cold and −10 ps at ff_cold, a span of 19 ps, and attempt 7 leaves 21.8 ps (19.5 ps with MID's switch at 10 µm), so a placement that meets both ends needs another 5 ps or more of that span for margin. Neither the fold mirror (attempts 1 to 6) nor the input switches (attempt 7) can give it. Two directions remain. The first is the slicers' term itself, by giving the three preamps the same output resistance and common mode at every corner (section 11), which HI's 2.27 kΩ loads and the folded cells' current-driven common legs do not. The second is a matched structure in which HI is also a folded cell behind a divider, as MID is, at the cost of HI's gain and offset at SIG.
