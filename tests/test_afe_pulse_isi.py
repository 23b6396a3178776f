# ==============================================================================
# test_afe_pulse_isi.py  Known answers of the afe_pulse ISI sum
# ==============================================================================
import numpy as np
import pytest

from benches import afe_pulse_isi as isi
from model.waveform import MeasureError

UI      = 500e-12
T_PEAK  = 8e-9
BASE    = 0.52


def trace(cursors, t_peak=T_PEAK, stop=80e-9, base=BASE, step=UI):
    """SIG as straight lines through h_k at t_peak + k step, level base elsewhere."""
    time = np.arange(0.0, stop, 1e-12)
    offsets = np.arange(min(cursors), max(cursors) + 1)
    cursors = {k: cursors.get(k, 0.0) for k in offsets}
    points = t_peak + offsets * step
    values = np.array([cursors[k] for k in offsets])
    pulse = np.interp(time, np.r_[points[0] - step, points, points[-1] + step], np.r_[0.0, values, 0.0])
    return time, base + pulse


def write(path, time, sig):
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, sig))
    path.write_text("time v(sig)\n" + rows + "\n")


# ------------------------------------------------------------------------------
# Cursors and ratio
# ------------------------------------------------------------------------------
def test_cursors_at_the_given_instant():
    time, sig = trace({-1: 0.002, 0: 0.030, 1: -0.006, 2: 0.003})
    offsets, values = isi.pulse_cursors(time, sig, T_PEAK)
    assert values[offsets == 0][0] == pytest.approx(0.030, abs=1e-9)
    assert values[offsets == 1][0] == pytest.approx(-0.006, abs=1e-9)
    assert values[offsets == -1][0] == pytest.approx(0.002, abs=1e-9)
    assert values[offsets == 127][0] == pytest.approx(0.0, abs=1e-9)


def test_ratio_counts_every_cursor_by_magnitude():
    offsets = np.array([-1, 0, 1, 2, 20])
    values = np.array([0.05, 1.0, 0.2, -0.1, 0.01])
    assert isi.isi_ratio(offsets, values) == pytest.approx(0.36)
    assert isi.isi_ratio(offsets, values, beyond=12) == pytest.approx(0.01)
    assert isi.isi_ratio(offsets, 2 * values) == pytest.approx(0.36)


def test_negative_main_cursor_fails():
    offsets = np.array([-1, 0, 1])
    with pytest.raises(MeasureError):
        isi.isi_ratio(offsets, np.array([0.0, -1.0, 0.1]))


# ------------------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------------------
def test_symmetric_pulse_is_sampled_at_its_peak():
    time, sig = trace({-1: 0.003, 0: 0.030, 1: 0.003})
    ratio, t_sample, _, _ = isi.least_isi(time, sig)
    assert t_sample == pytest.approx(T_PEAK, abs=1e-13)
    assert ratio == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_least_isi_follows_the_quiet_side(sign):
    # Points every half UI. At the peak the ISI is 0.014 against 0.030, half
    # a UI towards the large cursor it is 0.010 against 0.029.
    half = {-3 * sign: 0.0, -2 * sign: 0.002, -sign: 0.010, 0: 0.030,
            sign: 0.029, 2 * sign: 0.012, 3 * sign: 0.0}
    time, sig = trace(half, step=UI / 2)
    ratio, t_sample, _, _ = isi.least_isi(time, sig)
    assert t_sample == pytest.approx(T_PEAK + sign * UI / 2, abs=1e-13)
    assert ratio == pytest.approx(0.010 / 0.029, rel=1e-6)
    assert isi.isi_ratio(*isi.pulse_cursors(time, sig, T_PEAK)) == pytest.approx(0.014 / 0.030, rel=1e-6)


def test_short_trace_fails():
    time, sig = trace({0: 0.030, 1: 0.003}, stop=40e-9)
    with pytest.raises(MeasureError):
        isi.least_isi(time, sig)


# ------------------------------------------------------------------------------
# Figures from a file
# ------------------------------------------------------------------------------
def test_figures_from_file(tmp_path):
    time, sig = trace({-1: 0.003, 0: 0.030, 1: 0.003, 30: 0.0003})
    write(tmp_path / "pulse_small.txt", time, sig)
    values = isi.figures(tmp_path / "pulse_small.txt")
    assert values["isi_ratio"] == pytest.approx(0.21, rel=1e-3)
    assert values["isi_tail_ratio"] == pytest.approx(0.01, rel=1e-3)
    # 2/3 x 10 x 30 mV less 2 x 10 x 6.3 mV
    assert values["eye_pd_mv"] == pytest.approx(200.0 - 126.0, rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert isi.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    time, sig = trace({0: 0.030})
    write(tmp_path / "pulse_small.txt", time, sig)
    text = (tmp_path / "pulse_small.txt").read_text().splitlines()
    text[500] = "1.0e-9 nan-ish"
    (tmp_path / "pulse_small.txt").write_text("\n".join(text) + "\n")
    assert isi.main([str(tmp_path)]) == 1
