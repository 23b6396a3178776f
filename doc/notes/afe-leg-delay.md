# afe: delay of the two mirror legs to SIG

## 1. Failure

mirror_diff takes the P leg straight to SIG through XMOP, while the N leg folds through XMCN and the NMOS mirror XMNZ/XMON. With the NMOS mirror at 175 µm / 0.2 µm the NZ node added a pole of its own, so the N leg reached SIG later than the P leg. The response at SIG then depended on the symbols' history as well as on their level, which spread the top level in the lane at ss_cold.

The afe_legs testbench draws a 20 µA step of ctle drain current from CTP alone and then from CTN alone, with the real ctle, bias and SIG load, and prints the 50 % delay of each step to SIG. The following table holds the figures of the front end before the change (afe_legs, schematic).

| Corner | P leg (ps) | N leg (ps) | Skew (ps) |
|---|---|---|---|
| tt | 147.7 | 191.8 | 44.1 |
| ss_hot | 177.2 | 235.9 | 58.7 |
| ss_cold | 174.7 | 229.4 | 54.7 |
| ff_cold | 123.6 | 158.2 | 34.6 |

At ss_cold the diode nodes GP and GN crossed their midpoints 29 ps after the step, NZ 85 ps after it, and SIG 175 ps (P) and 231 ps (N) after it, so the whole skew sat at NZ.

## 2. Fix

Two changes share the work.

- The NMOS mirror is shorter and narrower (XMNZ 69 µm and XMON 80 µm, both 0.13 µm). NZ then carries about 11 µA/µm at tt, and its delay falls to about a third. XMON is 1.16 times XMNZ, because the faster mirror raised SIG's zero level by about 70 mV and the larger output brings it back to about 0.54 V.
- A 0.2 pF cap_cmim (XCXP) from the P-side diode node to VDD gives the P leg the time constant that NZ adds to the N leg. Both are a capacitance over a diode's gm, so the match holds over the corners, and the remaining skew is under 8 ps.

The PMOS mirror was widened by 15 % at the same ratio (XMDP and XMDN 162 µm, XMOP and XMCN 77 µm), which lowers the vdsat of XMOP by about 15 mV at the top of SIG's swing. zero_replica follows every size at one eighth, with its NMOS mirror widths trimmed so that VZERO meets SIG within 3 mV.

With both legs in step, the pulse at SIG peaks higher, and the CTLE boost at 1 GHz rose by about 1.1 dB, because the lagging N leg had been cutting the high frequencies. The CTLE had been tuned against that loss, so its degeneration cap was cut from 28.5 µm to 25.5 µm on a side with the ideal 80 fF SIG load. With the three preamps on SIG the boost fell again, and the cap is now 27 µm, with the zero near 230 MHz (see the note on the preamp load).

## 3. Attempts

1. The NMOS mirror alone at 70 µm / 0.13 µm cut the skew to 19 to 33 ps (afe_legs, schematic), which missed the 20 ps row at three corners.
2. That mirror with XCXP brought the skew under 6 ps, but the full-swing pulse then reached +291/−291 mV at ss_cold, past the 280 mV limit, and the smallest transient headroom at ss_hot was −15.6 mV at XMOP (afe_pulse, schematic). A 150 fF cap_cmim on SIG brought the levels back but left 55 mV of headroom at ss_hot and −239 mV at the lower outer level, so the bandwidth was taken from the CTLE instead.
3. The CTLE cap at 25.5 µm with the mirror above met every front-end row with the ideal 80 fF SIG load (table below).

## 4. Results

The following table holds the figures after the change with the ideal 80 fF SIG load and the 25.5 µm CTLE cap (afe_legs, ctle and afe_pulse, schematic).

| Corner | P leg (ps) | N leg (ps) | Skew (ps) | Boost (dB) | Outer levels (mV) | Transient headroom (mV) | ISI sum |
|---|---|---|---|---|---|---|---|
| tt | 144.4 | 148.6 | 4.2 | 6.29 | +249.1 / −239.7 | 82.1 | 0.120 |
| ss_hot | 175.9 | 179.1 | 3.1 | 6.35 | +257.5 / −243.8 | 56.5 | 0.138 |
| ss_cold | 172.6 | 180.5 | 7.9 | 6.44 | +273.5 / −266.8 | 81.9 | 0.141 |
| ff_cold | 119.4 | 124.1 | 4.8 | 5.78 | +234.5 / −230.2 | 58.7 | 0.118 |

The following table holds the figures of the committed front end, with the three preamps on SIG and the 27 µm CTLE cap (afe_legs, ctle and afe_pulse, schematic).

| Corner | P leg (ps) | N leg (ps) | Skew (ps) | Boost (dB) | Outer levels (mV) | Transient headroom (mV) | ISI sum |
|---|---|---|---|---|---|---|---|
| tt | 160.5 | 163.7 | 3.1 | 6.21 | +250.0 / −247.1 | 74.9 | 0.129 |
| ss_hot | 194.1 | 195.9 | 1.8 | 6.06 | +257.4 / −249.5 | 46.4 | 0.149 |
| ss_cold | 186.1 | 192.6 | 6.5 | 6.18 | +274.3 / −274.5 | 81.9 | 0.153 |
| ff_cold | 133.8 | 137.8 | 3.9 | 5.86 | +235.3 / −237.4 | 55.0 | 0.113 |
