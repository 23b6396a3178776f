# ==============================================================================
# test_plots.py  Eye and margin plots
# ==============================================================================
import numpy as np
import pytest

from model.plots import plot_margin
from model.waveform import MeasureError


def test_margin_plot_is_written(tmp_path):
    instants = np.linspace(0.0, 500e-12, 11)
    eyes = np.column_stack([np.linspace(0.02, 0.06, 11)] * 3)
    margins = eyes.min(axis=1) / 2 - 0.011
    path = tmp_path / "margin.png"
    plot_margin(instants, eyes, margins, 250e-12, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_margin_plot_rejects_ragged_scans(tmp_path):
    instants = np.linspace(0.0, 500e-12, 11)
    with pytest.raises(MeasureError):
        plot_margin(instants, np.zeros((10, 3)), np.zeros(11), 0.0, tmp_path / "margin.png")
    eyes = np.zeros((11, 3))
    eyes[3, 1] = np.nan
    with pytest.raises(MeasureError):
        plot_margin(instants, eyes, np.zeros(11), 0.0, tmp_path / "margin.png")
