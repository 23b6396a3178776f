# ==============================================================================
# test_margin.py  Vertical margin at 1e-12
# ==============================================================================
import numpy as np
import pytest

from model import link
from model.waveform import MeasureError


def test_known_margin():
    # 0.4 mV/ps times 5 ps is 2 mV, so sigma is sqrt(1.5^2 + 2^2) = 2.5 mV
    assert link.margin(0.100, 0.4e9, [0.003, -0.001]) == pytest.approx(0.050 - 7.03 * 2.5e-3 - 0.003)


def test_worst_offset_in_either_order_and_sign():
    first = link.margin(0.100, 0.4e9, [-0.004, 0.001])
    second = link.margin(0.100, 0.4e9, [0.001, -0.004])
    assert first == second == pytest.approx(0.050 - 7.03 * 2.5e-3 - 0.004)


def test_noise_alone_without_slope():
    assert link.margin(0.080, 0.0, 0.002) == pytest.approx(0.040 - 7.03 * 1.5e-3 - 0.002)


def test_missing_or_garbled_offset_fails():
    with pytest.raises(MeasureError, match="offsets"):
        link.margin(0.100, 0.4e9, [])
    with pytest.raises(MeasureError, match="offsets"):
        link.margin(0.100, 0.4e9, [np.nan])
    with pytest.raises(MeasureError, match="not a number"):
        link.margin(np.nan, 0.4e9, 0.001)


def test_clock_moves_off_the_steep_boundary_for_margin():
    # A post-cursor 600 ps after the main one puts the widest eye 28 ps before
    # the largest margin, where the boundary is less steep.
    ui = 500e-12
    time = np.arange(0, 1.01e-6, 1e-12)
    response = 0.3 * np.exp(-((time - 2.1e-9) / 200e-12) ** 2)
    response -= 0.06 * np.exp(-((time - 2.7e-9) / 200e-12) ** 2)
    levels = 0.8 * np.array([-1, -1 / 3, 1 / 3, 1])
    instants, eyes, slopes, margins = link.margin_scan(time, response, ui, levels, 0.002)
    widest = int(np.argmax(eyes.min(axis=1)))
    best = int(np.argmax(margins))
    assert instants[best] > instants[widest] + 20e-12
    assert eyes[best].min() < eyes[widest].min()
    assert slopes[best] < 0.85 * slopes[widest]
    assert margins[best] > margins[widest] + 0.001
    assert margins[best] == pytest.approx(link.margin(eyes[best].min(), slopes[best], 0.002))
