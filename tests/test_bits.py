# ==============================================================================
# test_bits.py  Alignment, error count and settling index
# ==============================================================================
import numpy as np
import pytest

from model.bits import align_and_compare, first_good_index, wake_time
from model.prbs import prbs7, prbs7_symbols
from model.waveform import MeasureError

SENT = prbs7(254)


def received(offset, errors=(), length=254, prefix=None):
    """SENT delayed by offset bits, with the given sent positions flipped."""
    rng = np.random.default_rng(7)
    head = rng.integers(0, 2, offset) if prefix is None else prefix
    body = SENT.copy()
    body[list(errors)] ^= 1
    return np.concatenate((head, body))[:length + offset]


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0, 5, 19, 20])
def test_offset_found_at_either_end(offset):
    errors, compared, found = align_and_compare(SENT, received(offset), max_offset=20)
    assert (errors, found) == (0, offset)
    assert compared == 254


def test_planted_errors_counted():
    planted = (0, 3, 100, 253)
    errors, compared, offset = align_and_compare(SENT, received(13, planted), max_offset=20)
    assert (errors, compared, offset) == (4, 254, 13)


def test_short_received_stream():
    errors, compared, offset = align_and_compare(SENT, received(6)[:200], max_offset=8)
    assert (errors, compared, offset) == (0, 194, 6)


def test_fraction_not_count_decides():
    # one error in four at the true offset, while a late offset compares 100
    # bits with about 50 errors
    sent = np.random.default_rng(3).integers(0, 2, 300)
    got = sent.copy()
    got[::4] ^= 1
    errors, compared, offset = align_and_compare(sent, got, max_offset=200, min_compared=100)
    assert (errors, compared, offset) == (75, 300, 0)
    late = np.count_nonzero(got[200:] != sent[:100])
    assert late < 75


def test_tie_goes_to_smallest_offset():
    sent = np.zeros(200, dtype=int)
    errors, compared, offset = align_and_compare(sent, np.zeros(210, dtype=int), max_offset=10)
    assert (errors, compared, offset) == (0, 200, 0)


def test_symbols_compared():
    symbols = prbs7_symbols(127)
    stream = np.concatenate(([3, 3, 0], symbols))
    stream[3 + 60] = (stream[3 + 60] + 1) % 4
    assert align_and_compare(symbols, stream, 6, levels=4) == (1, 127, 3)


@pytest.mark.parametrize("sent, got, max_offset, message", [
    (SENT, received(0)[:120], 30, "only 90 values"),
    (SENT[:50], received(0), 4, "only 50 values"),
    (SENT, received(0)[:10], 30, "only 0 values"),
    (SENT, [], 0, "non-empty"),
    (SENT, np.full(254, 2), 0, "values must be 0 to 1"),
    (SENT, received(0), -1, "negative"),
])
def test_bad_streams_raise(sent, got, max_offset, message):
    with pytest.raises(MeasureError, match=message):
        align_and_compare(sent, got, max_offset)


# ------------------------------------------------------------------------------
# Settling index
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("correct, index", [
    ([1, 1, 1, 1], 0),
    ([0, 1, 1, 1], 1),
    ([0, 0, 1, 0, 1, 1], 4),
    ([1, 0, 1, 1, 1, 1], 2),
    ([0, 0, 0, 0, 0, 1], 5),
    ([True, False, True], 2),
])
def test_first_good_index(correct, index):
    assert first_good_index(correct) == index


@pytest.mark.parametrize("correct", [[1, 1, 0], [0], [0, 0, 0]])
def test_last_decision_wrong_gives_none(correct):
    assert first_good_index(correct) is None


@pytest.mark.parametrize("correct", [[], [1, 2], [[1, 1]]])
def test_bad_decisions_raise(correct):
    with pytest.raises(MeasureError):
        first_good_index(correct)


# ------------------------------------------------------------------------------
# Wake time
# ------------------------------------------------------------------------------
NS = 1e-9


def symbol_stream(count, wrong=(), start=0.0, spacing=0.5 * NS):
    arrivals = start + np.arange(count) * spacing
    correct = np.ones(count, dtype=bool)
    correct[list(wrong)] = False
    return arrivals, correct


def test_wake_at_known_index():
    # symbols 0 to 9 wrong, the first good one arrives 10 x 0.5 ns after 1 ns
    arrivals, correct = symbol_stream(200, wrong=range(10), start=1 * NS)
    assert wake_time(arrivals, correct, 0.2 * NS, 100) == pytest.approx(5.8 * NS)


def test_right_by_chance_early_and_wrong_after():
    # one right symbol in four among the first forty, then right to the end
    wrong = [index for index in range(40) if index % 4] + [57]
    arrivals, correct = symbol_stream(200, wrong=wrong)
    assert wake_time(arrivals, correct, 0.0, 100) == pytest.approx(58 * 0.5 * NS)


def test_run_that_starts_before_the_event():
    # stale symbols before the event are right, those after it wrong up to index 30
    arrivals, correct = symbol_stream(200, wrong=range(21, 31))
    assert wake_time(arrivals, correct, 10.2 * NS, 100) == pytest.approx(15.5 * NS - 10.2 * NS)
    # all right: the first symbol after the event counts, never one before it
    arrivals, correct = symbol_stream(200)
    assert wake_time(arrivals, correct, 10.2 * NS, 100) == pytest.approx(0.3 * NS)


def test_first_arrival_after_the_event():
    # a check that starts after the event must not read the stream from its end
    arrivals, correct = symbol_stream(200, wrong=[3], start=20 * NS)
    assert wake_time(arrivals, correct, 5 * NS, 100) == pytest.approx(17 * NS)


@pytest.mark.parametrize("wrong, wake", [(12, 3 * NS), (15, 7 * NS), (16, 7 * NS)])
def test_words_arrive_together(wrong, wake):
    # eight symbols a word share one arrival, every 4 ns from 0
    arrivals = np.repeat(np.arange(30) * 4 * NS, 8)
    correct = np.ones(arrivals.size, dtype=bool)
    correct[wrong] = False
    assert wake_time(arrivals, correct, 1 * NS, 100) == pytest.approx(wake)


@pytest.mark.parametrize("wrong, required, message", [
    ([199], 10, "never settles"),
    ([150], 100, "only 49 symbols"),
])
def test_unsettled_or_short_checks_raise(wrong, required, message):
    arrivals, correct = symbol_stream(200, wrong=wrong)
    with pytest.raises(MeasureError, match=message):
        wake_time(arrivals, correct, 0.0, required)


@pytest.mark.parametrize("arrivals, correct, event, message", [
    ([], [], 0.0, "non-empty"),
    ([1.0, 2.0], [1], 0.0, "1 verdicts for 2"),
    ([1.0, np.nan], [1, 1], 0.0, "finite"),
    ([1.0, 2.0], [1, 1], np.inf, "finite"),
    ([2.0, 1.0], [1, 1], 0.0, "back in time"),
    ([1.0, 2.0], [1, 2], 0.0, "true or false"),
    ([1.0, 2.0], [1, 1], 3.0, "no symbol arrives after"),
    ([[1.0, 2.0]], [[1, 1]], 0.0, "non-empty flat"),
])
def test_garbled_wake_input_raises(arrivals, correct, event, message):
    with pytest.raises(MeasureError, match=message):
        wake_time(arrivals, correct, event, 1)
