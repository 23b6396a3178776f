# thr_dac: supply-ratio reference

## 1. Design

The string current is set by a resistor ratio against the supply, and the reference uses sg13_lv_nmos, sg13_lv_pmos and rppd devices only. A divider of ten rppd units, switched by EN through XMDEN, holds node A at 0.7 VDD. An NMOS-input amplifier drives the common gate VG so that the drain B of XMB2 equals A across the chain R1B (25 units of the string resistor). XMTOP copies the XMB2 current eight times into the string, so the step is 8 × 0.7 VDD × R_seg / R1B. All three resistors are rppd, so the sheet resistance and its temperature coefficient cancel and the step follows VDD (±5 % between the corners). The mirrors add the rest of the spread, and the step lies between 4.53 mV (ss_cold) and 5.17 mV (ff_cold) in the thr_dac testbench (schematic).

The amplifier tail is biased from the switched divider supply DT through five rppd units, and a weak start-up device (XMS1) pulls VG down after EN rises until B passes the NMOS threshold.

## 2. Failure

The first supply-ratio version kept the earlier tail bias, a copy of the VG current through XMB3, and w=2u diode loads on the amplifier. The loop had a second stable state at tt with VG at 0.16 V and B at 1.16 V. In that state the tail current is large, the diode node OB falls close to the tail node, and the NMOS device on B leaves saturation, so the pair inverts. With the start-up pull-down at w=2u l=0.13u, every wake overshot into the same state, and VG recovered by less than 1 mV/ns (thr_dac testbench with internal nodes probed, tt, schematic).

## 3. Fix

The tail is now fed from DT through rppd and no longer follows VG. The loads are w=8u ng=2, which keeps OB above the tail node, and the start-up device is w=1u l=0.5u, so it releases before B overshoots. B then settles to A about 20 ns after EN rises at tt (same probed testbench), and the wake of the thr_dac testbench shows no latch at tt, ss_cold, ss_hot or ff_cold.
