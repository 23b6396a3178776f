# ==============================================================================
# eye.py  PAM4 eye heights and middle-eye width
# ==============================================================================
import numpy as np

from model.waveform import MeasureError, check_trace, value_at


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
def sample_levels(t, v, t_first, ui, count, phase=0.0):
    """Values at t_first + (k + phase) * ui for k = 0 .. count - 1."""
    count = int(count)
    if count < 1:
        raise MeasureError(f"{count} symbols asked for")
    if not ui > 0:
        raise MeasureError(f"unit interval {ui} must be positive")
    instants = t_first + (np.arange(count) + phase) * ui
    return value_at(t, v, instants)


def _check_symbols(symbols):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0:
        raise MeasureError("symbols must be a non-empty flat sequence")
    if not np.all(np.isin(symbols, (0, 1, 2, 3))):
        raise MeasureError("symbols must be levels 0, 1, 2 or 3")
    missing = [level for level in range(4) if not np.any(symbols == level)]
    if missing:
        raise MeasureError(f"too few symbols: level {missing[0]} never occurs in {symbols.size}")
    return symbols.astype(np.int8)


# ------------------------------------------------------------------------------
# Eye heights
# ------------------------------------------------------------------------------
def _heights(samples, symbols):
    # eye k lies between level k and level k + 1
    return np.array([samples[symbols > k].min() - samples[symbols <= k].max() for k in range(3)])


def eye_heights(t, v, symbols, t_first, ui, phase):
    """Openings of the lower, middle and upper eye at one phase.

    Eye k is the smallest sample of every symbol above it less the largest
    sample of every symbol below it, negative when the eye is closed.
    """
    symbols = _check_symbols(symbols)
    samples = sample_levels(t, v, t_first, ui, symbols.size, phase)
    return _heights(samples, symbols)


def eye_scan(t, v, symbols, t_first, ui, steps=64):
    """Phases k / steps over one UI and the three heights at each."""
    t, v = check_trace(t, v)
    symbols = _check_symbols(symbols)
    steps = int(steps)
    if steps < 2:
        raise MeasureError(f"{steps} phase steps, at least 2 are needed")
    phases = np.arange(steps) / steps
    heights = np.array([_heights(sample_levels(t, v, t_first, ui, symbols.size, phase), symbols)
                        for phase in phases])
    return phases, heights


def best_phase(t, v, symbols, t_first, ui, steps=64):
    """Phase of the grid at which the smallest eye is largest.

    A tie goes to the earliest phase.
    """
    phases, heights = eye_scan(t, v, symbols, t_first, ui, steps)
    return float(phases[np.argmax(heights.min(axis=1))])


def eye_min(t, v, symbols, t_first, ui, phase=None, steps=64):
    """Smallest of the three eyes, at the best phase unless one is given."""
    if phase is None:
        phase = best_phase(t, v, symbols, t_first, ui, steps)
    return float(eye_heights(t, v, symbols, t_first, ui, phase).min())


# ------------------------------------------------------------------------------
# Middle-eye width
# ------------------------------------------------------------------------------
def eye_mid_span(t, v, symbols, t_first, ui, phases=64):
    """First and last phase of the open middle eye around the best phase.

    The edges are interpolated between grid points. When the middle eye is
    shut at the best phase, the span is taken around its own widest point.
    An eye still open at either end of the grid raises, because its width is
    then unknown. Move t_first so that the eye lies inside one UI.
    """
    grid, heights = eye_scan(t, v, symbols, t_first, ui, phases)
    middle = heights[:, 1]
    best = int(np.argmax(heights.min(axis=1)))
    if middle[best] <= 0:
        best = int(np.argmax(middle))
    if middle[best] <= 0:
        return None

    left = best
    while left > 0 and middle[left - 1] > 0:
        left -= 1
    right = best
    while right < grid.size - 1 and middle[right + 1] > 0:
        right += 1
    if left == 0 or right == grid.size - 1:
        raise MeasureError("middle eye is open at the edge of the phase grid, move t_first")

    step = grid[1] - grid[0]
    start = grid[left] - step * middle[left] / (middle[left] - middle[left - 1])
    stop = grid[right] + step * middle[right] / (middle[right] - middle[right + 1])
    return float(start), float(stop)


def eye_mid_width(t, v, symbols, t_first, ui, phases=64):
    """Width in UI of the open middle eye around the best phase, 0 if shut."""
    span = eye_mid_span(t, v, symbols, t_first, ui, phases)
    if span is None:
        return 0.0
    return span[1] - span[0]
