# ==============================================================================
# test_blocks.py  Offset deck reader and AC data
# ==============================================================================
from pathlib import Path

import pytest

from model import blocks
from model.spice import SpiceError
from model.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    return header, CASES / "leaves.sp"


def test_offset_deck_gives_both_figures(tmp_path, corner):
    header, netlist = corner
    figures = blocks.offset_run(ROOT, tmp_path / "run", header, netlist, CASES / "offset_figures.sp")
    assert figures["raw_max_mv"] == pytest.approx(12.0, rel=1e-6)
    assert figures["residual_max_mv"] == pytest.approx(6.0, rel=1e-6)

    # models and leaf cells come from the corner, not from the deck's own lines
    deck = (tmp_path / "run" / "offset.sp").read_text()
    assert "nokit" not in deck
    assert "leaves.sp" in deck.splitlines()[2]
    assert sum("leaves.sp" in line for line in deck.splitlines()) == 1


def test_missing_offset_deck_fails(tmp_path, corner):
    header, netlist = corner
    with pytest.raises(SpiceError, match="offset deck .* is missing"):
        blocks.offset_run(ROOT, tmp_path / "run", header, netlist, ROOT / "benches" / "nodeck.sp")


def test_absent_figure_fails(tmp_path, corner):
    header, netlist = corner
    with pytest.raises(MeasureError, match="no residual_max_mv"):
        blocks.offset_run(ROOT, tmp_path / "run", header, netlist, CASES / "offset_no_residual.sp")


def test_garbled_ac_data_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("0 1 0\n1e6 0.5 zero\n")
    with pytest.raises(MeasureError, match="unreadable"):
        blocks.read_ac(path, least=1)
    path.write_text("0 1 0\n")
    with pytest.raises(MeasureError, match="too short"):
        blocks.read_ac(path)
    with pytest.raises(MeasureError, match="missing"):
        blocks.read_ac(tmp_path / "none.txt")


def test_failed_search_measure_is_tolerated(tmp_path, corner):
    header, netlist = corner
    figures = blocks.offset_run(ROOT, tmp_path / "run", header, netlist, CASES / "offset_search.sp")
    assert figures["raw_max_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["residual_max_mv"] == pytest.approx(0.3, rel=1e-3)


def test_failed_figure_measure_fails(tmp_path, corner):
    header, netlist = corner
    with pytest.raises(SpiceError, match="residual_max_mv"):
        blocks.offset_run(ROOT, tmp_path / "run", header, netlist, CASES / "offset_residual_fails.sp")
