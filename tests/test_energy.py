# ==============================================================================
# test_energy.py  Supply power and energy per bit
# ==============================================================================
import numpy as np
import pytest

from model.energy import average_power, energy_per_bit
from model.waveform import MeasureError

VDD = 1.2


def square_current(low, high, period, cycles, edge=1e-12):
    """Square wave drawn from the supply, high for the first half of each period."""
    t = [0.0]
    i = [high]
    for cycle in range(cycles):
        start = cycle * period
        t += [start + period / 2 - edge, start + period / 2, start + period - edge, start + period]
        i += [high, low, low, high]
    return np.array(t), np.array(i)


# ------------------------------------------------------------------------------
# Known means
# ------------------------------------------------------------------------------
def test_square_wave_mean():
    t, i = square_current(1e-3, 3e-3, 1e-9, 10)

    # each edge adds an error of edge / period at most
    assert average_power(t, i, VDD, 0.0, 10e-9) == pytest.approx(2.4e-3, rel=1e-3)
    assert average_power(t, i, VDD, 2e-9, 2.5e-9 - 1e-12) == pytest.approx(3.6e-3, rel=1e-9)
    assert average_power(t, i, VDD, 2.5e-9, 3e-9 - 1e-12) == pytest.approx(1.2e-3, rel=1e-9)


def test_window_between_samples():
    # 4 mA ramp over 4 ns, window ends between samples
    t = np.linspace(0.0, 4e-9, 9)
    i = t * 1e6
    assert average_power(t, i, VDD, 1.1e-9, 2.9e-9) == pytest.approx(VDD * 2e-3, rel=1e-12)
    assert average_power(t, i, VDD, 0.0, 1e-9) == pytest.approx(VDD * 0.5e-3, rel=1e-12)


def test_supply_as_trace():
    t = np.linspace(0.0, 2e-9, 21)
    i = np.full_like(t, 1e-3)
    vdd = np.linspace(1.0, 1.4, 21)
    assert average_power(t, i, vdd, 0.0, 2e-9) == pytest.approx(1.2e-3, rel=1e-12)
    assert average_power(t, i, vdd, 1e-9, 2e-9) == pytest.approx(1.3e-3, rel=1e-12)


def test_energy_per_bit():
    assert energy_per_bit(24e-3, 4e9) == pytest.approx(6e-12)
    assert energy_per_bit(0.0, 4e9) == 0.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_sign_as_read_from_ngspice_raises():
    t, i = square_current(1e-3, 3e-3, 1e-9, 4)
    with pytest.raises(MeasureError, match="current sign"):
        average_power(t, -i, VDD, 0.0, 4e-9)


@pytest.mark.parametrize("t_start, t_stop, message", [
    (-1e-12, 2e-9, "outside"),
    (1e-9, 4.001e-9, "outside"),
    (2e-9, 1e-9, "reversed"),
    (1e-9, 1e-9, "reversed"),
    (1.1e-9, 1.2e-9, "no sample"),
    (np.nan, 1e-9, "reversed"),
])
def test_bad_window_raises(t_start, t_stop, message):
    t = np.linspace(0.0, 4e-9, 9)
    with pytest.raises(MeasureError, match=message):
        average_power(t, np.full(9, 1e-3), VDD, t_start, t_stop)


@pytest.mark.parametrize("t, i, vdd", [
    ([0.0, 1e-9, 2e-9], [1e-3, np.nan, 1e-3], VDD),
    ([0.0, 1e-9, 1e-9], [1e-3, 1e-3, 1e-3], VDD),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3], VDD),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], [1.2, 1.2]),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], [1.2, np.nan, 1.2]),
    ([], [], VDD),
])
def test_bad_trace_raises(t, i, vdd):
    with pytest.raises(MeasureError):
        average_power(t, i, vdd, 0.0, 2e-9)


@pytest.mark.parametrize("power, rate", [(1e-3, 0.0), (1e-3, -4e9), (np.nan, 4e9),
                                         (1e-3, np.nan), (-1e-3, 4e9)])
def test_bad_energy_arguments_raise(power, rate):
    with pytest.raises(MeasureError):
        energy_per_bit(power, rate)
