# ==============================================================================
# test_timing.py  Threshold crossings and capture margin
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.timing import aperture, capture_margin, crossings
from model.waveform import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_pulse(tmp_path_factory):
    # the deck writes rc_pulse.txt into the folder ngspice runs in
    folder = tmp_path_factory.mktemp("rc_pulse")
    subprocess.run(["ngspice", "-b", str(CASES / "rc_pulse.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder / "rc_pulse.txt"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_known_ramp():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 1.2])
    assert crossings(t, v, 0.6, 1) == pytest.approx([0.5e-9])
    assert crossings(t, v, 0.3, 1) == pytest.approx([0.25e-9])
    assert crossings(t, v, 0.6, -1).size == 0


def test_falling_edge_is_not_rising():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([1.2, 1.2, 0.0, 0.0])
    assert crossings(t, v, 0.6, 1).size == 0
    assert crossings(t, v, 0.9, -1) == pytest.approx([1.25e-9])
    assert crossings(t, v, 0.9, 0) == pytest.approx([1.25e-9])


def test_pulse_from_ngspice(rc_pulse):
    # 0 to 1 V pulse, 100 ps edges, 400 ps wide, 1 ns period
    data = read_wrdata(rc_pulse, ["v(a)"])
    t, v = data["time"], data["v(a)"]
    assert crossings(t, v, 0.5, 1) == pytest.approx([50e-12, 1050e-12], abs=1e-15)
    assert crossings(t, v, 0.5, -1) == pytest.approx([550e-12, 1550e-12], abs=1e-15)
    assert crossings(t, v, 0.5, 0) == pytest.approx([50e-12, 550e-12, 1050e-12, 1550e-12],
                                                    abs=1e-15)


def test_sample_on_the_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert list(crossings(t, v, 0.5, 1)) == [1.0]
    assert list(crossings(t, v, 0.5, -1)) == [3.0]

    # touching the level from below gives a pair at the same instant
    touch = np.array([0.0, 0.5, 0.0, 0.0, 0.0])
    assert list(crossings(t, touch, 0.5, 0)) == [1.0, 1.0]


@pytest.mark.parametrize("direction", [2, "rising", None])
def test_bad_direction_raises(direction):
    with pytest.raises(MeasureError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, direction)


@pytest.mark.parametrize("t, v, level", [
    ([0.0, 1.0], [0.0, 1.0], np.nan),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5),
    ([0.0, 1.0], [0.0], 0.5),
])
def test_bad_trace_raises(t, v, level):
    with pytest.raises(MeasureError):
        crossings(t, v, level, 0)


# ------------------------------------------------------------------------------
# Capture margin
# ------------------------------------------------------------------------------
DATA = np.array([1.0, 2.0, 3.0]) * 1e-9


@pytest.mark.parametrize("clock, margin", [
    ([1.3e-9, 2.6e-9], 0.3e-9),
    ([1.4e-9, 2.8e-9], 0.2e-9),
    ([1.9e-9, 2.5e-9], 0.1e-9),
    ([2.5e-9, 2.9e-9], 0.1e-9),
])
def test_margin_worst_first_and_last(clock, margin):
    assert capture_margin(DATA, clock) == pytest.approx(margin)
    assert capture_margin(DATA[::-1], clock[::-1]) == pytest.approx(margin)


def test_clock_outside_the_data_ignored():
    assert capture_margin(DATA, [0.95e-9, 1.5e-9, 3.02e-9]) == pytest.approx(0.5e-9)


def test_clock_on_a_data_edge():
    assert capture_margin(DATA, [2.0e-9]) == 0.0


@pytest.mark.parametrize("data, clock, message", [
    (DATA, [0.5e-9, 3.5e-9], "no clock edge"),
    (DATA, [], "empty"),
    ([], [1.5e-9], "empty"),
    (DATA, [np.nan], "NaN"),
])
def test_margin_bad_edges_raise(data, clock, message):
    with pytest.raises(MeasureError, match=message):
        capture_margin(data, clock)


# ------------------------------------------------------------------------------
# Slicer aperture
# ------------------------------------------------------------------------------
def test_aperture_midway_between_last_one_and_first_zero():
    delays = np.arange(-50, 60, 10) * 1e-12
    decisions = (delays < 25e-12).astype(int)
    assert aperture(delays, decisions) == pytest.approx(25e-12)
    assert aperture(delays[::-1], decisions[::-1]) == pytest.approx(25e-12)
    late = (delays < -15e-12).astype(int)
    assert aperture(delays, late) == pytest.approx(-15e-12)


def test_aperture_midway_across_a_mixed_region():
    delays = np.arange(8) * 10e-12
    assert aperture(delays, [1, 1, 1, 0, 1, 0, 0, 0]) == pytest.approx(35e-12)
    assert aperture(delays, [1, 1, 0, 1, 0, 1, 0, 0]) == pytest.approx(35e-12)


@pytest.mark.parametrize("decisions, message", [
    ([0, 0, 0, 1, 1], "turn from 1 to 0"),
    ([1, 1, 1, 1, 1], "turn from 1 to 0"),
    ([1, 0, 0, 0, 1], "turn from 1 to 0"),
    ([1, 0, 1, 0, 1, 0, 1, 0, 0], "disagree over 6 trials"),
    ([1, 1, 2, 0, 0], "0 or 1"),
])
def test_aperture_bad_sweeps_raise(decisions, message):
    with pytest.raises(MeasureError, match=message):
        aperture(np.arange(len(decisions)) * 1e-12, decisions)


def test_aperture_counts_must_agree():
    with pytest.raises(MeasureError, match="2 decisions for 5"):
        aperture(np.arange(5) * 1e-12, [1, 0])
