# thr_dac: tap switches near mid-rail

## 1. Failure

The first tap selector of the rewrite was a binary tree of six transmission gates in series, with each PMOS body at VDD. Near 0.6 V, where the HI threshold works, the NMOS has little gate drive and the PMOS threshold rises by about 0.1 V from its reverse body bias, so each gate passed poorly. The HI output followed VZERO with a bandwidth of 2.9 MHz at tt against 15 MHz at the centre tap (AC run of the DAC with the working codes and 2 pF on each output, schematic).

## 2. Fix

Each PMOS body now sits on its tap side, and the selector decodes the low and the high three bits separately, so a tap reaches its output through two gates (one of eight on a group line, then one of eight groups). The HI bandwidth rose to 9.8 MHz at tt with the same 2 pF.
