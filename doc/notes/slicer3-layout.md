# slicer3: layout

## 1. Design

slicer3 is drawn by `layout/slicer3.tcl` in Magic from the kit's generators (sg13_lv_nmos, sg13_lv_pmos, rppd). One slicer is one row of devices with a routing channel above it, and slicer3 stacks three of them (LO, MID, HI from the bottom). Every terminal leaves its device on a Metal2 riser and lands on its net's Metal3 track, so no two nets share a riser column. The row holds, from the left, the trim pull-ups (VDD well), the trim gating, the trim capacitors of both sides interleaved bit by bit between dummies, the latch pair (ABBA) and the input pair (ABABAB) between dummies, the tail, a gap for the clock and supply straps, the resets and SR keepers (VDD well), the latch PMOS and set devices (VNW well), the SR NMOS with the well's hold capacitor, and the rppd well divider. `make layout` writes build/layout/slicer3.gds, and `layout/extblock.py` adds the EXTBlock layer that Magic leaves out.

## 2. Failures met while drawing

The table lists each failure, its cause and its fix. Figures are from `signoff run signoff/slicer3.toml --only drc,lvs,pex` and from Magic's extraction of each version (extracted, LO slicer).

| Failure | Cause | Fix |
|---|---|---|
| Each rppd drawn as a serpentine (`snake 1`) extracted as one resistor with both ends on one net and w = 5.3 µm | Magic's extraction of the generator's serpentine | Straight segments joined by Metal1 at alternate ends (4 × 20 µm and 8 × 17.75 µm), which LVS merges in series; every chain end and the middle tap sit on a top contact, so their risers never pass a segment's other contact |
| 288 Metal1 and 60 Metal2 minimum-area errors | The generator's contact strips on 0.3 µm fingers and the rppd's Metal2 heads are smaller than the minimum area | Strips on fingers under 0.6 µm lengthened away from the gate bar, rppd heads widened |
| NW.b1, 1.6 µm between the VDD and VNW wells | Well gap set for equal potentials | 2.6 µm between the wells |
| Cnt.c and Cnt.g2 at the substrate taps | Contact region painted flush with the tap's diffusion | Tap diffusion drawn 0.1 µm larger than its contact region |
| LVS found no rppd, then EXTB.b spacing errors | Magic writes no EXTBlock, and one region a resistor left 0.1 µm gaps | extblock.py draws one merged region over neighbouring resistors |
| First extraction: DP 40 fF and DN 47 fF of wiring, INP_LO 42 fF, CLK 122 fF for three slicers | Ports labelled at the left edge stretched the input, output and clock tracks over the whole 220 µm row, and the trim capacitors in 0.3 µm fingers made the array 55 µm long | Ports labelled at each track's own end, clock and supplies joined by straps beside the tail, trim pull-ups moved beside their gating, bits 2 to 4 of the trim drawn in 1.2 µm fingers of the same total width (INP_LO 6.3 fF, CLK 44 fF) |
| Every slicer decided one way at ±2 mV about each threshold in the slicer3 bench (tt) | Asymmetric neighbours: DN lay next to XA (5.1 fF against 1.8 fF for DP), and the clock track next to XB alone (1.7 fF), so the clock's edge set a systematic offset of several trim steps | Tracks in the order VSS, XA, DP, TAIL, DN, XB, VDD, INP, INN, VNW, CLK, and each riser of a paired net carried on to its partner's track, so that both nets cross the same tracks (DP 34.7 fF and DN 34.5 fF, XA 34.7 fF and XB 33.9 fF) |
| INP coupled 2.6 fF to DP | The gate's riser of each pair unit ran 0.25 µm from a drain riser | Pair units drawn with the drain between two sources, and their gate riser 0.9 µm from the last source riser (INP to DP 0.42 fF, INP to TAIL 2.16 fF) |

## 3. Decision time

The extracted slicer3 decides far more slowly than the schematic. The table gives the slicer3 bench's worst decision at each corner (`signoff run signoff/slicer3.toml`, extracted slicer3 among schematic neighbours, commit 689050a) beside the schematic (commit ba1e118).

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 326 ps | 627 ps |
| ss_hot | 451 ps | HI slicers wrong 2 mV below the HI threshold |
| ss_cold | 480 ps | 0° slicers unsettled two steps above their trip code through CAL |
| ff_cold | 249 ps | 434 ps |

The wiring adds about 35 fF to each of DP, DN, XA and XB, about as much as their devices, because every net of a slicer runs on a Metal3 track over the whole span of its devices in one 220 µm row. The latch nodes span the reset, latch and set devices in two wells and the SR latch's NMOS, about 50 µm. The three changes in section 2 that set the track order and the pair's drawing brought DP from 40 to 35 fF and removed the systematic offset, but did not shorten the latch nodes. A layout with the latch PMOS, the resets and the SR latch's inputs beside the latch NMOS, in a second row above the channel, would shorten XA and XB several times, and is not drawn yet. The lane is not held back by it: with these slicers it carried 144 symbols without error at all four corners, with 408 to 448 ps of capture margin (lane bench, extracted slicer3, CI's clean-clone run at commit 9613fc6).

## 4. Figures

The table gives the extracted figures of the last version (`signoff run signoff/slicer3.toml` in CI's clean-clone run at commit 9613fc6, pex).

| Figure | Value |
|---|---|
| Area (slicer3.area_um2) | 18,578 µm² |
| Wiring capacitance (slicer3.wiring_fF), all nets of three slicers | 2,245 fF |
| Devices and coupling capacitors in the extracted netlist | 468 and 1,727 |
