# ==============================================================================
# lane.py  Empyx lane bench: block runs, link model, transistor lane
# ==============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import resource
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

from model import bits as bitcheck
from model import energy, eye, link, prbs, timing, tx
from model.blocks import (CLOCK_EDGE, DAC_BOTTOM, EDGE, KINDS, OPTIONS, RAMP, SLICERS, UI, Lane, aperture_run,
                          cal_offset_run, clock_delay_run, clocks, frontend_runs, level_means, loaded_code,
                          loaded_threshold, meters, static_inputs)
from model.fitted import FittedLink, LaneModel, run_data
from model.slicers import TRIM_RATIO, TRIM_STRENGTH, offset_from_step
from model.spice import SpiceError, run_ngspice
from benches.lane_checker import SYMBOLS_A_PAIR, checker_counts
from benches.training import TrainingError, train
from model.waveform import MeasureError, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------
BIT_RATE = 4e9

T_DATA     = 1e-9            # transmitter leaves its common mode
T_WAKE     = 8e-9            # IDLE falls, after the first symbol has crossed the channel's 5.6 ns
SETTLE     = 20e-9           # power measured from here after wake
WAKE_LIMIT = 50e-9           # the specification's wake time; errors are counted after it
CHECKED    = 127             # symbols compared after the wake limit, and after the first good symbol
WORD       = 4e-9            # CK250 period, eight symbols
DEMUX_EDGES = 6              # CK2 edges from a demux4 capture to its Q0 at a CK250 fall

DEMUX_INPUTS = ["r0lo", "r0mid", "r0hi", "r180lo", "r180mid", "r180hi"]
PREAMP_OUTPUTS = ["plop", "plon", "pmidp", "pmidn", "phip", "phin"]
BUDGET_MW = {"rx_pad": 0.0, "cal_short": 0.0, "cg_term": 6.1, "cg_bias": 0.4, "ctle": 4.0, "mirror_diff": 2.0,
             "zero_replica": 1.5, "thr_dac": 1.0, "bias_gen": 0.5, "slicer": 1.5, "slicer3": 1.5,
             "clk_buf": 1.5}
SHARED_BUDGETS = [(("clk_div", "retime_latch", "demux4"), 3.0),
                  (("thr_preamp_lo", "thr_preamp_mid", "thr_preamp_hi"), 1.1)]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def say(text):
    print(f"lane: {text}", flush=True)


# ------------------------------------------------------------------------------
# Run time and progress
# ------------------------------------------------------------------------------
def cpu_seconds():
    """CPU time of this process and of every simulator run that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Stopwatch:
    """CPU and wall time of each part of the bench, printed as figures."""

    def __init__(self):
        self.start = self.mark = (clock.time(), cpu_seconds())

    def lap(self, part):
        now = (clock.time(), cpu_seconds())
        figure(f"lane_{part}_cpu_s", now[1] - self.mark[1])
        figure(f"lane_{part}_wall_s", now[0] - self.mark[0])
        self.mark = now

    def total(self):
        figure("lane_cpu_s", cpu_seconds() - self.start[1])
        figure("lane_wall_s", clock.time() - self.start[0])


REFERENCE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def simulated_time(text):
    """The last time point that an ngspice transient has reported in its log, or None."""
    found = REFERENCE.findall(text)
    return float(found[-1]) if found else None


class Progress:
    """Simulated time of every ngspice transient under a folder whose log has grown, printed at intervals.

    ngspice also reports an AC run's frequency as its reference value, so a log
    counts only where its deck runs a transient.
    """

    def __init__(self, folder, interval=60.0):
        self.folder = Path(folder)
        self.interval = interval
        self.stop = threading.Event()
        self.thread = threading.Thread(target=self.watch, daemon=True)
        self.started = clock.time()

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exception):
        self.stop.set()
        self.thread.join()

    def watch(self):
        sizes = {}
        while not self.stop.wait(self.interval):
            for log in sorted(self.folder.rglob("*.log")):
                try:
                    deck = log.with_suffix(".sp")
                    if not deck.is_file() or not re.search(r"(?m)^\s*tran\s", deck.read_text(errors="replace")):
                        continue
                    size = log.stat().st_size
                    if size == sizes.get(log):
                        continue
                    sizes[log] = size
                    with open(log, "rb") as handle:
                        handle.seek(max(0, size - 4096))
                        reached = simulated_time(handle.read().decode(errors="replace"))
                except OSError:
                    continue
                if reached is not None:
                    minutes = (clock.time() - self.started) / 60
                    say(f"{log.relative_to(self.folder)} at {reached * 1e9:.2f} ns simulated, "
                        f"{minutes:.1f} min into the bench")


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------
def lane_run(lane, folder, vdd, symbols, edge, skew, code_word, trims):
    """PRBS7 through channel and lane from the idle operating point.

    RSTB stays high for the whole run, as it does through idle after the first
    bring-up, so the divider resumes from the phase that it held.
    """
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "cal": "cal", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180",
             "padp": "padp", "padn": "padn"}
    source = folder / "tx_source.sp"
    tx.write_source(source, symbols, ui=UI, t_start=T_DATA, edge=EDGE)
    stop = T_WAKE + WAKE_LIMIT + CHECKED * UI + 2 * WORD
    internal = ["sig", "vzero", "vth_hi", "vth_mid", "vth_lo", "ck2", "ck2b", "ckb0", "ckb180", "en"]
    internal += PREAMP_OUTPUTS + list(SLICERS) + ["q180lo", "q180mid", "q180hi"] + DEMUX_INPUTS
    probes = {f"v({net})": f"v(xlane.{net})" for net in internal}
    for net in ["padp", "padn", "ck250", "idle"] + [f"d{index}" for index in range(24)]:
        probes[f"v({net})"] = f"v({net})"
    probes["i(vdd)"] = "i(VDD)"
    for net in lane.metered:
        probes[f"i(vm_{net})"] = f"i(VM_{net})"
    saved = list(probes.values())
    deck = folder / "lane.sp"
    deck.write_text(f"""* empyx lane, PRBS7 through the channel
{lane.include()}
.include {source}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle_src 0 PWL(0 {vdd} {T_WAKE:.4e} {vdd} {T_WAKE + 100e-12:.4e} 0)
RIDLE idle_src idle 1k
VSHORT short_src 0 0
RSHORT short_src short 1k
VCAL cal_src 0 0
RCAL cal_src cal 1k
VRSTB rstb_src 0 {vdd}
RRSTB rstb_src rstb 1k
{static_inputs(trims, code_word, vdd)}
{clocks(edge, vdd, skew=skew)}
XTX txp txn tx_source
XCH txp txn padp padn channel
{lane.instance(nodes)}
{chr(10).join(f"CLD{index} d{index} 0 25f" for index in range(24))}
CLCK ck250 0 60f
.control
set num_threads=1
{OPTIONS}
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 2p {stop:.4e} 0 20p
wrdata lane.txt {" ".join(saved)}
.endc
.end
""")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, folder, minutes=100)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    raw = read_wrdata(folder / "lane.txt", saved)
    data = {"time": raw["time"]}
    data.update({key: raw[vector] for key, vector in probes.items()})
    if data["time"][-1] < stop * 0.999:
        raise MeasureError(f"the lane run stopped at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    return data, cpu


class Placement:
    """Symbol sampled at each clock edge, from where the clocks were placed."""

    def __init__(self, first, apertures, slicers=None):
        self.first = first
        self.apertures = apertures
        self.slicers = slicers

    def slicer_aperture(self, phase, kind):
        """A slicer's own instant after its clock, or its phase's mean when none was given."""
        if self.slicers is None:
            return self.apertures[phase]
        return self.slicers[SLICERS[3 * phase + kind]]

    def symbol(self, edge, phase):
        position = (edge + self.apertures[phase] - self.first) / UI
        index = int(round(position))
        if abs(position - index) > 0.25 or index % 2 != phase:
            raise MeasureError(f"the {180 * phase} degree clock edge at {edge:.4e} s samples no symbol of its phase")
        return index


def place_clocks(apertures, delays, t_sample):
    """Edge and skew of CK0 and CK180, each at the mean of its phase's three apertures.

    A spread of the three apertures is judged by its own row. The clocks are
    placed and the lane is run at any spread.
    """
    phase_apertures, spreads = [], []
    for phase in (0, 1):
        values = [apertures[SLICERS[3 * phase + kind]] for kind in range(3)]
        spreads.append(max(values) - min(values))
        phase_apertures.append(float(np.mean(values)))
    first = T_DATA - RAMP / 2 + t_sample
    edge = first - phase_apertures[0] - delays[0] - CLOCK_EDGE / 2
    edge -= np.floor(edge / 1e-9) * 1e-9
    skew = (phase_apertures[0] + delays[0]) - (phase_apertures[1] + delays[1])
    return edge, skew, Placement(first, phase_apertures, dict(apertures)), spreads


def slicer_decisions(data, vdd, placement, after):
    """Symbol index, sampling instant and decided level of every slicer decision after a time."""
    decided = []
    for phase, clock in ((0, "v(ckb0)"), (1, "v(ckb180)")):
        edges = timing.crossings(data["time"], data[clock], vdd / 2, +1)
        edges = edges[(edges > after) & (edges < data["time"][-1] - 1e-9)]
        for edge in edges:
            values = [value_at(data["time"], data[f"v({SLICERS[3 * phase + kind]})"], edge + 0.9e-9) > vdd / 2
                      for kind in range(3)]
            try:
                level = prbs.level_from_thermometer(*values)
            except (MeasureError, ValueError):
                level = -1
            decided.append((placement.symbol(edge, phase), edge + placement.apertures[phase], level))
    return ordered(decided, "slicers")


def demux_decisions(data, vdd, placement, after):
    """Symbol index, arrival and level of every symbol on D[23:0] at CK250 falls after a time.

    Each CK2 edge captures the decision of the 0 degree slicers at the CKB0
    rise before the one that caused it, and that of the 180 degree slicers
    one symbol earlier, and a demux4 brings the capture to Q0 DEMUX_EDGES CK2
    edges later. The alignment is fixed by the clocks, never searched.
    """
    time = data["time"]
    reads, words = read_words(data, vdd, after)
    captures = timing.crossings(time, data["v(ck2)"], vdd / 2, 0)
    # A lone pulse reaches CKB0 about 1 ns into the run, while IDLE is still
    # high, and must not be taken as the cause of a capture after wake.
    rises = timing.crossings(time, data["v(ckb0)"], vdd / 2, +1)
    rises = rises[rises > after]
    if captures.size == 0:
        raise MeasureError("CK2 never moves, so no CK250 fall meets a CK2 edge")
    decided = []
    for read, value in zip(reads, words):
        nearest = int(np.argmin(np.abs(captures - read)))
        if abs(captures[nearest] - read) > 0.2e-9:
            raise MeasureError(f"the CK250 fall at {read:.4e} s meets no CK2 edge")
        word = [bool(value >> index & 1) for index in range(24)]
        for slot in range(4):
            capture = nearest - DEMUX_EDGES + slot
            if capture < 0:
                continue
            cause = np.flatnonzero(rises < captures[capture])
            if cause.size < 3:
                continue
            even = placement.symbol(rises[cause[-1] - 1], 0)
            for phase, index in ((0, even), (1, placement.symbol(rises[cause[-1] - 2], 0) + 1)):
                lo, mid, hi = (word[4 * (3 * phase + kind) + slot] for kind in range(3))
                try:
                    level = prbs.level_from_thermometer(lo, mid, hi)
                except (MeasureError, ValueError):
                    level = -1
                decided.append((index, read, level))
    return ordered(decided, "D[23:0]")


def read_words(data, vdd, after):
    """D[23:0] at every CK250 fall after a time, as 24-bit words."""
    time = data["time"]
    reads = timing.crossings(time, data["v(ck250)"], vdd / 2, -1)
    reads = reads[reads > after]
    words = np.zeros(reads.size, dtype=np.int64)
    for index in range(24):
        words |= (value_at(time, data[f"v(d{index})"], reads) > vdd / 2).astype(np.int64) << index
    return reads, words


def checker_figures(data, vdd, wake, folder):
    """D[23:0] from wake through the logic's own decode and PRBS7 checker.

    The checker needs no alignment. Its mismatches are summed over the pairs
    of words read after the wake limit, a wrong bit counted up to three
    times, as ERRORS counts them.
    """
    reads, words = read_words(data, vdd, wake)
    later, mismatches = checker_counts(words, folder)
    counted = (later >= 1) & (reads[np.maximum(later - 1, 0)] > wake + WAKE_LIMIT)
    figure("checker_errors", int(mismatches[counted].sum()))
    figure("checker_symbols", SYMBOLS_A_PAIR * int(np.count_nonzero(counted)))
    say(f"the logic's checker finds {int(mismatches[counted].sum())} mismatches in "
        f"{SYMBOLS_A_PAIR * int(np.count_nonzero(counted))} symbols after the wake limit, "
        f"{int(mismatches.sum())} in all {SYMBOLS_A_PAIR * later.size} symbols from wake")


def ordered(decided, where):
    """Decisions sorted by symbol, which must run without a gap or a repeat."""
    if not decided:
        raise MeasureError(f"no symbol reaches {where}")
    decided = sorted(decided)
    index = np.array([entry[0] for entry in decided])
    if np.any(np.diff(index) != 1):
        raise MeasureError(f"the symbols at {where} skip or repeat near symbol {index[np.flatnonzero(np.diff(index) != 1)[0]]}")
    return index, np.array([entry[1] for entry in decided]), np.array([entry[2] for entry in decided])


def bit_errors(levels, sent):
    """Bit errors of decided levels against those sent; a bubble counts as two."""
    levels, sent = np.asarray(levels), np.asarray(sent)
    usable = np.where(levels < 0, 0, levels)
    received_bits = np.asarray(prbs.bits_from_levels(usable)).reshape(-1, 2)
    sent_bits = np.asarray(prbs.bits_from_levels(sent)).reshape(-1, 2)
    wrong = np.count_nonzero(received_bits != sent_bits, axis=1)
    wrong[levels < 0] = 2
    return int(wrong.sum())


def first_crossing_after(data, net, vdd, after):
    edges = timing.crossings(data["time"], data[net], vdd / 2, +1)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"{net} never rises after {after:.4e} s")
    return edges[0]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Empyx lane at one corner")
    parser.add_argument("--plot", help="write the eye at SIG to this PNG")
    parser.add_argument("--margin-plot", help="write the model's eyes and margin against the sampling instant to this PNG")
    arguments = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SpiceError("the lane runs under the sign-off tool, which sets " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    lane = Lane(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    watch = Stopwatch()
    with Progress(folder):
        status = bench_parts(arguments, folder, vdd, corner, lane, watch)
    watch.total()
    return status


def bench_parts(arguments, folder, vdd, corner, lane, watch):
    status = 0

    # block runs, the data run after the front end, whose taps it holds; LANE_JOBS=1
    # runs them one at a time on a shared machine
    with ThreadPoolExecutor(int(os.environ.get("LANE_JOBS", "2"))) as pool:
        front_job = pool.submit(frontend_runs, lane, folder / "frontend", vdd)
        delay_job = pool.submit(clock_delay_run, lane, folder / "clock", vdd)
        front = front_job.result()
        data_job = pool.submit(run_data, lane, folder / "data", vdd, front)
        delays, prbs9_run = delay_job.result(), data_job.result()
    watch.lap("blocks")
    figure("clock_delay_ps", delays[0] * 1e12)
    figure("clock_delay_180_ps", delays[1] * 1e12)
    figure("vzero_v", front["vzero"])
    figure("dac_step_mv", front["dac_step"] * 1e3)

    # link model fitted on the data run, clock at its largest margin
    dc_levels, centre = level_means(front)
    fitted = FittedLink(front, prbs9_run)
    eyes, _, _, margins, _ = fitted.scan(0.0)
    best = int(np.argmax(margins))
    t_sample, model_eye = fitted.instants[best], eyes[best].min()
    model = LaneModel(fitted, best)
    if arguments.margin_plot:
        from model.plots import plot_margin
        plot_margin(fitted.instants, eyes, margins, t_sample, arguments.margin_plot,
                    title=f"Model at {corner}, fitted on PRBS9, to {link.PD_SPAN} UI, no offset (estimate)")
    offsets, values = fitted.cursors_at(best)
    isi, beyond = link.isi_ratios(offsets, values)
    say(f"{corner}: sampling {t_sample * 1e12:.1f} ps after a symbol starts, h0 {values[offsets == 0][0] * 1e3:.2f} mV, "
        f"fit residual {fitted.response.residual_rms[best] * 1e3:.2f} mV rms, tail joint step "
        f"{fitted.joint_step * 1e3:.3f} mV, peak-distortion eye {model_eye * 1e3:.1f} mV over {link.PD_SPAN} UI")
    figure("isi_ratio", isi - beyond)
    figure("isi_tail_ratio", beyond)
    figure("sig_outer_pos_mv", (dc_levels[3] - centre) * 1e3)
    figure("sig_outer_neg_mv", (dc_levels[0] - centre) * 1e3)

    watch.lap("model")

    # raw offsets through CAL at the working codes, which are the model's eye centres
    working = working_codes(front, model)
    turns = cal_offset_run(lane, folder / "calibration", vdd, front, working)
    raw = []
    for slicer, name in enumerate(SLICERS):
        kind = KINDS[slicer % 3]
        raw.append(offset_from_step(int(turns[slicer]), kind))
        say(f"{name} decision turns at trim step {int(turns[slicer]):+d} with CAL high, "
            f"raw offset {raw[-1] * 1e3:+.2f} mV at SIG through the trim law")
        figure(f"raw_offset_{name}_mv", raw[-1] * 1e3)
    watch.lap("calibration")

    # training by the logic on the model, with those offsets
    trained = train_on_model(folder / "training", front, model, raw)
    trims = trained["trim"]

    # The model's DAC is the string's own transfer, while the lane's lines carry
    # the preamps' load. Each trained threshold is moved to the code that gives
    # the same level on the loaded line, as adaptation would find it on silicon.
    code_word, thresholds = 0, {}
    for kind, name in enumerate(KINDS):
        trained_code = trained["code"] >> (6 * kind) & 63
        level = front["dac_centre"] + (trained_code + DAC_BOTTOM[name]) * front["dac_step"]
        code = loaded_code(front, name, level)
        code_word |= code << (6 * kind)
        thresholds[name] = loaded_threshold(front, name, code)
        say(f"threshold {name} {thresholds[name]:.4f} V, trained code {trained_code}, code {code} on the loaded line, "
            f"model eye centre {trained['centres'][kind]:.2f}")
        figure(f"code_{name}", code)
    for slicer, name in enumerate(SLICERS):
        code = trims >> (6 * slicer) & 63
        figure(f"trim_{name}", code)
        figure(f"residual_{name}_mv", trained["residual_mv"][slicer])
    figure("residual_max_mv", max(abs(value) for value in trained["residual_mv"]))
    say(f"trims 0x{trims:09X} from the logic's calibration on the model")
    watch.lap("training")

    # sampling instants, and each phase's clock placed from its own
    # A slicer meets SIG's rising and falling crossings alike in data, so its
    # aperture is the mean of its instants on the two edges, and half their
    # difference is how far either edge is sampled from its own instant.
    edge_instants, lines = aperture_run(lane, folder / "aperture", vdd, front, t_sample, code_word, trims, delays[0],
                                        jobs=int(os.environ.get("LANE_JOBS", "2")))
    watch.lap("aperture")
    for name in KINDS:
        say(f"threshold line {name} at {lines[name]:.4f} V in the aperture runs, {thresholds[name]:.4f} V in the lane")
    apertures, skew_edges = {}, 0.0
    for name in SLICERS:
        rising, falling = edge_instants[name]
        apertures[name] = (rising + falling) / 2
        skew_edges = max(skew_edges, abs(rising - falling))
        figure(f"aperture_{name}_rising_ps", rising * 1e12)
        figure(f"aperture_{name}_falling_ps", falling * 1e12)
        figure(f"aperture_{name}_ps", apertures[name] * 1e12)
    figure("aperture_edge_difference_ps", skew_edges * 1e12)
    edge, skew, placement, spreads = place_clocks(apertures, delays, t_sample)
    for phase in (0, 1):
        figure(f"aperture_spread_{180 * phase}_ps", spreads[phase] * 1e12)
    figure("aperture_spread_ps", max(spreads) * 1e12)

    # symbols
    count = int(np.ceil((T_WAKE + WAKE_LIMIT + (CHECKED + 40) * UI + 3 * WORD - T_DATA) / UI))
    symbols = np.asarray(prbs.prbs7_symbols(count))

    # transistor lane
    data, cpu = lane_run(lane, folder / "lane", vdd, symbols, edge, skew, code_word, trims)
    watch.lap("transient")
    status = max(status, lane_figures(data, vdd, symbols, placement, t_sample, model, lane.metered, thresholds,
                                      corner, folder / "checker", arguments.plot))
    watch.lap("figures")
    return status


def lane_figures(data, vdd, symbols, placement, t_sample, model, metered, thresholds, corner, folder, plot=None):
    """Every figure of the transistor lane run; 1 where the check ran too short."""
    status = 0
    first = placement.first
    wake = timing.crossings(data["time"], data["v(idle)"], vdd / 2, -1)
    if wake.size != 1:
        raise MeasureError(f"IDLE crosses VDD/2 downwards {wake.size} times, not once")
    wake = float(wake[0])

    # clocks after wake
    restart = [first_crossing_after(data, net, vdd, wake) for net in ("v(ckb0)", "v(ckb180)")]
    figure("clock_restart_0_ns", (restart[0] - wake) * 1e9)
    figure("clock_restart_180_ns", (restart[1] - wake) * 1e9)

    # wake at the slicers and on D[23:0]
    sliced, instants_at_slicers, decided = slicer_decisions(data, vdd, placement, wake)
    try:
        figure("wake_slicers_ns", bitcheck.wake_time(instants_at_slicers, decided == symbols[sliced], wake, CHECKED) * 1e9)
    except MeasureError as error:
        say(f"wake at the slicers not measured: {error}")
    index, arrivals, received = demux_decisions(data, vdd, placement, wake)
    try:
        figure("wake_ns", bitcheck.wake_time(arrivals, received == symbols[index], wake, CHECKED) * 1e9)
    except MeasureError as error:
        say(f"wake on D[23:0] not measured: {error}")
        if "needed" in str(error):
            status = 1

    # bits on D[23:0] after the wake limit
    late = arrivals > wake + WAKE_LIMIT
    if np.count_nonzero(late) < CHECKED:
        raise MeasureError(f"only {np.count_nonzero(late)} symbols reach D[23:0] after the wake limit")
    counted = index[late]
    figure("bit_errors", bit_errors(received[late], symbols[counted]))
    figure("symbols_checked", counted.size)
    _, _, searched = bitcheck.compare_symbols(received[late], CHECKED)
    say(f"{counted.size} symbols ({2 * counted.size} bits) compared on D[23:0] from symbol "
        f"{counted[0]}, aligned by the clocks; a search would align them at PRBS7 offset {searched}, "
        f"the clocks give {counted[0] % prbs.PRBS7_PERIOD}; a short run proves no low error rate")

    # the same D words through the logic
    try:
        checker_figures(data, vdd, wake, folder)
    except MeasureError as error:
        say(f"D[23:0] not checked by the logic's checker: {error}")

    # eye at SIG over the symbols of the bit count
    settled, last = int(counted[0]), int(counted[-1]) + 1
    span = symbols[settled:last]
    heights = eye.eye_heights(data["time"], data["v(sig)"], span, first + settled * UI, UI, 0.0)
    figure("eye_lo_mv", heights[0] * 1e3)
    figure("eye_mid_mv", heights[1] * 1e3)
    figure("eye_hi_mv", heights[2] * 1e3)
    eye_min = min(heights)
    figure("eye_min_mv", eye_min * 1e3)
    figure("symbols_eyed", span.size)

    # best phase of the transistor eye beside the model's, both after the transmitter's symbol boundary
    phases, scan = eye.eye_scan(data["time"], data["v(sig)"], span, first + settled * UI - UI / 2, UI)
    model_phase = t_sample - RAMP / 2
    best_phase = model_phase + (phases[int(np.argmax(scan.min(axis=1)))] - 0.5) * UI
    figure("model_phase_ps", model_phase * 1e12)
    figure("eye_best_phase_ps", best_phase * 1e12)
    figure("eye_phase_offset_ps", (best_phase - model_phase) * 1e12)

    try:
        width = eye.eye_mid_width_centred(data["time"], data["v(sig)"], span, first + settled * UI, UI)
        figure("eye_mid_width_ui", width)
    except MeasureError as error:
        say(f"middle-eye width not measured: {error}")

    # model on the same sequence
    samples = model.sequence(symbols)
    model_heights = eye_heights_from_samples(samples[settled:last], span)
    figure("eye_model_min_mv", min(model_heights) * 1e3)
    if eye_min > 0:
        figure("eye_model_error_pct", abs(min(model_heights) - eye_min) / eye_min * 100)
    else:
        say("the transistor eye is closed, so the model's agreement has no meaning and is not printed")

    # eyes at the preamp outputs
    try:
        preamp_eye_figures(data, placement, sliced, instants_at_slicers, counted, symbols,
                           first + settled * UI - UI / 2)
    except MeasureError as error:
        say(f"preamp eyes not measured: {error}")

    # capture margin
    margin = np.inf
    clock_edges = timing.crossings(data["time"], data["v(ck2)"], vdd / 2, 0)
    clock_edges = clock_edges[clock_edges > wake + 10e-9]
    for net in DEMUX_INPUTS:
        edges = timing.crossings(data["time"], data[f"v({net})"], vdd / 2, 0)
        edges = edges[edges > wake + 10e-9]
        margin = min(margin, timing.capture_margin(edges, clock_edges))
    figure("capture_margin_ps", margin * 1e12)

    # power
    idle_window = (T_DATA, wake - 0.3e-9)
    run_window = (wake + SETTLE, data["time"][-1])
    idle = energy.average_power(data["time"], -data["i(vdd)"], vdd, *idle_window)
    active = energy.average_power(data["time"], -data["i(vdd)"], vdd, *run_window)
    figure("idle_mw", idle * 1e3)
    figure("power_mw", active * 1e3)
    figure("energy_pj_per_bit", energy.energy_per_bit(active, BIT_RATE) * 1e12)
    for net in metered:
        block = net[len("vdd_"):]
        power = energy.block_power(data["time"], -data[f"i(vm_{net})"], vdd, *run_window)
        budget = BUDGET_MW.get(block)
        shared = [(names, value) for names, value in SHARED_BUDGETS if block in names]
        if budget is not None:
            note = f"budget {budget} mW"
        elif shared:
            note = f"shares {shared[0][1]} mW with {', '.join(shared[0][0])}"
        else:
            note = "no budget"
        say(f"{block:14s} {power * 1e3:7.3f} mW, {note}")
        figure(f"power_{block}_mw", power * 1e3)

    if plot:
        from model.plots import plot_eye
        plot_eye(data["time"], data["v(sig)"], first + settled * UI, UI, thresholds, plot,
                 title=f"SIG at {corner}, schematic lane, {len(span)} symbols")
    return status


def preamp_eye_figures(data, placement, sliced, instants, counted, symbols, after):
    """Eye at each preamp's output referred to SIG, beside SIG's eye at the same instants.

    The gain and delay come from a local fit of the preamp's output against
    SIG less its threshold near the crossing, in the lane's own run. For a
    ramp through the crossing a stage with one pole follows it at its full
    gain, one time constant late, so the fit finds the gain that sets the
    decisions under the lane's own common mode, loads and kickback, while
    the preamp's slewing and bandwidth still show in its eye.
    """
    where = np.searchsorted(sliced, counted)
    if np.any(where >= sliced.size) or np.any(sliced[np.minimum(where, sliced.size - 1)] != counted):
        raise MeasureError("a symbol of the bit count has no slicer decision")
    phase = counted % 2
    edges = instants[where] - np.asarray(placement.apertures)[phase]
    span = symbols[counted]
    missing = [net for net in PREAMP_OUTPUTS + [f"vth_{name}" for name in KINDS] if f"v({net})" not in data]
    if missing:
        raise MeasureError(f"the lane run holds no {', '.join(missing)}")
    shortfalls = {}
    for kind, name in enumerate(KINDS):
        positive, negative = PREAMP_OUTPUTS[2 * kind], PREAMP_OUTPUTS[2 * kind + 1]
        output = data[f"v({positive})"] - data[f"v({negative})"]
        gain, delay, correlation = eye.crossing_gain(data["time"], output, data["v(sig)"],
                                                     data[f"v(vth_{name})"], after)
        at = edges + np.array([placement.slicer_aperture(int(p), kind) for p in phase])
        at_sig, at_output = eye.referred_eye(data["time"], output, data["v(sig)"], at, span, kind, gain, delay)
        shortfalls[name] = eye.shortfall_pct(at_sig, at_output)
        say(f"preamp {name}: gain {gain:.3f} and delay {delay * 1e12:.0f} ps at its crossing "
            f"(correlation {correlation:.3f}), eye {at_output * 1e3:.1f} mV referred to SIG "
            f"against {at_sig * 1e3:.1f} mV at SIG")
        figure(f"preamp_{name}_gain", gain)
        figure(f"preamp_{name}_delay_ps", delay * 1e12)
        figure(f"eye_sig_at_{name}_mv", at_sig * 1e3)
        figure(f"eye_preamp_{name}_mv", at_output * 1e3)
        figure(f"preamp_{name}_shortfall_pct", shortfalls[name])
    worst, value = eye.largest_shortfall(shortfalls)
    say(f"largest preamp eye shortfall at {worst}")
    figure("preamp_eye_shortfall_pct", value)


def working_codes(front, model):
    """Threshold codes at the model's eye centres, where adaptation will leave them."""
    symbols = np.asarray(prbs.prbs7_symbols(3 * prbs.PRBS7_PERIOD))
    sig = model.sequence(symbols)
    sig, symbols = sig[prbs.PRBS7_PERIOD:2 * prbs.PRBS7_PERIOD], symbols[prbs.PRBS7_PERIOD:2 * prbs.PRBS7_PERIOD]
    word = 0
    for kind, name in enumerate(KINDS):
        middle = (sig[symbols == kind].max() + sig[symbols == kind + 1].min()) / 2
        word |= loaded_code(front, name, middle) << (6 * kind)
    return word


def train_on_model(folder, front, model, raw):
    """Bring-up of the logic in Icarus on the model of this corner.

    SIG at the model's sampling instant over one PRBS7 period, about VZERO,
    with the DAC step of this corner and each slicer's raw offset as the
    calibration run through CAL measured it.
    """
    period = prbs.PRBS7_PERIOD
    symbols = np.asarray(prbs.prbs7_symbols(3 * period))
    sig = model.sequence(symbols) - front["dac_centre"]
    lane_model = {"sig": sig[period:2 * period].tolist(), "levels": symbols[period:2 * period].tolist(),
                  "raw": [float(value) for value in raw], "step": front["dac_step"], "strength": TRIM_STRENGTH,
                  "trim_ratio": TRIM_RATIO, "seed": 1}
    return train(folder, lane_model)


def eye_heights_from_samples(samples, symbols):
    symbols = np.asarray(symbols)
    heights = []
    for boundary in range(3):
        above = samples[symbols > boundary]
        below = samples[symbols <= boundary]
        if above.size == 0 or below.size == 0:
            raise MeasureError("the sequence does not hold every level")
        heights.append(above.min() - below.max())
    return heights


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, MeasureError, TrainingError, ValueError) as error:
        print(f"lane: error: {error}", file=sys.stderr)
        sys.exit(1)
