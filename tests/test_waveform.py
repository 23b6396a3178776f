# ==============================================================================
# test_waveform.py  wrdata reader and interpolation
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.waveform import MeasureError, read_wrdata, value_at

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_pulse(tmp_path_factory):
    # the deck writes rc_pulse.txt into the folder ngspice runs in
    folder = tmp_path_factory.mktemp("rc_pulse")
    subprocess.run(["ngspice", "-b", str(CASES / "rc_pulse.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder / "rc_pulse.txt"


HEADER = " time            v(sig)          i(vdd)\n"


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_reads_ngspice_file(rc_pulse):
    data = read_wrdata(rc_pulse, ["v(a)", "v(b)", "i(V1)"])
    assert set(data) == {"time", "v(a)", "v(b)", "i(V1)"}
    assert data["time"].size > 40
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(2e-9)

    # 100 ps ramp from 0 to 1 V
    assert value_at(data["time"], data["v(a)"], 50e-12) == pytest.approx(0.5, abs=1e-9)

    # source current is negative while it charges the capacitor
    charging = (data["time"] > 150e-12) & (data["time"] < 450e-12)
    assert np.all(data["i(V1)"][charging] < 0)
    assert np.allclose(data["i(V1)"], -(data["v(a)"] - data["v(b)"]) / 1e3, atol=1e-9)


def test_bare_node_and_case(tmp_path):
    path = write(tmp_path / "w.txt", HEADER + " 0 0.40 1e-3\n 1e-9 0.50 2e-3\n")
    data = read_wrdata(path, ["sig", "I(VDD)"])
    assert list(data["sig"]) == [0.40, 0.50]
    assert list(data["I(VDD)"]) == [1e-3, 2e-3]


def test_column_order_kept(tmp_path):
    text = " time a b\n 0 1 2\n 1 3 4\n"
    data = read_wrdata(write(tmp_path / "w.txt", text), ["b", "a"])
    assert list(data["a"]) == [1, 3]
    assert list(data["b"]) == [2, 4]


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (HEADER, "0 data rows"),
    (HEADER + " 0 0.4 1e-3\n", "1 data rows"),
    (HEADER + " 0 0.4 1e-3\n 1e-9 0.5\n", "2 fields"),
    (HEADER + " 0 0.4 1e-3\n 1e-9 0.5 2e-3 7\n", "4 fields"),
    (HEADER + " 0 0.4 1e-3\n 1e-9 0.5x 2e-3\n", "not a number"),
    (HEADER + " 0 0.4 1e-3\n 1e-9 nan 2e-3\n", "NaN"),
    (HEADER + " 0 0.4 1e-3\n 1e-9 0.5 2e-3\n 1e-9 0.6 2e-3\n", "time does not increase"),
    (HEADER + " 2e-9 0.4 1e-3\n 1e-9 0.5 2e-3\n", "time does not increase"),
    (" v(sig) time i(vdd)\n 0.4 0 1e-3\n 0.5 1e-9 2e-3\n", "not a header"),
])
def test_garbled_file_raises(tmp_path, text, message):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["v(sig)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(sig)"])


def test_missing_column_raises(tmp_path):
    path = write(tmp_path / "w.txt", HEADER + " 0 0.4 1e-3\n 1e-9 0.5 2e-3\n")
    with pytest.raises(MeasureError, match="no column 'v\\(ck0\\)'"):
        read_wrdata(path, ["v(sig)", "v(ck0)"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def test_value_at_known_ramp():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert value_at(t, v, 0.25e-9) == pytest.approx(0.25)
    assert np.allclose(value_at(t, v, [1.5e-9, 0.0, 2e-9]), [0.0, 0.0, -1.0])


@pytest.mark.parametrize("instant", [-1e-12, 2.001e-9, np.nan])
def test_value_at_outside_raises(instant):
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        value_at(t, np.zeros(3), instant)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 2.0]),
    ([0.0, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_value_at_bad_trace_raises(t, v):
    with pytest.raises(MeasureError):
        value_at(t, v, 0.0)


def test_dc_sweep_reads_under_its_own_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep pad v(sig)\n-0.1 -0.1 0.40\n0.0 0.0 0.45\n0.1 0.1 0.52\n")
    data = read_wrdata(path, ["pad", "v(sig)"], scale="v-sweep")
    assert list(data["v-sweep"]) == [-0.1, 0.0, 0.1]
    assert list(data["v(sig)"]) == [0.40, 0.45, 0.52]
    with pytest.raises(MeasureError, match="not a header starting with time"):
        read_wrdata(path, ["pad"])
