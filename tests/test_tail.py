# ==============================================================================
# test_tail.py  Two-part pulse and whole-tail peak distortion
# ==============================================================================
import numpy as np
import pytest

from model import link
from model.waveform import MeasureError

UI   = 500e-12
EDGE = 75e-12
TAU  = 10e-6
LAG  = 2e-9


def ac_grid():
    low = np.geomspace(100.0, 40e6, 140)
    high = np.arange(1, 801) * 50e6
    return np.concatenate([[0.0], low, high])


def high_pass(freq, tau=TAU, lag=LAG):
    """Coupling corner, a delay and two poles at 4 GHz, which keep the
    spectrum well inside the transform's Nyquist frequency."""
    s = 2j * np.pi * freq
    return s * tau / (1 + s * tau) * np.exp(-s * lag) / (1 + s / (2 * np.pi * 4e9)) ** 2


def trapezoid(time):
    rise = np.clip(time / EDGE, 0, 1)
    fall = np.clip((time - UI) / EDGE, 0, 1)
    return rise - fall


def high_pass_cursors(t_sample, offsets):
    """A first-order high-pass leaves exp(-(t - lag) / tau) times the
    integral of x(s) exp(s / tau), over tau, below zero after the pulse.
    The poles delay that by 80 ps, which moves it by 1e-5 only."""
    step = 1e-13
    s = np.arange(0, UI + EDGE, step)
    weight = np.sum(trapezoid(s) * np.exp(s / TAU)) * step
    instants = t_sample + offsets * UI - LAG
    return -weight / TAU * np.exp(-instants / TAU)


# ------------------------------------------------------------------------------
# Long tail
# ------------------------------------------------------------------------------
def test_high_pass_tail_sums_to_its_known_value():
    time, response = link.tail_pulse(ac_grid(), high_pass(ac_grid()), UI, EDGE)
    t_sample = LAG + (UI + EDGE) / 2
    offsets, values = link.cursor_samples(time, response, t_sample, UI)
    assert values[offsets == 0][0] == pytest.approx(1.0, abs=0.02)

    # The poles still leave 1.5 % at k = 1, so the known tail is compared from
    # k = 3. The 50 MHz part of the grid leaves images of the main cursor near
    # 20 ns and 40 ns of about 6e-6, hence the absolute tolerance.
    late = offsets >= 3
    expected = high_pass_cursors(t_sample, offsets[late])
    assert values[late] == pytest.approx(expected, rel=0.02, abs=1e-5)

    isi, beyond = link.isi_ratios(offsets, values)
    near = np.sum(np.abs(values[(offsets != 0) & ~late]))
    assert isi == pytest.approx(near + np.sum(np.abs(expected)), rel=0.02)
    assert beyond == pytest.approx(np.sum(np.abs(expected[offsets[late] > 127])), rel=0.02)
    assert 0.08 < beyond < 0.095 < isi < 0.12


def test_short_window_folds_the_tail_back():
    t_sample = LAG + (UI + EDGE) / 2
    for window, least, most in ((100e-6, 0.0, 1e-5), (5e-6, 5e-5, 1e-4)):
        time, response = link.tail_pulse(ac_grid(), high_pass(ac_grid()), UI, EDGE, window=window)
        _, values = link.cursor_samples(time, response, t_sample, UI, before=3, after=0)
        assert least <= abs(values[0]) < most


def test_tail_needs_a_dc_point_and_a_rising_grid():
    freq = ac_grid()
    with pytest.raises(MeasureError, match="0 Hz"):
        link.tail_pulse(freq[1:], high_pass(freq[1:]), UI, EDGE)
    with pytest.raises(MeasureError, match="rise"):
        link.tail_pulse(freq[::-1], high_pass(freq), UI, EDGE)
    garbled = high_pass(freq)
    garbled[300] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        link.tail_pulse(freq, garbled, UI, EDGE)


def test_cursors_past_the_record_fail():
    time = np.arange(0, 100e-9, 1e-12)
    with pytest.raises(MeasureError, match="outside"):
        link.cursor_samples(time, np.zeros(time.size), 2e-9, UI)


# ------------------------------------------------------------------------------
# Splice and large-signal mean
# ------------------------------------------------------------------------------
def test_splice_takes_head_then_tail():
    head_time = np.arange(-1e-9, 11e-9, 1e-12)
    tail_time = np.arange(0, 1e-6, 20e-12)
    time, response, step = link.splice(head_time, np.ones(head_time.size), tail_time,
                                       np.full(tail_time.size, 0.25), 10e-9)
    assert np.interp(9.9e-9, time, response) == pytest.approx(1.0)
    assert np.interp(10.1e-9, time, response) == pytest.approx(0.25)
    assert step == pytest.approx(-0.75)
    assert np.all(np.diff(time) > 0)
    with pytest.raises(MeasureError, match="joint"):
        link.splice(head_time, np.ones(head_time.size), tail_time, np.ones(tail_time.size), 12e-9)


def test_arrival_at_a_tenth_of_the_peak():
    time = np.arange(0, 20e-9, 10e-12)
    response = np.clip(1 - np.abs(time - 6e-9) / 400e-12, 0, None) * 0.3
    response[time > 7e-9] -= 0.05
    assert link.arrival(time, response) == pytest.approx(6e-9 - 360e-12, abs=1e-13)
    assert link.arrival(time, response, share=0.5) == pytest.approx(6e-9 - 200e-12, abs=1e-13)
    with pytest.raises(MeasureError, match="never rises"):
        link.arrival(time, -np.abs(response))
    with pytest.raises(MeasureError, match="non-finite"):
        link.arrival(time, np.full(time.size, np.nan))


def test_outer_pulse_cancels_even_order_and_offset():
    shape = np.array([0.0, 0.2, 0.3, 0.1, 0.0])
    amplitude = 0.8
    rising = 0.9 * amplitude * shape - 0.4 * (amplitude * shape) ** 2 + 0.003
    falling = -0.9 * amplitude * shape - 0.4 * (amplitude * shape) ** 2 + 0.003
    assert link.outer_pulse(rising, falling, amplitude) == pytest.approx(0.9 * shape)
    with pytest.raises(MeasureError, match="one length"):
        link.outer_pulse(rising, falling[:-1], amplitude)
    with pytest.raises(MeasureError, match="non-finite"):
        link.outer_pulse(rising, np.full(5, np.nan), amplitude)


# ------------------------------------------------------------------------------
# Peak-distortion eyes
# ------------------------------------------------------------------------------
def test_eyes_of_known_cursors():
    isi = np.array([0.02, -0.01, 0.005])
    even = 0.8 * np.array([-1, -1 / 3, 1 / 3, 1])
    assert link.pam4_eyes(0.3, isi, even) == pytest.approx([0.104] * 3)
    eyes = link.pam4_eyes(0.3, isi, [-0.8, -0.2, 0.25, 0.8])
    assert eyes == pytest.approx([0.124, 0.079, 0.109])
    assert link.pam4_eyes(0.3, -isi, [-0.8, -0.2, 0.25, 0.8]) == pytest.approx(eyes)


def test_eyes_need_four_rising_levels():
    with pytest.raises(MeasureError, match="four rising"):
        link.pam4_eyes(0.3, [0.01], [0.8, 0.25, -0.2, -0.8])
    with pytest.raises(MeasureError, match="four rising"):
        link.pam4_eyes(0.3, [0.01], [-0.8, 0.0, 0.8])
    with pytest.raises(MeasureError, match="not a number"):
        link.pam4_eyes(np.nan, [0.01], [-0.8, -0.2, 0.25, 0.8])


def test_isi_ratio_needs_a_positive_main_cursor():
    with pytest.raises(MeasureError, match="main cursor"):
        link.isi_ratios(np.array([-1, 1]), np.array([0.1, 0.2]))
    with pytest.raises(MeasureError, match="main cursor"):
        link.isi_ratios(np.array([-1, 0, 1]), np.array([0.1, -0.3, 0.2]))


def test_eye_scan_peaks_on_a_symmetric_pulse():
    time = np.arange(0, 1.2e-6, 1e-12)
    response = np.clip(1 - np.abs(time - 2.1e-9) / 300e-12, 0, None)
    levels = 0.8 * np.array([-1, -1 / 3, 1 / 3, 1])
    instants, eyes = link.pam4_eye_scan(time, response, UI, levels)
    best = int(np.argmax(eyes.min(axis=1)))
    assert instants[best] == pytest.approx(2.1e-9, abs=5e-12)
    assert eyes[best] == pytest.approx([0.8 * 2 / 3] * 3, abs=0.01)


# ------------------------------------------------------------------------------
# Boundary slope
# ------------------------------------------------------------------------------
def test_slope_of_the_worst_boundary():
    t_sample = 3e-9
    time = np.arange(0, 1.1e-6, 1e-12)
    main = np.abs(time - t_sample) < UI / 2
    post = np.abs(time - t_sample - UI) < UI / 2
    rate_main, rate_post = 2e9, -1e9
    response = np.where(main, 1 + rate_main * (time - t_sample), 0.0)
    response += np.where(post, 0.1 + rate_post * (time - t_sample - UI), 0.0)
    levels = np.array([-0.8, -0.2, 0.25, 0.6])

    # h1 > 0, so the upper levels are pulled down by L0 and the lower pushed up by L3
    upper = levels[1:] * rate_main + levels[0] * rate_post
    lower = levels[:3] * rate_main + levels[3] * rate_post
    expected = np.max(np.abs(np.concatenate([upper, lower])))
    assert expected == pytest.approx(2.2e9)
    assert link.boundary_slope(time, response, t_sample, UI, levels) == pytest.approx(expected, rel=1e-3)
