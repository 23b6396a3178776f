# afe: compression of the full-swing pulse

## 1. Failure

The afe_pulse bench compares an isolated full-swing pulse of each polarity (±400 mV open circuit a side, one UI) with a pulse of a tenth of that size scaled up by 10. Both are read at the peak of the small-signal pulse and one UI later. On commit 8726001 with the physical channel the worse main cursor was 8.8 % low at tt and 10.7 % low at ss_hot, always on the negative pulse (schematic).

## 2. Cause

Probing the same run at tt showed the differential signal at the CG drains and at the ctle outputs within 2 % of the scaled small-signal values. The loss is in mirror_diff. Its output devices have an output conductance of about 0.34 mS (PMOS) and 0.6 mS (NMOS) against the 1 mS of the load, and that conductance rises as either device nears its saturation edge. The negative pulse brings XMON closest to its edge, so the negative side compresses.

## 3. Fix

The CTLE retune lowered the outer levels at the sampling instant from about 300 mV to 235 to 270 mV, and the wider output mirrors and the raised rest level keep both output devices further from their edges. The first post-cursor error is taken against the small-signal main cursor, because with the CTLE retuned the first post-cursor is small and its own ratio says little about the eye.

The following table holds the figures of commit b12e756 (afe_pulse, schematic).

| Corner | Main cursor error (%) | First post-cursor error (%) |
|---|---|---|
| tt | −4.1 | 1.4 |
| ss_hot | −5.4 | 2.2 |
| ss_cold | −5.5 | 3.4 |
| ff_cold | −3.4 | 0.9 |
