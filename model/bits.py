# ==============================================================================
# bits.py  Bit alignment, error count and settling index
# ==============================================================================
import numpy as np

from model import prbs
from model.waveform import MeasureError


def _check_values(values, what, levels):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{what}: must be a non-empty flat sequence")
    if not np.all(np.isin(values, np.arange(levels))):
        raise MeasureError(f"{what}: values must be 0 to {levels - 1}")
    return values.astype(np.int8)


def align_and_compare(sent_bits, received_bits, max_offset, min_compared=100, levels=2):
    """Errors, bits compared and offset of the best alignment.

    received[offset + i] is compared with sent[i] for every offset from 0 to
    max_offset. The offset with the lowest error fraction wins, the smallest
    one on a tie. A late offset compares fewer values, and the fraction keeps
    it from winning on a smaller count. Every offset must leave at least
    min_compared values. Set levels=4 to compare PAM4 symbols instead of bits.

    Keep max_offset below the pattern period (127 for PRBS7), because an
    offset one period late aligns as well as the true one.
    """
    sent = _check_values(sent_bits, "sent", levels)
    received = _check_values(received_bits, "received", levels)
    max_offset = int(max_offset)
    if max_offset < 0:
        raise MeasureError(f"max_offset {max_offset} is negative")
    shortest = min(sent.size, received.size - max_offset)
    if shortest < min_compared:
        raise MeasureError(f"only {max(shortest, 0)} values can be compared at offset "
                           f"{max_offset}, at least {min_compared} are needed")

    best = None
    for offset in range(max_offset + 1):
        compared = min(sent.size, received.size - offset)
        errors = int(np.count_nonzero(received[offset:offset + compared] != sent[:compared]))
        if best is None or errors * best[1] < best[0] * compared:
            best = (errors, compared, offset)
    return best


def first_good_index(correct):
    """Index of the first decision of the final run of correct decisions.

    Returns 0 when every decision is correct and None when the last one is
    wrong, so the caller decides whether an unsettled run is a failure.
    """
    correct = np.asarray(correct)
    if correct.ndim != 1 or correct.size == 0:
        raise MeasureError("decisions must be a non-empty flat sequence")
    if not np.all(np.isin(correct, (0, 1))):
        raise MeasureError("decisions must be true or false")
    wrong = np.flatnonzero(correct == 0)
    if wrong.size == 0:
        return 0
    if wrong[-1] == correct.size - 1:
        return None
    return int(wrong[-1]) + 1


def wake_time(arrivals, correct, event, required):
    """Time from event to the arrival of the first symbol after which every symbol is right.

    arrivals holds the time at which each symbol reaches the point of the
    check, in the order sent, and correct whether it is right there. Symbols
    that arrive before the event are left out, so stale values cannot count.
    At least required symbols must arrive from the one found to the end of
    the check, otherwise the check is too short to show that the lane stays
    right.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    correct = np.asarray(correct)
    if arrivals.ndim != 1 or arrivals.size == 0:
        raise MeasureError("arrivals must be a non-empty flat sequence")
    if correct.shape != arrivals.shape:
        raise MeasureError(f"{correct.size} verdicts for {arrivals.size} arrivals")
    if not np.all(np.isfinite(arrivals)) or not np.isfinite(event):
        raise MeasureError("arrivals and the event must be finite times")
    if np.any(np.diff(arrivals) < 0):
        raise MeasureError("arrivals must not go back in time")
    if not np.all(np.isin(correct, (0, 1))):
        raise MeasureError("verdicts must be true or false")

    after = np.flatnonzero(arrivals > event)
    if after.size == 0:
        raise MeasureError(f"no symbol arrives after the event at {event:.4e} s")
    good = first_good_index(correct[after[0]:])
    if good is None:
        raise MeasureError("the last symbol of the check is wrong, so the lane never settles in it")
    first = after[0] + good
    if arrivals.size - first < required:
        raise MeasureError(f"only {arrivals.size - first} symbols follow the first good one, "
                           f"at least {required} are needed")
    return float(arrivals[first] - event)


def compare_symbols(received, min_compared):
    """Align the received stream inside the sent one, then count bit errors.

    A thermometer bubble has no level, so it counts as two wrong bits.
    Returns bit errors, symbols compared and the symbol offset.
    """
    received = np.asarray(received)
    # PRBS7 repeats every 127 symbols, so offsets below 127 cover every alignment
    sent = np.asarray(prbs.prbs7_symbols(received.size + 127))
    usable = np.where(received < 0, 0, received)
    _, compared, offset = align_and_compare(usable, sent, 126, min_compared=min_compared, levels=4)
    sent_bits = np.asarray(prbs.bits_from_levels(sent[offset:offset + compared])).reshape(-1, 2)
    received_bits = np.asarray(prbs.bits_from_levels(usable[:compared])).reshape(-1, 2)
    wrong = np.count_nonzero(sent_bits != received_bits, axis=1)
    wrong[received[:compared] < 0] = 2
    return int(wrong.sum()), compared, offset
