# Lane: eyes over the bit count and at the preamp outputs

## 1. Design

The lane bench measures every eye at SIG over the symbols of its bit count, those that reach D[23:0] after the wake limit (finding R50). This covers the smallest eye and the three eyes, the best phase, the middle-eye width and the model's eye in the agreement row. A symbol is sampled at SIG 4.2 to 7.7 ns before it reaches D[23:0] (ff_cold), so the first symbol of the bit count is sampled at SIG about 45 ns after wake. The transient already gave 144 such symbols at every corner, so its length is unchanged. The bench prints the count as symbols_eyed beside symbols_checked.

The middle-eye width is taken on a one-UI grid centred on the middle eye's open span, found on a scan from one UI before to one UI after the symbols' instants. A grid centred on the widest phase missed the late closing of a lopsided eye. At ff_cold the middle eye opens about 60 ps before the model's instant, is widest there and closes about 260 ps after it, so the lane printed no width.

Each preamp's eye is compared with SIG's eye at the instants at which that preamp's slicers sample (finding R44). The instants at SIG are each clock edge plus that slicer's own aperture, and the preamp's differential output (plop-plon, pmidp-pmidn, phip-phin) is read one preamp delay later and divided by the preamp's gain at its crossing. Both phases' slicers count, over the symbols of the bit count. The row r44_preamp_eye holds the largest shortfall to 10 % at every corner.

## 2. Gain at the crossing

The gain and the delay are fitted in the lane's own run. The differential output at t plus a delay is fitted by a straight line against SIG less the preamp's threshold line at t, over every instant at which SIG lies within 20 mV of that line, and the delay from −50 to 250 ps with the best correlation is kept. A stage with one pole follows a ramp through its crossing at its full gain, one time constant late, so the fit finds the small-signal gain while the preamp's bandwidth and slewing still show in its eye. The fit also sees the lane's own common mode, threshold line, loads and kickback, which a separate DC run would have to rebuild. A fit is refused with fewer than 20 crossings, a correlation below 0.6 or a delay at the end of the search. The correlation reached 0.79 to 0.85 at ss_cold and 0.86 to 0.95 at ff_cold, against almost 0 for an output that does not follow SIG, because the output at a given input also depends on its recent history and on the slicers' kick at each clock edge.

## 3. First figures at ff_cold

The lane bench at commit 4d5ef53 ran at ff_cold for the first time (schematic, each phase's clock at the mean of its apertures with a spread of 25.75 ps, lane transient 712 CPU seconds, bench 1,597 s wall). The table gives its figures.

| Figure | Value | Limit |
|---|---|---|
| PRBS7 bit errors on D[23:0] | 0 in 144 symbols | 0 in at least 127 |
| Wake on D[23:0] | 21.1 ns | 50 ns |
| Wake at the slicers | 14.3 ns | none |
| Demux capture margin | 448.5 ps | at least 300 ps |
| Smallest eye at SIG, 201 symbols from 20 ns after wake | 113.9 mV | none at ff_cold |
| Model against lane, same symbols | 4.0 % | at most 20 % |
| Transistor best phase after the model's | −7.8 ps | none |
| Energy per bit | 5.81 pJ/bit | none at ff_cold |

Each figure was checked against the waveforms. Every one of the 151 decisions of each threshold after the wake limit agrees with the sign of SIG less its threshold line at that slicer's instant, with at least 45.6 mV to spare. The six slicer outputs and all 24 bits of D[23:0] toggle after the wake limit.

The measures of section 1 were then run on that run's waveforms at commit 747d1d7. They give the figures below.

| Figure | LO | MID | HI |
|---|---|---|---|
| Eye at SIG, 144 symbols of the bit count | 113.98 mV | 119.88 mV | 122.25 mV |
| Gain at the crossing | 1.739 | 1.183 | 1.514 |
| Delay at the crossing | 82 ps | 77 ps | 99 ps |
| SIG's eye at the preamp's slicer instants | 109.5 mV | 109.4 mV | 114.8 mV |
| Preamp eye referred to SIG | 78.1 mV | 75.7 mV | 60.4 mV |
| Shortfall | 28.7 % | 30.8 % | 47.4 % |

Over the 201 symbols from 20 ns after wake the eyes were 113.89, 119.77 and 122.25 mV, so at ff_cold the front end has settled by then. The middle-eye width over the bit count is 0.648 UI.

## 4. Figures at ss_cold

The lane bench at commit 747d1d7 ran at ss_cold (schematic, spread 19.25 ps, lane transient 640 CPU seconds, bench 1,548 s wall). It carried 144 symbols without error, with a wake of 32.3 ns, 408.7 ps of capture margin and a middle-eye width of 0.467 UI. Its eyes at SIG over the bit count were 78.4, 102.1 and 74.3 mV, against 78.4, 81.9 and 74.3 mV over the 201 symbols from 20 ns after wake, so only the middle eye still settled after 20 ns. The model's eye was 40.2 % larger than the transistors', as in CI's run at commit 9d5b793 (doc/notes/lane-model-agreement.md). The bench refused HI's gain fit at a correlation of 0.789, and the figures of HI below come from the measures of commit 1a43fd5 on that run's waveforms.

| Figure | LO | MID | HI |
|---|---|---|---|
| Gain at the crossing | 1.766 | 1.288 | 1.596 |
| Delay at the crossing | 131 ps | 127 ps | 126 ps |
| Correlation of the fit | 0.850 | 0.810 | 0.789 |
| SIG's eye at the preamp's slicer instants | 75.7 mV | 87.2 mV | 88.2 mV |
| Preamp eye referred to SIG | 35.3 mV | 28.5 mV | 35.9 mV |
| Shortfall | 53.3 % | 67.4 % | 59.3 % |

## 5. Figures at tt

The lane bench at commit 747d1d7 ran at tt (schematic, spread 17.25 ps, lane transient 578 CPU seconds, bench 1,322 s wall). It carried 144 symbols without error, with a wake of 25.2 ns, 437.3 ps of capture margin, a middle-eye width of 0.583 UI and 0.3 % between model and lane. Its eyes at SIG over the bit count were 107.6, 112.3 and 107.6 mV, against 107.6, 105.3 and 107.6 mV over the 201 symbols from 20 ns after wake. The table gives the preamp eyes.

| Figure | LO | MID | HI |
|---|---|---|---|
| Gain at the crossing | 1.697 | 1.174 | 1.674 |
| Delay at the crossing | 99 ps | 94 ps | 110 ps |
| Correlation of the fit | 0.885 | 0.863 | 0.831 |
| SIG's eye at the preamp's slicer instants | 110.4 mV | 109.5 mV | 90.8 mV |
| Preamp eye referred to SIG | 61.0 mV | 70.6 mV | 39.7 mV |
| Shortfall | 44.8 % | 35.5 % | 56.3 % |

## 6. Figures at ss_hot

The lane bench at commit 1a43fd5 ran at ss_hot (schematic, spread 5.5 ps, lane transient 663 CPU seconds, bench 1,370 s wall). It carried 144 symbols without error, with a wake of 26.3 ns, 409.6 ps of capture margin, a middle-eye width of 0.485 UI and 3.5 % between model and lane. Its eyes at SIG over the bit count were 94.3, 97.9 and 99.7 mV, against 94.3, 84.9 and 99.7 mV over the 200 symbols from 20 ns after wake, so the smallest eye rose from CI's 84.9 mV to 94.3 mV and the middle eye was the one still settling. The table gives the preamp eyes.

| Figure | LO | MID | HI |
|---|---|---|---|
| Gain at the crossing | 1.330 | 1.042 | 1.240 |
| Delay at the crossing | 119 ps | 115 ps | 122 ps |
| Correlation of the fit | 0.836 | 0.821 | 0.819 |
| SIG's eye at the preamp's slicer instants | 94.9 mV | 97.5 mV | 98.0 mV |
| Preamp eye referred to SIG | 60.0 mV | 61.8 mV | 57.9 mV |
| Shortfall | 36.8 % | 36.7 % | 41.0 % |

## 7. Preamp eye shortfall

r44_preamp_eye is unmet at every corner, against 10 %, with a largest shortfall of 56.3 % at HI at tt, 41.0 % at HI at ss_hot, 67.4 % at MID at ss_cold and 47.4 % at HI at ff_cold. To find where the preamps' eyes are, the referred output eyes were scanned from 100 ps before to 140 ps after the slicers' instants in steps of 20 ps, on the waveforms of the four runs. The table gives SIG's eye at the slicers' instants, the referred output eye there, and the largest referred output eye with its time after those instants.

| Corner | Preamp | SIG's eye | Output eye at the instant | Largest output eye |
|---|---|---|---|---|
| tt | LO | 110.4 mV | 61.0 mV | 92 mV, 60 ps later |
| tt | MID | 109.5 mV | 70.6 mV | 104 mV, 60 ps later |
| tt | HI | 90.8 mV | 39.7 mV | 111 mV, 60 ps later |
| ss_hot | LO | 94.9 mV | 60.0 mV | 84 mV, 60 ps later |
| ss_hot | MID | 97.5 mV | 61.8 mV | 86 mV, 60 ps later |
| ss_hot | HI | 98.0 mV | 57.9 mV | 112 mV, 60 ps later |
| ss_cold | LO | 75.7 mV | 35.3 mV | 95 mV, 60 ps later |
| ss_cold | MID | 87.2 mV | 28.5 mV | 100 mV, 80 ps later |
| ss_cold | HI | 88.2 mV | 35.9 mV | 85 mV, 60 ps later |
| ff_cold | LO | 109.5 mV | 78.1 mV | 88 mV, 40 ps later |
| ff_cold | MID | 109.4 mV | 75.7 mV | 100 mV, 60 ps later |
| ff_cold | HI | 114.8 mV | 60.4 mV | 146 mV, 60 ps later |

The slicers sample each preamp one crossing delay after SIG's instant, while its output eye is largest 40 to 80 ps later. A preamp whose bandwidth is near the symbol rate behaves this way, because its levels settle late in the UI, well after its crossings. At that later instant LO and MID still lose up to 20 % of SIG's eye at ff_cold, 16 % (LO) at tt and 12 % (MID) at ss_hot. HI limits about 170 mV below its threshold (referred to SIG) and recovers slowly after a low symbol, and its gain away from the crossing is larger than at it (1.97 at ff_cold with a fit window of 40 mV), so its eye later exceeds SIG's. Every clock edge also leaves a notch of 20 to 70 mV referred to SIG on the preamp outputs, as the partner slicer resets and the slicer itself starts to evaluate, and this notch falls on the slicers' instants.

The slicers' own decisions agree with the sign of each preamp's output at any instant from 15 to 205 ps after the clock at tt, from 35 to 200 ps at ss_hot, from 40 to 210 ps at ss_cold and from 5 to 240 ps at ff_cold, which holds the instants of the measure (39 to 43 ps, 53 to 64 ps, 45 to 63 ps and 31 to 36 ps). The decisions confirm those instants without fixing them more closely, and the instants rest on the preamps' crossing delay in the aperture run.

The fix lies in the preamps (bandwidth, output swing and recovery from the limit), in the kick that the slicers return to them, or in sampling the preamps later than SIG's eye centre plus their crossing delay. The note "thr_preamp: output eye against SIG's eye" splits the shortfall into these terms, finds the kick's notch the largest at every corner, and records three attempts on the preamps, none of which was kept.
