# thr_dac: centre servo

## 1. Failure

The first string was fed by a fixed PMOS source at the top and servoed at the bottom, where an error amplifier drove the gate of the NMOS sink with Miller compensation to the string. The string, the first-level tap switches and the decoupling load the sink drain with about 5 pF, so the second pole sat low and the compensation capacitor had to be large. The amplifier then slewed the sink gate at about 15 mV/ns, and after EN rose the string overshot and rang for more than 50 ns (thr_dac bench, tt, schematic).

## 2. Fix

The top source and the bottom sink are now both mirrors of the reference current, and the string rests at VZERO during idle through a switch at the centre tap, so a wake starts from the right common mode. A wide single-stage amplifier drives the centre tap directly, with the string capacitance as its dominant pole. Its own offset, which follows from the current difference between the two ends divided by its transconductance, is removed by a slow integrator that compares the centre tap with VZERO and moves the input of the fast amplifier. The centre tap then lies within 0.7 mV of VZERO at tt, ss_cold, ss_hot and ff_cold (operating point of the thr_dac netlist with the earlier reference and the bench sources, schematic).

## 3. Later change

The rewritten DAC drives the whole string from its top source and servoes only the bottom sink, so no DC current enters the centre tap (doc/notes/thr_dac-servo-offset.md).
