# ==============================================================================
# test_lane.py  Lane thresholds and symbol comparison
# ==============================================================================
import numpy as np
import pytest

from model import bits, blocks, prbs
from model.waveform import MeasureError


def received_window(start, count):
    return np.asarray(prbs.prbs7_symbols(start + count))[start:].copy()


def test_clean_stream_aligns_with_no_error():
    errors, compared, offset = bits.compare_symbols(received_window(40, 150), 130)
    assert (errors, compared, offset) == (0, 150, 40)


def test_alignment_past_one_period_folds_back():
    errors, compared, offset = bits.compare_symbols(received_window(127 + 9, 150), 130)
    assert (errors, offset) == (0, 9)


def test_planted_errors_count_bits():
    received = received_window(10, 150)
    # one symbol off by one Gray step is one bit, across the middle is one bit,
    # 0 to 2 (00 to 11) is two bits
    received[20] = {0: 1, 1: 0, 2: 3, 3: 2}[int(received[20])]
    received[90] = {0: 2, 1: 3, 2: 0, 3: 1}[int(received[90])]
    errors, compared, offset = bits.compare_symbols(received, 130)
    assert (errors, offset) == (3, 10)


def test_bubble_counts_two_bits():
    received = received_window(10, 150)
    received[5] = -1
    errors, _, _ = bits.compare_symbols(received, 130)
    assert errors == 2


def test_swapped_phase_order_fails():
    received = received_window(10, 150).reshape(-1, 2)[:, ::-1].reshape(-1)
    errors, _, _ = bits.compare_symbols(received, 130)
    assert errors > 50


def test_too_short_a_stream_fails():
    with pytest.raises(MeasureError):
        bits.compare_symbols(received_window(10, 100), 130)


def front(levels_mv):
    pad = np.array([-0.4, -0.4 / 3, 0.0, 0.4 / 3, 0.4])
    return {"dc_pad": pad, "dc_sig": 0.45 + np.asarray(levels_mv) * 1e-3}


def test_thresholds_sit_midway_and_code_from_the_window_bottom():
    levels, centre = blocks.level_means(front([-240, -80, 0, 80, 240]))
    assert np.allclose(levels, [0.21, 0.37, 0.53, 0.69])
    assert centre == pytest.approx(0.45)
    thresholds, codes, word = blocks.threshold_codes(levels, 0.45)
    assert thresholds == pytest.approx({"lo": 0.29, "mid": 0.45, "hi": 0.61})
    assert codes == {"lo": 23, "mid": 32, "hi": 40}
    assert word == (40 << 12) | (32 << 6) | 23


def test_codes_follow_the_measured_step():
    levels, _ = blocks.level_means(front([-240, -80, 0, 80, 240]))
    _, codes, _ = blocks.threshold_codes(levels, 0.45, 4.8e-3)
    assert codes == {"lo": 22, "mid": 32, "hi": 41}
    _, codes, _ = blocks.threshold_codes(levels, 0.455, 4.8e-3)
    assert codes == {"lo": 21, "mid": 31, "hi": 40}
    with pytest.raises(MeasureError, match="not positive"):
        blocks.threshold_codes(levels, 0.45, 0.0)


def test_falling_transfer_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        blocks.level_means(front([240, 80, 0, -80, -240]))


def test_threshold_outside_its_window_fails():
    levels, _ = blocks.level_means(front([-600, -200, 0, 200, 600]))
    with pytest.raises(MeasureError, match="outside its DAC window"):
        blocks.threshold_codes(levels, 0.45)


# ------------------------------------------------------------------------------
# Symbols from the clock placement
# ------------------------------------------------------------------------------
def test_clock_edge_names_its_symbol():
    from benches.lane import Placement
    placement = Placement(first=1.2e-9, apertures=[40e-12, 60e-12])
    assert placement.symbol(1.16e-9 + 2e-9, 0) == 4
    assert placement.symbol(1.14e-9 + 2.5e-9, 1) == 5
    with pytest.raises(MeasureError, match="180 degree clock edge"):
        placement.symbol(1.14e-9 + 2e-9, 1)
    with pytest.raises(MeasureError, match="samples no symbol"):
        placement.symbol(1.16e-9 + 2.2e-9, 0)


def test_decisions_sorted_without_gaps():
    from benches.lane import ordered
    index, times, levels = ordered([(5, 2.0, 1), (4, 1.0, 3), (6, 2.0, 0)], "D")
    assert list(index) == [4, 5, 6] and list(times) == [1.0, 2.0, 2.0] and list(levels) == [3, 1, 0]
    with pytest.raises(MeasureError, match="skip or repeat near symbol 5"):
        ordered([(4, 1.0, 3), (5, 2.0, 1), (7, 2.0, 0)], "D")
    with pytest.raises(MeasureError, match="skip or repeat"):
        ordered([(4, 1.0, 3), (4, 2.0, 1)], "D")
    with pytest.raises(MeasureError, match="no symbol"):
        ordered([], "D")


def test_bit_errors_of_levels():
    from benches.lane import bit_errors
    sent = np.array([0, 1, 2, 3, 2])
    assert bit_errors(sent, sent) == 0
    # 0 to 1 is one Gray bit, 3 to 1 two (10 and 01), a bubble two
    assert bit_errors([1, 1, 2, 1, -1], sent) == 5


# ------------------------------------------------------------------------------
# Symbols on D[23:0] named by the clocks
# ------------------------------------------------------------------------------
def step_trace(time, edges, levels):
    """Level levels[k] from edges[k] on, 0 before the first edge, 2 ps ramps."""
    trace = np.zeros(time.size)
    previous = 0.0
    for edge, level in zip(edges, levels):
        trace += (level - previous) * np.clip((time - edge + 1e-12) / 2e-12, 0, 1)
        previous = level
    return trace


def demux_waveforms(sent, first=1.25e-9, aperture=50e-12, rises=40, t_div=200e-12):
    """Clocks and D[23:0] of an ideal lane whose pipeline is the one the lane bench assumes."""
    from benches.lane import DEMUX_EDGES
    vdd = 1.2
    time = np.arange(0.0, first + rises * 1e-9 + 2e-9, 1e-12)
    clock0 = first - aperture + np.arange(rises) * 1e-9
    data = {"time": time}
    data["v(ckb0)"] = step_trace(time, np.sort(np.concatenate([clock0, clock0 + 0.5e-9])), [vdd, 0.0] * rises)
    data["v(ckb180)"] = step_trace(time, np.sort(np.concatenate([clock0 + 0.5e-9, clock0 + 1e-9])), [vdd, 0.0] * rises)
    captures = clock0 + t_div
    data["v(ck2)"] = step_trace(time, captures, [vdd, 0.0] * (rises // 2))
    # CK250 falls with every fourth CK2 edge, at the CK2 falls
    reads = captures[7::4]
    data["v(ck250)"] = step_trace(time, np.sort(np.concatenate([reads - 2e-9, reads])), [vdd, 0.0] * reads.size)
    bits = np.zeros((24, reads.size))
    for read, j in enumerate(range(7, rises, 4)):
        for slot in range(4):
            capture = j - DEMUX_EDGES + slot
            if capture < 2:
                continue
            for phase, index in ((0, 2 * (capture - 1)), (1, 2 * (capture - 2) + 1)):
                level = sent[index]
                for kind in range(3):
                    bits[4 * (3 * phase + kind) + slot, read] = level > kind
    for bit in range(24):
        data[f"v(d{bit})"] = step_trace(time, reads - 1e-9, bits[bit] * vdd)
    return data


def test_demux_symbols_follow_the_clocks():
    from benches.lane import Placement, demux_decisions
    sent = np.asarray(prbs.prbs7_symbols(100))
    data = demux_waveforms(sent)
    index, arrivals, levels = demux_decisions(data, 1.2, Placement(1.25e-9, [50e-12, 50e-12]), 0.0)
    assert index[0] == 1 and index.size > 50
    assert np.array_equal(levels, sent[index])
    assert np.all(np.diff(arrivals) >= 0)


def test_demux_symbols_one_cycle_late_are_wrong():
    # a pipeline one CK0 cycle longer than assumed shifts every symbol by two
    from benches.lane import Placement, demux_decisions
    sent = np.asarray(prbs.prbs7_symbols(100))
    data = demux_waveforms(sent, first=1.25e-9)
    index, _, levels = demux_decisions(data, 1.2, Placement(1.25e-9 - 1e-9, [50e-12, 50e-12]), 0.0)
    assert np.count_nonzero(levels != sent[index]) > index.size / 2


def test_demux_read_without_a_capture_fails():
    from benches.lane import Placement, demux_decisions
    sent = np.asarray(prbs.prbs7_symbols(100))
    data = demux_waveforms(sent)
    data["v(ck2)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError, match="meets a CK2 edge"):
        demux_decisions(data, 1.2, Placement(1.25e-9, [50e-12, 50e-12]), 0.0)


def test_demux_ignores_a_clock_pulse_during_idle():
    # the lane run shows one CKB0 pulse about 1 ns in, while IDLE is still high
    from benches.lane import Placement, demux_decisions
    sent = np.asarray(prbs.prbs7_symbols(100))
    first = 10.25e-9
    data = demux_waveforms(sent, first=first)
    time = data["time"]
    data["v(ckb0)"] = data["v(ckb0)"] + 1.2 * ((time > 1.0e-9) & (time < 1.5e-9))
    index, _, levels = demux_decisions(data, 1.2, Placement(first, [50e-12, 50e-12]), 5e-9)
    assert np.array_equal(levels, sent[index])
    assert np.all(np.diff(index) == 1)


# ------------------------------------------------------------------------------
# Run time and progress
# ------------------------------------------------------------------------------
def test_simulated_time_is_the_last_reference_value():
    from benches.lane import simulated_time
    log = "Initial Transient Solution\n Reference value :  9.06953e-08\r Reference value :  1.85941e-07\r"
    assert simulated_time(log) == pytest.approx(1.85941e-07)


def test_log_without_a_transient_has_no_simulated_time():
    from benches.lane import simulated_time
    assert simulated_time("Circuit: * empyx lane\nNo. of Data Rows : 12\n") is None


def test_progress_reports_a_growing_log(tmp_path, capsys):
    from benches.lane import Progress
    run = tmp_path / "aperture" / "rising"
    run.mkdir(parents=True)
    (run / "aperture.sp").write_text("* aperture\n.control\ntran 2p 4n\n.endc\n")
    (run / "frontend.sp").write_text("* frontend\n.control\nac lin 10 0 1e9\n.endc\n")
    with Progress(tmp_path, interval=0.05):
        (run / "aperture.log").write_text(" Reference value :  2.5e-09\r")
        (run / "frontend.log").write_text(" Reference value :  1e+09\r")
        import time
        time.sleep(0.3)
    printed = capsys.readouterr().out
    assert "aperture/rising/aperture.log at 2.50 ns simulated" in printed
    assert printed.count("aperture.log") == 1
    assert "frontend" not in printed


def test_stopwatch_prints_each_part_and_the_whole(capsys):
    from benches.lane import Stopwatch
    watch = Stopwatch()
    watch.lap("blocks")
    watch.total()
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["lane_blocks_cpu_s", "lane_blocks_wall_s", "lane_cpu_s", "lane_wall_s"]


# ------------------------------------------------------------------------------
# Clock placement at any aperture spread
# ------------------------------------------------------------------------------
def test_clocks_placed_at_the_mean_beyond_20_ps_of_spread():
    from benches.lane import RAMP, T_DATA, place_clocks
    apertures = {"s0lo": 40e-12, "s0mid": 30e-12, "s0hi": 56e-12, "s180lo": 50e-12, "s180mid": 52e-12, "s180hi": 54e-12}
    edge, skew, placement, spreads = place_clocks(apertures, (100e-12, 110e-12), 200e-12)
    assert spreads == pytest.approx([26e-12, 4e-12])
    assert placement.apertures == pytest.approx([42e-12, 52e-12])
    assert placement.first == pytest.approx(T_DATA - RAMP / 2 + 200e-12)
    assert edge == pytest.approx((placement.first - 42e-12 - 100e-12 - 15e-12) % 1e-9)
    assert skew == pytest.approx(-20e-12)

    # phases swapped, the skew changes sign
    swapped = {"s0" + name[4:]: value for name, value in apertures.items() if name.startswith("s180")}
    swapped.update({"s180" + name[2:]: value for name, value in apertures.items() if not name.startswith("s180")})
    _, skew, placement, spreads = place_clocks(swapped, (110e-12, 100e-12), 200e-12)
    assert spreads == pytest.approx([4e-12, 26e-12])
    assert skew == pytest.approx(20e-12)


# ------------------------------------------------------------------------------
# Lane figures from synthetic waveforms
# ------------------------------------------------------------------------------
LANE_LEVELS = np.array([0.21, 0.37, 0.53, 0.69])
LANE_THRESHOLDS = {"lo": 0.29, "mid": 0.45, "hi": 0.61}
WIDE_SPREAD = {"s0lo": 40e-12, "s0mid": 30e-12, "s0hi": 56e-12, "s180lo": 50e-12, "s180mid": 52e-12,
               "s180hi": 54e-12}


def sig_trace(time, symbols, first, width=60e-12):
    """PAM4 symbols centred at first + k UI, with tanh edges at the symbol boundaries."""
    sig = np.full(time.size, LANE_LEVELS[symbols[0]])
    for k in range(1, symbols.size):
        boundary = first + (k - 0.5) * 500e-12
        if boundary > time[-1] + 1e-9:
            break
        step = LANE_LEVELS[symbols[k]] - LANE_LEVELS[symbols[k - 1]]
        sig += step * 0.5 * (1 + np.tanh((time - boundary) / width))
    return sig


def lane_waveforms(placement, symbols, limited=None, gains=(1.5, 2.0, 2.5), delays=(60e-12, 70e-12, 80e-12)):
    """Every net that the lane's figures read, for an ideal lane placed as given.

    SIG is squashed 22 to 38 ns after wake, after the old settling time and
    before the wake limit. The preamp named by limited clips at 30 mV.
    """
    from benches.lane import DEMUX_INPUTS, PREAMP_OUTPUTS, SLICERS, T_WAKE
    vdd, rises = 1.2, 135
    data = demux_waveforms(symbols, first=placement.first, aperture=placement.apertures[0], rises=rises)
    time = data["time"]
    data["v(idle)"] = vdd - step_trace(time, [T_WAKE], [vdd])
    sig = sig_trace(time, symbols, placement.first)
    squashed = (time > T_WAKE + 22e-9) & (time < T_WAKE + 38e-9)
    sig[squashed] = 0.45 + 0.3 * (sig[squashed] - 0.45)
    data["v(sig)"] = sig

    for kind, name in enumerate(("lo", "mid", "hi")):
        data[f"v(vth_{name})"] = np.full(time.size, LANE_THRESHOLDS[name])
        offset = sig - LANE_THRESHOLDS[name]
        if name == limited:
            offset = np.clip(offset, -30e-3, 30e-3)
        output = gains[kind] * np.interp(time - delays[kind], time, offset)
        data[f"v({PREAMP_OUTPUTS[2 * kind]})"] = 0.8 + output / 2
        data[f"v({PREAMP_OUTPUTS[2 * kind + 1]})"] = 0.8 - output / 2

    # slicer outputs settle 300 ps after their clock
    clock0 = placement.first - placement.apertures[0] + np.arange(rises) * 1e-9
    for phase in (0, 1):
        edges = clock0 + 0.5e-9 * phase
        sampled = 2 * np.arange(rises) + phase
        for kind in range(3):
            data[f"v({SLICERS[3 * phase + kind]})"] = step_trace(time, edges + 300e-12, (symbols[sampled] > kind) * vdd)

    # every demux input changes 500 ps after each CK2 edge
    for net in DEMUX_INPUTS:
        data[f"v({net})"] = step_trace(time, clock0 + 700e-12, np.arange(rises) % 2 * vdd)
    data["i(vdd)"] = np.full(time.size, -1e-3)
    return data


class FlatModel:
    """A model without ISI: each symbol at its own level."""

    def sequence(self, symbols):
        return LANE_LEVELS[np.asarray(symbols)]


def lane_figures_of(data, symbols, placement, capsys, folder):
    from benches.lane import lane_figures
    status = lane_figures(data, 1.2, symbols, placement, 200e-12, FlatModel(), [], LANE_THRESHOLDS, "test", folder)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed


@pytest.fixture(scope="module")
def wide_lane():
    from benches.lane import place_clocks
    _, _, placement, spreads = place_clocks(WIDE_SPREAD, (100e-12, 110e-12), 200e-12)
    assert max(spreads) > 20e-12
    symbols = np.asarray(prbs.prbs7_symbols(300))
    return placement, symbols, lane_waveforms(placement, symbols)


def test_lane_figures_printed_beyond_20_ps_of_spread(wide_lane, capsys, tmp_path):
    from benches.lane import T_WAKE, WAKE_LIMIT, demux_decisions
    placement, symbols, data = wide_lane
    status, printed = lane_figures_of(data, symbols, placement, capsys, tmp_path)
    assert status == 0
    for name in ("bit_errors", "symbols_checked", "checker_errors", "checker_symbols", "eye_min_mv",
                 "eye_mid_width_ui", "eye_model_error_pct", "wake_ns", "capture_margin_ps", "power_mw",
                 "preamp_eye_shortfall_pct"):
        assert name in printed
    assert printed["bit_errors"] == 0
    assert printed["symbols_checked"] >= 127
    assert printed["checker_errors"] == 0
    assert printed["checker_symbols"] >= 127
    assert printed["symbols_eyed"] == printed["symbols_checked"]
    assert printed["capture_margin_ps"] == pytest.approx(500, abs=2)
    assert printed["power_mw"] == pytest.approx(1.2, rel=1e-3)

    # the eye over the symbols of the bit count only, clear of the squashed stretch
    index, arrivals, _ = demux_decisions(data, 1.2, placement, T_WAKE)
    counted = index[arrivals > T_WAKE + WAKE_LIMIT]
    samples = np.interp(placement.first + counted * 500e-12, data["time"], data["v(sig)"])
    span = symbols[counted]
    expected = min(samples[span > k].min() - samples[span <= k].max() for k in range(3))
    assert printed["eye_min_mv"] == pytest.approx(expected * 1e3, abs=0.05)
    assert printed["eye_min_mv"] > 150
    assert printed["eye_model_error_pct"] < 1
    assert printed["preamp_eye_shortfall_pct"] == pytest.approx(0.0, abs=1.0)
    assert printed["preamp_lo_gain"] == pytest.approx(1.5, rel=0.01)
    assert printed["preamp_hi_delay_ps"] == pytest.approx(80, abs=1.5)


@pytest.mark.parametrize("limited", ["lo", "hi"])
def test_lane_names_the_worst_preamp_either_way(wide_lane, limited, capsys):
    from benches.lane import T_WAKE, demux_decisions, preamp_eye_figures, slicer_decisions, WAKE_LIMIT
    placement, symbols, _ = wide_lane
    data = lane_waveforms(placement, symbols, limited=limited)
    sliced, instants, _ = slicer_decisions(data, 1.2, placement, T_WAKE)
    index, arrivals, _ = demux_decisions(data, 1.2, placement, T_WAKE)
    counted = index[arrivals > T_WAKE + WAKE_LIMIT]
    preamp_eye_figures(data, placement, sliced, instants, counted, symbols, T_WAKE + WAKE_LIMIT)
    out = capsys.readouterr().out
    assert f"largest preamp eye shortfall at {limited}" in out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed[f"eye_preamp_{limited}_mv"]) == pytest.approx(60, abs=0.5)
    assert float(printed["preamp_eye_shortfall_pct"]) > 40


def test_lane_without_a_preamp_output_fails(wide_lane):
    from benches.lane import T_WAKE, demux_decisions, preamp_eye_figures, slicer_decisions, WAKE_LIMIT
    placement, symbols, data = wide_lane
    data = dict(data)
    del data["v(pmidn)"]
    sliced, instants, _ = slicer_decisions(data, 1.2, placement, T_WAKE)
    index, arrivals, _ = demux_decisions(data, 1.2, placement, T_WAKE)
    counted = index[arrivals > T_WAKE + WAKE_LIMIT]
    with pytest.raises(MeasureError, match="pmidn"):
        preamp_eye_figures(data, placement, sliced, instants, counted, symbols, T_WAKE + WAKE_LIMIT)
