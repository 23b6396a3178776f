# slicer: wrong decisions where both input stages conduct

## 1. Failure

The first complementary slicer released each latch output through two NMOS devices in series, one driven by an NMOS-pair drain and one by an inverter on a PMOS-pair drain, so the faster stage released the latch. With ±2 mV toggling about 0.45 V from stiff sources at tt, the decisions were wrong or stuck, and the latch needed about 200 ps to regenerate after its release.

## 2. Cause

At 0.45 V the PMOS stage switched the inverters within a few picoseconds of each other and opened both series paths almost at once, so the latch started from a difference of about 1 ps. The NMOS-pair drains were still falling and coupled through the gates of the now isolated hold devices into the latch outputs, with the sign opposite to the one their conduction would have had. The inverters also turned the integrated PMOS-stage signal into a bare time difference.

## 3. Fix

The PMOS pair now drives NMOS diode loads, and its drains set the gates of two PMOS devices in series with the latch PMOS of each side, so the PMOS stage changes the supply current of each side in proportion to the input. The NMOS drains hold the outputs low through one device each, as in a double-tail latch. Both stages now act on the outputs with the same sign. With ±2 mV toggling from stiff sources at tt, every decision was correct at 0.22, 0.45 and 0.70 V, and the slicer bench with its source impedances printed resolve_ok = 1 at tt.

## 4. Later change

The supply-steering path was later removed because it left the latch outputs near mid supply at release (see the note on decision time). In the double-tail slicer both input pairs act on the same nodes FNP and FNN, so their contributions add as currents before the latch and a single pair of hold devices releases it.
