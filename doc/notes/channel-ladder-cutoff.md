# Channel ladder cutoff and run time

## 1. Cause

A lumped ladder of N sections for a line of delay T passes frequencies up to its cutoff N / (pi T), and its loss rises above that of the distributed line as 1 / sqrt(1 - (f / fc)^2) well before the cutoff. With the stripline's 5.57 ns, 128 sections cut off at 7.3 GHz. Against scikit-rf's distributed line with the same RLGC, such a ladder is 0.77 dB off at 2 GHz and 48 ps off in group delay at 1 GHz, and it loses 908 dB at 8 GHz against 35.6 dB.

The ladder also costs simulation time in every bench that includes it. A ladder of 256 sections with every loss branch in each section held 18,400 elements and took 56 to 81 s for a 20 ns transient at a 2 ps step on the design machine.

## 2. Fix

The ladder has 256 sections (cutoff 14.6 GHz), and the loss branches sit once every two sections at twice the value. That cell length puts a weak stopband near 11.5 GHz, above the band of interest. The table below compares the ladder with the distributed line (model, commit aaf784c, `tests/test_channel.py`).

| Frequency | Ladder loss | Line loss | Ratio |
|---|---|---|---|
| 1 GHz | 6.99 dB | 6.96 dB | 1.005 |
| 2 GHz | 11.85 dB | 11.66 dB | 1.016 |
| 4 GHz | 21.05 dB | 19.93 dB | 1.056 |
| 8 GHz | 45.40 dB | 35.55 dB | 1.277 |

The test allows 0.2 dB up to 2 GHz, 30 % of the loss in dB up to 8 GHz and 15 ps of group delay at 1 GHz, and a 128-section ladder fails it. The excess above 4 GHz is left in place because it lies more than 20 dB down. Removing it would need about twice the sections.

The committed ladder holds 10,240 elements. A 20 ns transient of the ladder alone at a 2 ps step with 50 ohm terminations takes 16.7 s, against 8.4 s for the 6 cm ladder of 128 sections (ngspice 45, one thread, design machine, commit aaf784c). Over the lane's 102 ns this adds roughly 40 s a corner.
