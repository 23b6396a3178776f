# ==============================================================================
# timing.py  Threshold crossings and capture margin
# ==============================================================================
import numpy as np

from model.waveform import MeasureError, check_finite, check_trace

RISING = 1
FALLING = -1
EITHER = 0


def crossings(t, v, level, direction):
    """Times at which v crosses level, by linear interpolation.

    direction is +1 for rising, -1 for falling and 0 for both. A sample
    exactly at the level counts as above it, so a trace that touches the
    level from below gives one rising and one falling crossing at that
    sample.
    """
    t, v = check_trace(t, v)
    if direction not in (RISING, FALLING, EITHER):
        raise MeasureError(f"direction {direction!r} must be +1, -1 or 0")
    if not np.isfinite(level):
        raise MeasureError(f"level {level} is not a number")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == RISING:
        chosen = rising
    elif direction == FALLING:
        chosen = falling
    else:
        chosen = rising | falling

    index = np.flatnonzero(chosen)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def capture_margin(data_edges, clock_edges):
    """Smallest |t_clock - t_data| over clock edges inside the data's span."""
    data = np.sort(check_finite(data_edges, "data edges"))
    clock = check_finite(clock_edges, "clock edges")
    clock = clock[(clock >= data[0]) & (clock <= data[-1])]
    if clock.size == 0:
        raise MeasureError(f"no clock edge between the data edges at {data[0]:.6e} "
                           f"and {data[-1]:.6e} s")

    after = np.searchsorted(data, clock)
    later = data[np.minimum(after, data.size - 1)]
    earlier = data[np.maximum(after - 1, 0)]
    return float(np.min(np.minimum(np.abs(later - clock), np.abs(clock - earlier))))


def aperture(delays, decisions, spread=4):
    """Sampling instant of a slicer from a sweep of input steps.

    Each trial moves a rising input step to a later delay after the clock
    edge. A step before the instant is decided as 1 and a step after it as
    0, so the instant lies midway between the last 1 and the first 0. Near
    the instant a slow decision can go either way, so up to spread trials
    may disagree there.
    """
    delays = check_finite(delays, "delays")
    decisions = np.asarray(decisions)
    if decisions.shape != delays.shape:
        raise MeasureError(f"{decisions.size} decisions for {delays.size} delays")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    order = np.argsort(delays)
    delays, decisions = delays[order], decisions[order].astype(int)
    if decisions[0] != 1 or decisions[-1] != 0:
        raise MeasureError(f"the decisions do not turn from 1 to 0 over the sweep: {decisions.tolist()}")
    last_one = np.flatnonzero(decisions == 1)[-1]
    first_zero = np.flatnonzero(decisions == 0)[0]
    if last_one - first_zero + 1 > spread:
        raise MeasureError(f"the decisions disagree over {last_one - first_zero + 1} trials: {decisions.tolist()}")
    return float((delays[last_one] + delays[first_zero]) / 2)
