# thr_preamp: the middle preamp loads its threshold line

## 1. Failure

With the three preamps in place of the slicers as thr_dac's load, the DAC's worst tap error at ss_cold rose from 0.39 to 1.83 LSB against the 1 LSB of the dac_linearity row, and the MID output lay 44.1 mV from its string tap (thr_dac bench, ss_cold, schematic, decode_mv). The preamp bench had already found the DAC's outputs off their nominal levels by 9 mV at tt and 40 mV at ss_cold at MID, and corrected its own codes for it.

## 2. Cause

thr_preamp_mid divides SIG and VTH_MID by 0.75 with compensated rppd and cap_cmim dividers of 25 over 75 kohm. The VTH side draws about 5 µA of DC current from VTH_MID, which reaches the rppd string through two transmission gates of the tap selector. The drop across the gates moves the output, and the current taken from the middle of the string bends it. HI and LO take no DC current, because their lines reach only MOS gates.

## 3. Fix in the lane bench

The lane bench no longer assumes the string's own transfer. It measures each threshold line with the preamps in place at codes 0 and 63, and it moves each trained code to the one whose loaded level lies nearest the trained threshold, as adaptation finds it on silicon (model/blocks.py, `loaded_code`). This keeps the lane's thresholds where the model put them, and it leaves the row unmet.

## 4. Circuit fix tried

A VTH-side divider of ten times the resistance was built from ten series copies of each SIG-side resistor, so that heads and contacts scale with the bodies and the two DC ratios stay equal. A ratio error between the two sides is an input offset that calibration cannot see, because CAL ties the two divided nodes together. The upper capacitor was raised to about 290 fF for the least error at the tap after a step on VTH, because the resistors' own capacitance (about 180 fF along the two legs) no longer lets one capacitor hold the ratio at every frequency. The table below gives the thr_dac bench with it (schematic, outside the lane).

| Corner | Divider, MID reservoir | dac_linearity | decode_mv | dac_settle |
|---|---|---|---|---|
| ss_cold | 100 kohm, 0.3 pF (the lane's) | 1.83 LSB | 44.1 | 18.7 ns |
| ss_cold | 1 Mohm, 0.3 pF | 0.56 LSB | 5.7 | 21.7 ns |
| ss_cold | 1 Mohm, 0.15 pF | 0.56 LSB | 5.7 | 19.3 ns |
| tt | 1 Mohm, 0.15 pF | 0.08 LSB | 1.0 | 15.6 ns |

The line current falls from 5.1 to 0.51 µA and every preamp row stays met at the four corners. The tap's time constant grows from about 3 ns to 81 ns, so the step that the tail node couples into the tap through the pair's gate when EN rises leaves the MID threshold about 9 mV off at SIG 50 ns after wake (scratch deck at ss_cold, schematic). This divider was held back from the lane until the wake was mended (section 5).

## 5. Charge of the pair's gate at wake

In idle the tail of thr_preamp_mid is off, and the tail node TP rests wherever leakage leaves it (0.08 V at ss_cold, 0.57 V at ss_hot, 0.52 V at tt and 0.49 V at ff_cold). When PB falls after EN, the tail current starts 7 to 11 ns after EN at ss_cold and TP rises to about 1.0 V within 4 ns. XMP2's gate takes its overlap and channel charge from DT in that step. With the 1 Mohm divider DT keeps it with a time constant of about 85 ns, and the charge reaches VTH_MID through XCT1 as well. The SIG side loses the same charge within a few ns through its 18.75 kohm.

The figure of this section is the divided MID threshold referred to SIG, as the thr_dac bench now prints it (vth_mid_wake_mv and vth_mid_wake_lsb). It is the largest distance of DT from the running line's divided level, divided by the SIG side's ratio, from 20 ns after EN to the end of the run. The limit is one LSB of the string measured in the same run (4.43 to 5.08 mV over the corners).

With the divider of section 4 the figure was 23.2 mV at ss_cold and 14.7 mV at tt (scratch copy of the thr_dac bench without its two slicer3, which gave the same figure as the whole bench within 0.05 mV at ss_cold, schematic).

## 6. Attempts

Each attempt was run on the scratch copy of section 5 first. The table below gives the figure 20 ns after EN and what remained of it in the tap alone, apart from the line's own settling.

| Attempt | Corner | vth_mid_wake_mv | Of it in the tap |
|---|---|---|---|
| 1. XCT2 (2.6 µm) returned to PB, MID reservoir 0.15 pF | ss_cold | 6.65 | 3.15 |
| 2. XCT2 at 2.85 µm, reservoir 0.3 pF | ss_cold | 5.29 | 0.07 |
| 3. XCT2 at 2.85 µm, reservoir 0.15 pF | ss_cold | 3.37 (whole bench) | about 0 |
| 3 | tt | 2.42 (whole bench) | −2.3 |
| 3 | ss_hot | 5.76 (whole bench) | −6.3 |
| 3 | ff_cold | 3.08 (whole bench) | +2.5 |

In the first attempt PB's fall drew about 87 % of the gate's charge from DT at ss_cold. The second cancelled it, but the larger reservoir slowed the line after the preamps' wake, which also moves VTH_HI and VTH_LO, and the line alone was 5.3 mV off. Doubling the transmission gates of the tap selector gained only 0.5 to 1.2 mV and was not kept.

The third attempt met the figure at ss_cold, tt and ff_cold and missed it at ss_hot (1.26 LSB). PB falls by 0.47 to 0.53 V at every corner, but the gate's charge followed TP's idle level, so a capacitor to PB cancelled too much at ss_hot and too little at ff_cold. A weak PMOS from VDD to TP (XMTK, gate on VSS) now holds TP within about 0.2 V of its running level in idle, which cuts the uncancelled part of the tap 30 ns after EN to 4.0 to 8.7 mV over the corners (scratch copy). XCT2 was then cut to 1.75 µm, about 39 % of the third attempt's, to balance ss_cold against ff_cold. XCT3 to VSS keeps the total at the 10.6 fF of the SIG side.

## 7. Result

The kept circuit is the 1 Mohm divider of section 4 with XMTK, XCT2 on PB and XCT3, and the MID reservoir of thr_dac at 0.15 pF. The table below gives the thr_dac bench at the four corners with it (commit d8bd0c7, schematic).

| Corner | inl_max_lsb | settle_ns | step_mv | vth_mid_wake_mv | vth_mid_wake_lsb | decode_mv |
|---|---|---|---|---|---|---|
| tt | 0.080 | 15.65 | 4.82 | 1.42 | 0.29 | 0.98 |
| ss_hot | 0.184 | 19.63 | 4.57 | 1.28 | 0.28 | 1.46 |
| ss_cold | 0.556 | 18.41 | 4.54 | 3.00 | 0.66 | 5.67 |
| ff_cold | 0.095 | 13.05 | 5.08 | 3.68 | 0.72 | 0.61 |

dac_linearity, dac_settle and the new row dac_mid_wake (vth_mid_wake_lsb at most 1) are met at the four corners. The MID line lies 5.7 mV from its string tap at ss_cold, down from 44.1 mV. VTH_HI is the last line to settle at ss_hot, so the 0.37 ns left there does not depend on MID.

Every preamp row stays met at the four corners. The table below gives the preamp bench with the kept circuit (commit d8bd0c7, schematic).

| Corner | gain_min | bw_min_ghz | cal_spread_ps | cm_min_v | cm_max_v | range_min_mv | mid_idd_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.320 | 1.815 | 2.93 | 0.768 | 0.816 | 108.6 | 531.6 |
| ss_hot | 1.143 | 1.673 | 1.16 | 0.746 | 0.774 | 81.8 | 433.1 |
| ss_cold | 1.424 | 1.602 | 4.04 | 0.858 | 0.870 | 118.4 | 302.9 |
| ff_cold | 1.321 | 1.973 | 3.46 | 0.761 | 0.829 | 105.0 | 680.4 |

The trickle costs idle current, because it flows through the pair and is mirrored to the loads. The three preamps and bias_gen draw 179.8 µA in idle at tt against 151.1 µA without XMTK (operating point of the thr_dac bench with EN low, scratch copy, schematic), so 34 µW of the 1 mW idle budget. While running, MID draws 7.3 µA more at tt (preamp bench). A longer XMTK would cut this, but XCT2 would then need to be sized again at the four corners.

The kick bench gives r14_kick at 2.807 mV at tt and 2.998 mV at ff_cold with this circuit (commit 32101fe, schematic). The ff_cold figure was 3.007 mV before, so the row is met there by 0.002 mV only.
