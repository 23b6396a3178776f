# ==============================================================================
# test_blocks.py  Offset deck reader and AC data
# ==============================================================================
from pathlib import Path

import numpy as np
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


# ------------------------------------------------------------------------------
# Trim steps and offsets through CAL
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("steps, code", [(0, 0), (5, 5), (31, 31), (-1, 33), (-31, 63)])
def test_trim_code_sign_and_magnitude(steps, code):
    assert blocks.trim_code(steps) == code


def test_trim_word_places_each_slicer():
    word = blocks.trim_word([1, -2, 0, 0, 0, 31])
    assert word == 1 | (34 << 6) | (31 << 30)


@pytest.mark.parametrize("steps", [32, -32])
def test_trim_step_out_of_range_fails(steps):
    with pytest.raises(MeasureError, match="outside"):
        blocks.trim_code(steps)


def test_trim_word_needs_six_slicers():
    with pytest.raises(MeasureError, match="six"):
        blocks.trim_word([0] * 5)


LAW = {"lo": 0.1, "mid": 0.1, "hi": 0.2}


def test_offset_midway_between_the_steps_of_the_turn():
    # decision 1 at step 3, 0 at step 4
    expected = (0.1 * np.log1p(3 * 0.05) + 0.1 * np.log1p(4 * 0.05)) / 2
    assert blocks.offset_from_step(4, "lo", LAW, 0.05) == pytest.approx(expected)
    assert blocks.offset_from_step(-3, "lo", LAW, 0.05) == pytest.approx(-expected)
    assert blocks.offset_from_step(4, "hi", LAW, 0.05) == pytest.approx(2 * expected)


def test_offset_about_zero():
    # 1 at step -1, 0 at step 0: the offset lies half a step below zero
    assert blocks.offset_from_step(0, "mid", LAW, 0.05) == pytest.approx(-0.05 * np.log1p(0.05))


@pytest.mark.parametrize("turn", [-31, 32])
def test_offset_beyond_the_trim_fails(turn):
    with pytest.raises(MeasureError, match="beyond its trim range"):
        blocks.offset_from_step(turn, "mid", LAW, 0.05)
