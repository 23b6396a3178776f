# Crossed corners

## 1. Runs

Each block's shortest bench was run once, outside CI, at four corners that cross the locked ones inside the specification's ranges (`make crossed`, configuration `signoff/crossed/empyx_crossed.toml`, schematic). The thr_dac, clk_buf and slicer benches ran at commit da93142. The afe_dc, afe_idle, afe_pulse and ctle benches ran at an earlier commit that differs only in zero_replica's idle-only leg, and the demux bench at one that differs only in blocks the demux bench does not hold. The corners are ss at 1.26 V and −40 °C with wcs passives (ss_cold_high), ff at 1.14 V and 125 °C with bcs passives (ff_hot_low), ss at 1.14 V and 125 °C with bcs passives (ss_passive_fast), and ff at 1.26 V and −40 °C with wcs passives (ff_passive_slow). The locked corners stay as they are. The slicers are the double-tail comparators of the lane.

## 2. Results

The rows that miss at a crossed corner are listed below. Every other row of these benches is met at all four.

| Bench | Corner | Row | Figure | Limit |
|---|---|---|---|---|
| afe_dc | ff_hot_low | r1_headroom | −34 mV (mirror_diff) | at least 50 mV |
| afe_dc | ff_hot_low | r7 outer levels at DC | 210 and −192 mV | ±220 to ±280 mV |
| afe_dc | ss_passive_fast | r7 outer levels at DC | 218 and −202 mV | ±220 to ±280 mV |
| afe_pulse | ff_hot_low | r16_headroom_transient | −60 mV | at least 50 mV |
| afe_pulse | ff_passive_slow | r16_headroom_transient | 28 mV | at least 50 mV |
| afe_pulse | ff_hot_low | outer levels at the sampling instant | 199 and −189 mV | ±220 to ±280 mV |
| afe_pulse | ss_passive_fast | outer levels at the sampling instant | 198 and −191 mV | ±220 to ±280 mV |
| afe_pulse | ss_cold_high | outer levels at the sampling instant | 303 and −291 mV | ±220 to ±280 mV |
| afe_pulse | ff_passive_slow | outer levels at the sampling instant | 310 and −290 mV | ±220 to ±280 mV |
| ctle | ff_hot_low | boost at 1 GHz | 6.00 dB (5.999) | at least 6 dB |
| ctle | ss_passive_fast | boost at 1 GHz | 5.05 dB | at least 6 dB |
| slicer | ff_hot_low, ss_cold_high, ss_passive_fast | slicer_delay | 349, 455 and 542 ps | at most 300 ps |

At ss_passive_fast the afe_idle bench printed a pad idle step of 0.08 mV, which signoff took for a figure without its unit prefix, so the afe_idle bench now marks that figure with as_printed. demux and clk_buf meet their rows at every crossed corner, and thr_dac settles in 8.7 to 12.7 ns at all four with an INL of at most 0.54 LSB (commit b020ed1, after zero_replica's idle leg was moved onto its NMOS mirror diode; before that change it took 20.7 ns at ss_passive_fast).

## 3. Cause

The front end's gain follows the ratio of its rppd and rsil loads to the CG and CTLE transconductance, so it spreads with process against passives, and the outer levels leave the ±220 to ±280 mV window where fast transistors meet fast passives at low supply (low gain) or slow ones meet slow passives at high supply (high gain). At ff_hot_low the PMOS mirror's drain sits too close to its gate at low supply and high temperature. The CTLE's boost falls where fast passives move its zero up. The slicer is the double-tail comparator whose decision time is already unmet at the locked slow corners.

## 4. Status

None of these is mended yet. Each stands in the pending list under a key of its own (crossed_afe_ff_hot_low, crossed_afe_ss_passive_fast, crossed_afe_ss_cold_high, crossed_afe_ff_passive_slow, crossed_slicer_delay), to be closed with the front end's gain tracking and the StrongARM slicer.

## 5. Threshold preamps and the StrongARM slicer

The preamp bench was run once at the four crossed corners (outside CI, schematic, cells of commit ca6ce2d, before the fold mirrors of LO and MID were made faster). Every preamp row is met at ss_passive_fast and ff_passive_slow. The output common mode follows the supply and the tail currents, so it leaves its 0.7 to 0.9 V window at the two corners that pair supply and temperature the other way: the HI preamp reaches 0.936 V at ss_cold_high, and the three preamps sit at 0.618 to 0.674 V at ff_hot_low (doc/notes/thr_preamp-input-stage.md). Both stand in the pending list.

The StrongARM slicer bench at the crossed corners is given in section 6. It takes about 35 CPU minutes a corner.

## 6. StrongARM slicer

The slicer bench, with the threshold search of the note slicer: threshold search at ff_cold, was run once at ss_passive_fast and ff_passive_slow (outside CI, bench and cells of commit 389ec78, schematic). ss_cold_high and ff_hot_low were not run. The table gives the figures.

| Figure | Limit | ss_passive_fast | ff_passive_slow |
|---|---|---|---|
| resolve_ok | 1 | 1 | 1 |
| delay_ps | at most 300 | 405.3 | 215.2 |
| trim_lsb_mv | at most 3 | 2.11 | 1.82 |
| trim_step_min | at least 0.5 LSB | 0.83 | 0.78 |
| trim_step_max | at most 2 LSB | 1.14 | 1.23 |
| trim_range_mv | at least 22.5 | 41.3 | 36.9 |

At ss_passive_fast every trim row and slicer_resolution are met, and slicer_delay is missed at 405 ps, the slowest figure of any corner so far, with MID the slowest level. Every row is met at ff_passive_slow, MID included, although the locked ff_cold corner at the same supply and temperature misses slicer_resolution at MID.

The bench was then run at ss_cold_high and ff_hot_low (outside CI, bench and cells of commit d3d4202, schematic). At ss_cold_high every slicer row is met: resolve_ok 1, delay 291.0 ps (HI the slowest level), LSB 1.35 mV, steps from 0.81 to 1.08 LSB and a range of 32.8 mV. At ff_hot_low the bench printed no figure, because one threshold search ended at the edge of its window, and the deck does not say which level and code that was. The front end at ff_hot_low already leaves saturation in mirror_diff (section 2), so the slicer's thresholds there rest on a SIG that misses its own rows. The four crossed corners have now each run the slicer bench once, and ff_hot_low is the one that fails.
