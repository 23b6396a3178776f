# ==============================================================================
# test_blocks.py  Offset deck reader and AC data
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from model import blocks, timing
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


# ------------------------------------------------------------------------------
# Sampling instants from the aperture run
# ------------------------------------------------------------------------------
APERTURES = {"s0lo": 40e-12, "s0mid": 52e-12, "s0hi": 61e-12, "s180lo": 47e-12, "s180mid": 55e-12, "s180hi": 70e-12}
THRESHOLDS = {"lo": 0.4, "mid": 0.5, "hi": 0.6}


def aperture_waveforms(apertures=APERTURES, swap=False, offsets=None):
    """Ideal slicers with known sampling instants on a square wave whose edges move 5 ps a cycle."""
    period, dt = 1e-9, 1e-12
    offsets = np.arange(-60e-12, 241e-12, 5e-12) if offsets is None else np.asarray(offsets)
    clock0 = 3e-9 + 85e-12 + np.arange(offsets.size) * period
    targets = clock0 + offsets
    time = np.arange(0.0, clock0[-1] + 2 * period, dt)

    # SIG: 100 ps ramps between 0.2 and 0.8 V, rising at each target and falling half a period later
    sig = np.full(time.size, 0.2)
    for target in targets:
        sig += 0.6 * np.clip((time - target + 50e-12) / 100e-12, 0, 1)
        sig -= 0.6 * np.clip((time - target - period / 2 + 50e-12) / 100e-12, 0, 1)
    data = {"time": time, "v(xlane.sig)": sig}
    for phase, clock in ((0, clock0), (1, clock0 + period / 2)):
        trace = np.zeros(time.size)
        for edge in clock:
            trace += 1.2 * np.clip((time - edge + 15e-12) / 30e-12, 0, 1)
            trace -= 1.2 * np.clip((time - edge - period / 2 + 15e-12) / 30e-12, 0, 1)
        data["v(xlane.ckb0)" if phase == 0 else "v(xlane.ckb180)"] = trace
        for kind in blocks.KINDS:
            name = f"s{180 * phase}{kind}"
            output = np.zeros(time.size)
            for edge in clock:
                high = np.interp(edge + apertures[name], time, sig) > THRESHOLDS[kind]
                output[(time >= edge + 0.2e-9) & (time < edge + period + 0.2e-9)] = 1.2 * high
            data[f"v(xlane.{name})"] = output
    for kind in blocks.KINDS:
        data[f"v(xlane.vth_{kind})"] = np.full(time.size, THRESHOLDS[kind])
    return data, targets, offsets


def test_apertures_known():
    data, targets, offsets = aperture_waveforms()
    found = blocks.apertures_from_run(data, 1.2, targets, offsets)
    for name, instant in APERTURES.items():
        assert found[name] == pytest.approx(instant, abs=2.5e-12), name


def test_apertures_of_unequal_slicers_in_both_orders():
    swapped = dict(APERTURES, s0lo=APERTURES["s0hi"], s0hi=APERTURES["s0lo"])
    data, targets, offsets = aperture_waveforms(swapped)
    found = blocks.apertures_from_run(data, 1.2, targets, offsets)
    assert found["s0lo"] - found["s0hi"] == pytest.approx(21e-12, abs=5e-12)


def test_aperture_outside_the_sweep_fails():
    data, targets, offsets = aperture_waveforms(dict(APERTURES, s180mid=400e-12))
    with pytest.raises(MeasureError, match="s180mid slicer"):
        blocks.apertures_from_run(data, 1.2, targets, offsets)


def test_missing_clock_edge_fails():
    data, targets, offsets = aperture_waveforms()
    data["v(xlane.ckb180)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError, match="0 180 degree clock edges"):
        blocks.apertures_from_run(data, 1.2, targets, offsets)


# SIG's 100 ps ramps cross LO 16.7 ps before the aim, MID at it and HI 16.7 ps after it
LAG = {"lo": -50e-12 / 3, "mid": 0.0, "hi": 50e-12 / 3}


def turning_offset(name):
    kind = name[-3:].lstrip("0")
    return APERTURES[name] - LAG[kind]


def test_fine_sweep_covers_every_instant_at_its_own_step():
    coarse = np.arange(-60e-12, 241e-12, blocks.COARSE_STEP)
    data, targets, offsets = aperture_waveforms(offsets=coarse)
    fine = blocks.fine_offsets(data, 1.2, targets, offsets, +1)
    assert np.diff(fine).min() == pytest.approx(blocks.FINE_STEP)
    assert fine.size < 60
    for name in APERTURES:
        turn = turning_offset(name)
        assert fine.min() < turn - 2e-12 and fine.max() > turn + 2e-12, name
        assert np.any(np.abs(fine - turn) < blocks.FINE_STEP), name


def test_coarse_then_fine_gives_the_known_instants():
    coarse = np.arange(-60e-12, 241e-12, blocks.COARSE_STEP)
    data, targets, offsets = aperture_waveforms(offsets=coarse)
    fine = blocks.fine_offsets(data, 1.2, targets, offsets, +1)
    data, targets, offsets = aperture_waveforms(offsets=fine)
    found = blocks.apertures_from_run(data, 1.2, targets, offsets)
    for name, instant in APERTURES.items():
        assert found[name] == pytest.approx(instant, abs=1.5e-12), name


def test_fine_sweep_of_swapped_slicers_follows_them():
    swapped = dict(APERTURES, s0lo=APERTURES["s0hi"] + 30e-12, s0hi=APERTURES["s0lo"])
    coarse = np.arange(-60e-12, 241e-12, blocks.COARSE_STEP)
    data, targets, offsets = aperture_waveforms(swapped, offsets=coarse)
    fine = blocks.fine_offsets(data, 1.2, targets, offsets, +1)
    data, targets, offsets = aperture_waveforms(swapped, offsets=fine)
    found = blocks.apertures_from_run(data, 1.2, targets, offsets)
    assert found["s0lo"] == pytest.approx(91e-12, abs=1.5e-12)
    assert found["s0hi"] == pytest.approx(40e-12, abs=1.5e-12)


def test_bench_window_brackets_early_and_late_instants():
    # instants at the ends of those seen in the lanes, -80 ps and +10 ps
    coarse = np.arange(blocks.APERTURE_OPEN, blocks.APERTURE_CLOSE + blocks.COARSE_STEP / 2, blocks.COARSE_STEP)
    instants = dict(APERTURES, s0lo=10e-12, s0mid=-80e-12, s180hi=10e-12, s180lo=-80e-12)
    data, targets, offsets = aperture_waveforms(instants, offsets=coarse)
    fine = blocks.fine_offsets(data, 1.2, targets, offsets, +1)
    data, targets, offsets = aperture_waveforms(instants, offsets=fine)
    found = blocks.apertures_from_run(data, 1.2, targets, offsets)
    # half a fine step and the fit's 1 ps grid
    for name, instant in instants.items():
        assert found[name] == pytest.approx(instant, abs=2e-12), name


def test_coarse_sweep_that_misses_an_instant_fails():
    coarse = np.arange(-60e-12, 241e-12, blocks.COARSE_STEP)
    data, targets, offsets = aperture_waveforms(dict(APERTURES, s180hi=400e-12), offsets=coarse)
    with pytest.raises(MeasureError, match="s180hi slicer, coarse sweep"):
        blocks.fine_offsets(data, 1.2, targets, offsets, +1)


def crossing_decisions(instant, aims):
    """SIG rising 1 V/ns through zero at each aim, decided by a slicer that samples at instant."""
    time = np.arange(0.0, 60e-9, 1e-12)
    edges = 5e-9 + np.arange(aims.size) * 1e-9
    difference = np.full(time.size, -0.1)
    for edge, aim in zip(edges, aims):
        window = (time > edge - 400e-12) & (time < edge + 400e-12)
        difference[window] = np.clip((time[window] - edge - aim) * 1e9, -0.1, 0.1)
    decided = aims < instant
    return time, difference, edges, decided


def test_instant_with_a_gap_from_one_decision_at_the_crossing():
    aims = np.arange(-80e-12, -30e-12, 2.5e-12)
    time, difference, edges, decided = crossing_decisions(-55e-12, aims)
    # one late decision still goes high, so the best fit has a gap of 2.5 ps
    decided[np.argmin(np.abs(aims + 52.5e-12))] = True
    first, last = blocks.instant_interval(time, difference, edges, decided)
    assert last - first <= 15e-12
    assert blocks.sampling_instant(time, difference, edges, decided) == pytest.approx(-55e-12, abs=2.5e-12)


def test_instant_that_the_decisions_leave_open_fails():
    aims = np.arange(-80e-12, -30e-12, 2.5e-12)
    time, difference, edges, decided = crossing_decisions(-10e-12, aims)
    with pytest.raises(MeasureError, match="did not pass the sampling instant"):
        blocks.sampling_instant(time, difference, edges, decided)


def test_aperture_offsets_must_rise():
    with pytest.raises(MeasureError, match="must rise"):
        blocks.aperture_wave([0.0, -10e-12], 300e-12, 80e-12, 1)


def test_aperture_wave_aims_each_edge():
    offsets = np.array([-100e-12, -40e-12, -37.5e-12])
    points, targets, start, stop = blocks.aperture_wave(offsets, 300e-12, 80e-12, 1)
    edges = start + np.arange(3) * 1e-9
    assert targets - edges == pytest.approx(blocks.CLOCK_EDGE / 2 + 80e-12 + offsets)
    latency = 300e-12 - blocks.RAMP / 2 - blocks.UI / 2
    rising = [(a[0] + b[0]) / 2 for a, b in zip(points[:-1], points[1:]) if b[1] > a[1] and a[0] > 0]
    assert rising == pytest.approx(list(targets - latency), abs=1e-15)


# ------------------------------------------------------------------------------
# Calibration by stepped trial codes
# ------------------------------------------------------------------------------
def bisection(decides):
    """The calibration's earlier search, one trial at a time over all six slicers."""
    low, high = np.full(6, -32), np.full(6, 32)
    while np.any(high - low > 1):
        steps = np.clip((low + high) // 2, -31, 31)
        ones = decides(steps)
        active = high - low > 1
        low = np.where(active & ones, steps, low)
        high = np.where(active & ~ones, steps, high)
    return high


def slicers_turning_at(turns):
    """Synthetic slicers that decide 1 below their turn and 0 from it on."""
    turns = np.asarray(turns)
    return lambda codes: np.asarray(codes) < turns.reshape(6, *([1] * (np.ndim(codes) - 1)))


@pytest.mark.parametrize("turns", [[-31, -30, -25, -24, -23, 0], [1, 8, 9, 24, 31, 32],
                                   [32, 31, 9, 8, 1, -31], [-17, -16, -15, 15, 16, 17]])
def test_stepped_search_turns_where_the_bisection_does(turns):
    decides = slicers_turning_at(turns)
    assert blocks.stepped_search(decides).tolist() == list(turns)
    assert bisection(decides).tolist() == list(turns)


def test_stepped_search_at_every_turn():
    for turn in range(-31, 33):
        turns = [turn, -turn if -31 <= -turn <= 32 else 0, 5, -5, 20, -20]
        decides = slicers_turning_at(turns)
        assert blocks.stepped_search(decides).tolist() == bisection(decides).tolist() == turns


def test_stepped_search_uses_two_sweeps_of_seven_codes():
    sweeps = []

    def decides(codes):
        sweeps.append(np.array(codes))
        return slicers_turning_at([3, -7, 12, 0, 31, -31])(codes)

    blocks.stepped_search(decides)
    assert [sweep.shape for sweep in sweeps] == [(6, 7), (6, 7)]
    assert sweeps[1][0].tolist() == [1, 2, 3, 4, 5, 6, 7]
    assert sweeps[1][4].tolist() == [25, 26, 27, 28, 29, 30, 31]


def test_decisions_that_rise_again_fail():
    def decides(codes):
        ones = np.asarray(codes) < 0
        ones[2] = np.asarray(codes[2]) != 8
        return ones

    with pytest.raises(MeasureError, match="s0hi: the decisions do not fall once"):
        blocks.stepped_search(decides)


def decision_stream(codes, starts, turns, vdd=1.2, delay=70e-12, period=1e-9, dt=2e-12, wrong=(), memory=0):
    """Clock and output waveforms of six slicers stepped through their codes, each cycle's decision from its code.

    The first memory decisions after a code change repeat the last decision at the code before.
    """
    codes = np.asarray(codes)
    stop = starts[-1] + (blocks.CAL_SETTLE + blocks.CAL_CYCLES) * period + 0.7 * period
    time = np.arange(0.0, stop, dt)
    data = {"time": time}
    for phase in (0, 1):
        clock = np.zeros(time.size)
        first = starts[0] + phase * period / 2 + delay
        pins = first + np.arange(int((stop - first) / period)) * period
        for pin in pins:
            clock += vdd * ((time >= pin) & (time < pin + period / 2))
        data[f"v(xlane.ckb{180 * phase})"] = clock
        for kind in range(3):
            slicer = 3 * phase + kind
            output = np.zeros(time.size)
            for pin in pins:
                segment = int(np.searchsorted(starts + phase * period / 2, pin, side="right")) - 1
                code = codes[slicer, max(segment, 0)]
                if segment > 0 and pin - starts[segment] - phase * period / 2 < memory * period:
                    code = codes[slicer, segment - 1]
                high = code < turns[slicer]
                if any(slicer == flipped and abs(pin - moment) < 1e-12 for flipped, moment in wrong):
                    high = not high
                output[(time >= pin + 0.2e-9) & (time < pin + period + 0.2e-9)] = vdd * high
            data[f"v(xlane.s{180 * phase}{blocks.KINDS[kind]})"] = output
    return data


def test_segment_decisions_read_each_code():
    codes = np.tile(np.array(blocks.CAL_COARSE), (6, 1))
    starts, reads, _ = blocks.cal_times(codes.shape[1])
    turns = [-20, -8, 0, 5, 17, 32]
    data = decision_stream(codes, starts, turns)
    counts = blocks.segment_decisions(data, 1.2, reads, blocks.CAL_CYCLES)
    expected = blocks.CAL_CYCLES * (codes < np.array(turns)[:, None])
    assert counts.tolist() == expected.tolist()


def test_decisions_that_remember_the_code_before_are_read_after_settling():
    codes = np.tile(np.array(blocks.CAL_COARSE), (6, 1))
    starts, reads, _ = blocks.cal_times(codes.shape[1])
    turns = [-20, -8, 0, 5, 17, 32]
    data = decision_stream(codes, starts, turns, memory=2)
    counts = blocks.segment_decisions(data, 1.2, reads, blocks.CAL_CYCLES)
    assert counts.tolist() == (blocks.CAL_CYCLES * (codes < np.array(turns)[:, None])).tolist()

    # read from the code's first cycle, the memory would move the turn
    early = blocks.segment_decisions(data, 1.2, starts, blocks.CAL_CYCLES)
    assert early.tolist() != counts.tolist()


def test_one_wrong_decision_of_three_is_outvoted():
    codes = np.tile(np.array(blocks.CAL_COARSE), (6, 1))
    starts, reads, _ = blocks.cal_times(codes.shape[1])
    pin = reads[3] + 1e-9 + 70e-12
    data = decision_stream(codes, starts, [0] * 6, wrong=[(1, pin)])
    counts = blocks.segment_decisions(data, 1.2, reads, blocks.CAL_CYCLES)
    assert counts[1, 3] == 1 and counts[0, 3] == 0
    assert (2 * counts > blocks.CAL_CYCLES)[1].tolist() == [True, True, True, False, False, False, False]


def test_missing_calibration_clock_edge_fails():
    codes = np.tile(np.array(blocks.CAL_COARSE), (6, 1))
    starts, reads, _ = blocks.cal_times(codes.shape[1])
    data = decision_stream(codes, starts, [0] * 6)
    time = data["time"]
    data["v(xlane.ckb180)"][time > reads[4]] = 0.0
    with pytest.raises(MeasureError, match="180 degree clock edges"):
        blocks.segment_decisions(data, 1.2, reads, blocks.CAL_CYCLES)


def pwl_level(line, at):
    values = [float(word) for word in line.split("PWL(")[1].split(")")[0].split()]
    return np.interp(at, values[0::2], values[1::2])


def test_trim_sources_hold_each_code_through_its_cycles():
    codes = np.array([[-24, -16, -8, 0, 8, 16, 24], [1, 2, 3, 4, 5, 6, 7], [-31, -30, -29, -28, -27, -26, -25],
                      [25, 26, 27, 28, 29, 30, 31], [0] * 7, [-1, -2, -3, -4, -5, -6, -7]])
    starts, reads, _ = blocks.cal_times(codes.shape[1])
    lines = [line for line in blocks.trim_sources(codes, starts, 1.2).splitlines() if line.startswith("VTRIM")]
    assert len(lines) == 36
    for slicer in range(6):
        # a 180 degree slicer samples half a period after the 0 degree one
        shift = 0.0 if slicer < 3 else 0.5e-9
        for segment, start in enumerate(starts):
            for cycle in range(blocks.CAL_SETTLE + blocks.CAL_CYCLES):
                at = start + cycle * 1e-9 + shift + 0.1e-9
                word = sum(int(pwl_level(lines[6 * slicer + bit], at) > 0.6) << bit for bit in range(6))
                assert word == blocks.trim_code(codes[slicer, segment]), (slicer, segment, cycle)


def test_trim_sources_move_only_in_reset():
    codes = np.tile(np.array(blocks.CAL_COARSE), (6, 1))
    starts, reads, _ = blocks.cal_times(codes.shape[1])
    for line in blocks.trim_sources(codes, starts, 1.2).splitlines():
        if not line.startswith("VTRIM"):
            continue
        slicer = int(line.split()[0][len("VTRIM"):]) // 6
        values = [float(word) for word in line.split("PWL(")[1].split(")")[0].split()]
        for moment in values[2::2]:
            # each slicer resets from half a period after its edge, plus up to 150 ps of buffer delay
            into = (moment - starts[0] - (0.5e-9 if slicer >= 3 else 0.0)) % 1e-9
            assert 0.65e-9 < into < 0.85e-9, (line[:12], moment)


# ------------------------------------------------------------------------------
# Slicer deck netlist
# ------------------------------------------------------------------------------
CELLS = ["rx_pad", "cal_short", "cg_term", "cg_bias", "ctle", "mirror_diff", "zero_replica", "thr_dac", "bias_gen",
         "slicer", "clk_buf", "clk_div", "demux4", "retime_latch", "thr_preamp_lo", "thr_preamp_mid", "thr_preamp_hi"]


@pytest.fixture(scope="module")
def lane(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in CELLS))
    header = folder / "header.spice"
    header.write_text("* tt\n")
    return blocks.Lane(ROOT, header, netlist)


def body(subcircuit):
    return [line for line in subcircuit.splitlines() if not line.startswith(".")]


def test_slicer_deck_draws_its_devices_first_in_the_lane(lane):
    shared = [line for line in body(lane.slicers) if line not in blocks.CLOCK_DIVIDER_LOAD]
    assert body(lane.flat)[:len(shared)] == shared


def test_slicer_deck_leaves_out_the_dac_divider_and_demuxes(lane):
    cells = {line.split()[-1] for line in body(lane.slicers) if line.startswith("X")}
    assert not cells & set(blocks.SLICER_DECK_DROPS)
    assert {"slicer", "thr_preamp_mid", "clk_buf", "retime_latch", "bias_gen"} <= cells
    flat_cells = {line.split()[-1] for line in body(lane.flat) if line.startswith("X")}
    assert set(blocks.SLICER_DECK_DROPS) <= flat_cells


def test_slicer_deck_brings_out_the_threshold_lines(lane):
    assert lane.slicer_ports[-3:] == ["vth_lo", "vth_mid", "vth_hi"]
    assert "code0" not in lane.slicer_ports and "d0" not in lane.slicer_ports
    line = lane.slicer_instance({"padp": "padp"})
    assert line.split()[-1] == "rx_lane_slicers"
    assert len(line.split()) == 2 + len(lane.slicer_ports) + len(lane.slicer_metered)


def test_threshold_lines_sit_at_the_string_taps():
    front = {"dac_centre": 0.45, "dac_step": 0.005}
    word = 40 | 32 << 6 | 8 << 12
    lines = blocks.threshold_lines(front, word).splitlines()
    assert "VTHLO vth_lo_tap 0 0.375000" in lines
    assert "VTHMID vth_mid_tap 0 0.450000" in lines
    assert "VTHHI vth_hi_tap 0 0.450000" in lines
    assert "RTHMID vth_mid_tap vth_mid 1500" in lines


# ------------------------------------------------------------------------------
# Loaded threshold lines
# ------------------------------------------------------------------------------
LOADED = {"vth_code0": {"lo": 0.250, "mid": 0.380, "hi": 0.510},
          "vth_code63": {"lo": 0.565, "mid": 0.695, "hi": 0.825}}


def test_loaded_threshold_follows_the_measured_line():
    assert blocks.loaded_threshold(LOADED, "mid", 0) == pytest.approx(0.380)
    assert blocks.loaded_threshold(LOADED, "mid", 63) == pytest.approx(0.695)
    assert blocks.loaded_threshold(LOADED, "hi", 21) == pytest.approx(0.510 + 21 * 0.005)


def test_loaded_code_is_the_nearest_code():
    assert blocks.loaded_code(LOADED, "lo", 0.250 + 10 * 0.005 + 0.0024) == 10
    assert blocks.loaded_code(LOADED, "lo", 0.250 + 10 * 0.005 + 0.0026) == 11
    assert blocks.loaded_code(LOADED, "hi", 0.510 + 40 * 0.005) == 40


def test_loaded_code_refuses_a_level_outside_the_window():
    with pytest.raises(MeasureError):
        blocks.loaded_code(LOADED, "mid", 0.370)
    with pytest.raises(MeasureError):
        blocks.loaded_code(LOADED, "mid", 0.705)


def test_loaded_code_refuses_a_falling_line():
    falling = {"vth_code0": {"lo": 0.5}, "vth_code63": {"lo": 0.2}}
    with pytest.raises(MeasureError):
        blocks.loaded_code(falling, "lo", 0.3)


# ------------------------------------------------------------------------------
# Bench clocks
# ------------------------------------------------------------------------------
def test_clock_edges_match_the_pulse_they_replace():
    card = blocks.clock_card("CK0", "ck0_src", 2e-9, 1.2, 1e-9)
    expression = card.split(" V = ", 1)[1].replace("tanh", "np.tanh").replace("sin", "np.sin")
    time = np.linspace(0.0, 4.5e-9, 900001)
    wave = eval(expression, {"np": np, "time": time})
    assert np.all(wave[time < 1.7e-9] < 1e-6)

    rises = timing.crossings(time, wave, 0.6, +1)
    falls = timing.crossings(time, wave, 0.6, -1)
    first = 2e-9 + blocks.CLOCK_EDGE / 2
    assert rises == pytest.approx(first + np.arange(3) * 1e-9, abs=0.05e-12)
    assert falls == pytest.approx(first + 0.5e-9 + np.arange(2) * 1e-9, abs=0.05e-12)

    rise = (time > rises[1] - 100e-12) & (time < rises[1] + 100e-12)
    ten, ninety = (timing.crossings(time[rise], wave[rise], level, +1)[0] for level in (0.12, 1.08))
    assert ninety - ten == pytest.approx(0.8 * blocks.CLOCK_EDGE, abs=0.1e-12)


# ------------------------------------------------------------------------------
# Data run
# ------------------------------------------------------------------------------
def test_symbol_samples_read_each_symbol_at_its_own_instant():
    time = np.arange(0.0, 40e-9, blocks.DATA_STEP)
    sig = 0.5 + 1e6 * time
    instants = np.array([0.0, 100e-12, 2e-9])
    samples = blocks.symbol_samples(time, sig, instants, 3, 4)
    starts = blocks.LEAD_IN + np.arange(3, 7) * blocks.UI - blocks.RAMP / 2
    assert samples == pytest.approx(0.5 + 1e6 * (starts[:, None] + instants[None, :]))
    with pytest.raises(MeasureError, match="outside the data run"):
        blocks.symbol_samples(time, sig, instants, 3, 80)
    garbled = sig.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        blocks.symbol_samples(time, garbled, instants, 3, 4)


def test_data_run_refuses_bad_levels_and_a_short_stop(tmp_path):
    with pytest.raises(MeasureError, match="levels 0 to 3"):
        blocks.data_run(None, tmp_path, 1.2, None, np.array([0, 1, 4]), 10e-9)
    with pytest.raises(MeasureError, match="before its last symbol"):
        blocks.data_run(None, tmp_path, 1.2, None, np.array([0, 1, 3, 2]), 2e-9)


def test_drawn_slicer3_is_a_leaf_of_the_lane(tmp_path):
    # A stand-in for the extracted slicer3: the schematic's ports around one
    # device, as a flat netlist from the layout would have them.
    ports = blocks.read_subcircuits((ROOT / "analog" / "slicer3.sp").read_text())["slicer3"].ports
    extracted = "\n".join([".subckt slicer3 " + " ".join(ports),
                           "X0 OUT_HI INP_HI VSS VSS sg13_lv_nmos w=1u l=0.13u",
                           ".ends"])
    cells = [cell for cell in CELLS if cell != "slicer"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([extracted] + [(ROOT / "analog" / f"{cell}.sp").read_text() for cell in cells]))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    lane = blocks.Lane(ROOT, header, netlist)
    assert "slicer3" not in lane.levels
    assert "vdd_slicer3" in lane.metered and "vdd_slicer" not in lane.metered
    assert sum(line.split()[-1] == "slicer3" for line in body(lane.flat)) == 2
