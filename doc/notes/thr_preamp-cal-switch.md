# thr_preamp: CAL switch time constants

## 1. Failure

The first HI switch was a 6 µm PMOS with its body at VDD. Its input path, from SIG to the NMOS pair's gate, had a delay of 60 ps at 1 GHz at ss_cold against 18 ps for the LO path (preamp bench, ss_cold, schematic), so the three paths spread by 46 ps against the 5 ps of finding R38.

## 2. Cause

At 0.72 V the PMOS source sits 0.42 V below its body, and the body effect lifts its threshold to about 0.6 V, so only about 0.12 V of overdrive is left with the gate at ground. An NMOS does not conduct there at all.

## 3. Fix

The PMOS body is tied to the gate side of the switch, which takes the body effect away. On a scratch deck (bias_gen, ideal SIG source, 30 fF loads, schematic) the path delay at ss_cold fell from 51 ps (6 µm, body at VDD) to 24 ps (20 µm, body at VDD) and to 14 ps (20 µm, body on the gate side). The LO and MID switches (NMOS, 5 and 7 µm) were then sized to the same delay at ss_cold. The NMOS paths speed up more than the PMOS path from ss_cold to ff_cold, so the spread reached 4.8 ps at ff_cold, and the HI switch was widened to 24 µm, which brought it to 4.1 ps (preamp bench, schematic). The n-well and the wider switch add about 20 fF to SIG.

The spread of the three delays is the preamp_cal_spread row. Section 3 of the input-stage note holds its figures at every corner.
