# ==============================================================================
# test_tx.py  Bench transmitter known answers
# ==============================================================================
import re

import numpy as np
import pytest

from model import tx

UI = 500e-12
EDGE = 60e-12


def side_at(points, time):
    times, volts = zip(*points)
    return np.interp(time, times, volts)


# ------------------------------------------------------------------------------
# Gray map
# ------------------------------------------------------------------------------
def test_gray_map_from_lowest_level():
    assert tx.levels_from_bits([0, 0, 1, 0, 1, 1, 0, 1]) == [0, 1, 2, 3]


def test_bit_order_within_symbol():
    # bit 2k is the LSB and bit 2k+1 the MSB
    assert tx.levels_from_bits([1, 0]) == [1]
    assert tx.levels_from_bits([0, 1]) == [3]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def test_levels_at_known_times():
    positive, negative = tx.pwl([0, 3, 1, 2], UI, t_start=1e-9, edge=EDGE)
    middle = [1e-9 + (k + 0.5) * UI for k in range(4)]

    differential = [side_at(positive, t) - side_at(negative, t) for t in middle]
    assert differential == pytest.approx([-0.8, 0.8, -0.8 / 3, 0.8 / 3], abs=1e-6)

    # half of the open-circuit swing reaches a matched load
    assert differential[1] / 2 == pytest.approx(0.400, abs=1e-6)

    common = [(side_at(positive, t) + side_at(negative, t)) / 2 for t in middle]
    assert common == pytest.approx([tx.COMMON_MODE] * 4, abs=1e-9)


def test_rests_at_common_mode_before_data():
    positive, negative = tx.pwl([3, 3], UI, t_start=1e-9, edge=EDGE)
    for time in (0.0, 0.9e-9):
        assert side_at(positive, time) == pytest.approx(tx.COMMON_MODE)
        assert side_at(negative, time) == pytest.approx(tx.COMMON_MODE)
    assert side_at(positive, 1e-9) == pytest.approx(tx.COMMON_MODE + tx.SWING / 2)


def test_edge_length_and_centre():
    t_start = 1e-9
    positive, _ = tx.pwl([0, 3], UI, t_start=t_start, edge=EDGE)
    low, high = tx.side_volts(0)[0], tx.side_volts(3)[0]
    times = np.linspace(t_start + UI / 2, t_start + 1.5 * UI, 100001)
    wave = side_at(positive, times)

    def crossing(fraction):
        return times[np.argmax(wave >= low + fraction * (high - low))]

    assert crossing(0.9) - crossing(0.1) == pytest.approx(EDGE, abs=0.05e-12)
    assert crossing(0.5) == pytest.approx(t_start + UI, abs=0.05e-12)


def card_value(text, node, time):
    """Volts of the behavioural source on node in a written deck, at time."""
    card = re.search(rf"^B\w+ {node} 0 V = (.*(?:\n\+ .*)*)", text, re.M).group(1)
    first, *edges = card.split("\n+ ")
    value = float(first)
    for term in edges:
        step, centre, spread = (float(number) for number in
                                re.fullmatch(r"([-+][\d.]+)\*\(1\+tanh\(\(time-(\S+)\)/(\S+)\)\)", term).groups())
        value += step * (1 + np.tanh((time - centre) / spread))
    return value


def pad_difference(text, time):
    """Open-circuit volts behind TXP less those behind TXN in a written source."""
    def behind(pad):
        resistor = re.search(rf"^RTX\w+ (\w+) {pad} ", text, re.M).group(1)
        return card_value(text, resistor, time)

    return behind("TXP") - behind("TXN")


def test_smooth_edges_keep_levels_centre_and_length():
    low, high = tx.side_volts(0)[0], tx.side_volts(3)[0]
    card = tx.edge_card("TXP", "SRCP", [(0.0, low), (1e-9 - 37.5e-12, low), (1e-9 + 37.5e-12, high)])
    times = np.linspace(0.5e-9, 1.5e-9, 100001)
    wave = card_value(card + "\n", "SRCP", times)
    assert wave[0] == pytest.approx(low, abs=1e-9)
    assert wave[-1] == pytest.approx(high, abs=1e-9)

    def crossing(fraction):
        return times[np.argmax(wave >= low + fraction * (high - low))]

    assert crossing(0.9) - crossing(0.1) == pytest.approx(EDGE, abs=0.05e-12)
    assert crossing(0.5) == pytest.approx(1e-9, abs=0.05e-12)


def test_step_without_ramp_raises():
    with pytest.raises(ValueError):
        tx.edge_card("TXP", "SRCP", [(0.0, 0.2), (1e-9, 0.2), (1e-9, 1.0)])


def test_polarity_in_written_source(tmp_path):
    path = tmp_path / "tx.sp"
    tx.write_source(path, [0, 3], UI, t_start=1e-9, edge=EDGE)

    # the top symbol drives TXP above TXN
    assert pad_difference(path.read_text(), 1e-9 + 1.5 * UI) == pytest.approx(0.8, abs=1e-6)


def test_swapped_polarity_is_caught(tmp_path):
    path = tmp_path / "tx_swapped.sp"
    tx.write_source(path, [0, 3], UI, t_start=1e-9, edge=EDGE, nodes=("TXN", "TXP"))
    assert pad_difference(path.read_text(), 1e-9 + 1.5 * UI) == pytest.approx(-0.8, abs=1e-6)


def test_bare_fragment(tmp_path):
    path = tmp_path / "tx_bare.sp"
    tx.write_source(path, [1, 2], UI, nodes=("PADP", "PADN"), subckt=None)
    text = path.read_text()
    assert ".subckt" not in text
    assert re.search(r"^RTXP SRCP PADP 50$", text, re.M)
    assert re.search(r"^CPADN PADN 0 1\.5e-13$", text, re.M)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 2], [1, -1]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        tx.levels_from_bits(bits)


@pytest.mark.parametrize("symbols", [[0, 4], [-1, 0], [1.5], [True], []])
def test_bad_symbols_raise(symbols, tmp_path):
    with pytest.raises(ValueError):
        tx.pwl(symbols, UI)
    with pytest.raises(ValueError):
        tx.write_source(tmp_path / "tx.sp", symbols)


@pytest.mark.parametrize("ui, t_start, edge", [
    (0.0, 1e-9, EDGE), (-UI, 1e-9, EDGE), (UI, 1e-9, 0.0), (70e-12, 1e-9, EDGE), (UI, 0.0, EDGE),
])
def test_bad_timing_raises(ui, t_start, edge):
    with pytest.raises(ValueError):
        tx.pwl([0, 3], ui, t_start=t_start, edge=edge)
