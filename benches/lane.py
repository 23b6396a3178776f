# ==============================================================================
# lane.py  Empyx lane bench: block runs, link model, transistor lane
# ==============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from model import bits as bitcheck
from model import energy, eye, link, prbs, timing, tx
from model.blocks import (CLOCK_EDGE, DAC_BOTTOM, EDGE, HEAD_UI, OPTIONS, OUTER_EMF, RAMP, UI, Lane, aperture_run,
                          clock_delay_run, clocks, frontend_runs, level_means, meters, pulse_run, static_inputs)
from model.slicers import I_OVER_GM, TRIM_RATIO
from model.spice import SpiceError, run_ngspice
from benches.training import TrainingError, train
from model.waveform import MeasureError, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------
BIT_RATE = 4e9

T_DATA   = 1e-9              # transmitter leaves its common mode
T_RESET  = 3e-9              # RSTB rises, divider clock still gated
T_WAKE   = 5e-9              # IDLE falls
SETTLE   = 20e-9             # symbols compared and eyes measured from here after wake
CHECKED  = 130               # symbols compared through the demuxes, at least 127
PIPELINE = 12e-9             # demux and word latency

SLICERS = [("s0lo", 0), ("s0mid", 0), ("s0hi", 0), ("s180lo", 1), ("s180mid", 1), ("s180hi", 1)]
DEMUX_INPUTS = ["r0lo", "r0mid", "r0hi", "s180lo", "s180mid", "s180hi"]
BUDGET_MW = {"rx_pad": 0.0, "cal_short": 0.0, "cg_term": 6.1, "cg_bias": 0.4, "ctle": 4.0, "mirror_diff": 2.0,
             "zero_replica": 1.5, "thr_dac": 1.0, "bias_gen": 0.5, "slicer": 1.5, "clk_buf": 1.5}
SHARED_BUDGETS = [(("clk_div", "retime_latch", "demux4"), 3.0)]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def say(text):
    print(f"lane: {text}")


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------
def lane_run(lane, folder, vdd, symbols, t_sample, clock_delay, aperture, code_word, trims=0, skew=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180",
             "padp": "padp", "padn": "padn"}
    source = folder / "tx_source.sp"
    tx.write_source(source, symbols, ui=UI, t_start=T_DATA, edge=EDGE)

    # the 0 degree slicers sample at the sampling instant of an even symbol, one aperture
    # after their clock crosses VDD/2; each transmitter edge is centred on its symbol
    # boundary, the pulse's ramp starts at 0
    first = T_DATA - RAMP / 2 + t_sample
    edge = first - aperture - clock_delay - CLOCK_EDGE / 2
    edge -= np.floor(edge / 1e-9) * 1e-9
    stop = T_WAKE + SETTLE + CHECKED * UI + PIPELINE
    internal = ["sig", "vzero", "vth_hi", "vth_mid", "vth_lo", "ck2", "ck2b", "ckb0", "ckb180"] + [net for net, _ in SLICERS]
    internal += [net for net in DEMUX_INPUTS if net not in internal]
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
VRSTB rstb_src 0 PWL(0 0 {T_RESET:.4e} 0 {T_RESET + 100e-12:.4e} {vdd})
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
    run_ngspice(deck, folder, minutes=70)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    raw = read_wrdata(folder / "lane.txt", saved)
    data = {"time": raw["time"]}
    data.update({key: raw[vector] for key, vector in probes.items()})
    return data, first, cpu


def decisions(data, first, symbols, vdd):
    """Levels decided by the slicers at each symbol, read late in each hold."""
    count = len(symbols)
    instants = first + np.arange(count) * UI + 0.8e-9
    keep = instants < data["time"][-1]
    instants = instants[keep]
    decided = np.full(instants.size, -1)
    phase = np.arange(instants.size) % 2
    for index in range(instants.size):
        values = {}
        for net, slicer_phase in SLICERS:
            if slicer_phase == phase[index]:
                kind = net.replace("s0", "").replace("s180", "")
                values[kind] = value_at(data["time"], data[f"v({net})"], [instants[index]])[0] > vdd / 2
        try:
            decided[index] = prbs.level_from_thermometer(values["lo"], values["mid"], values["hi"])
        except (MeasureError, ValueError):
            decided[index] = -1
    return decided


def demux_symbols(data, vdd, start):
    """Symbols as the logic takes them: D[23:0] on each falling edge of CK250."""
    falling = timing.crossings(data["time"], data["v(ck250)"], vdd / 2, -1)
    falling = falling[falling > start]
    received = []
    for instant in falling:
        word = [value_at(data["time"], data[f"v(d{index})"], [instant])[0] > vdd / 2 for index in range(24)]
        for slot in range(4):
            for phase in (0, 1):
                lo, mid, hi = (word[4 * (3 * phase + kind) + slot] for kind in range(3))
                try:
                    received.append(prbs.level_from_thermometer(lo, mid, hi))
                except (MeasureError, ValueError):
                    received.append(-1)
    return np.array(received)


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
    started = clock.time()

    # block runs
    # The full-swing runs wait for the AC tail, because they must last 20 UI
    # past the pulse's arrival, which the channel's length moves.
    with ThreadPoolExecutor(2) as pool:
        front_job = pool.submit(frontend_runs, lane, folder / "frontend", vdd)
        delay_job = pool.submit(clock_delay_run, lane, folder / "clock", vdd)
        front = front_job.result()
        tail_time, tail = link.tail_pulse(front["tail_freq"], front["tail_transfer"], UI, RAMP)
        joint = link.arrival(tail_time, tail) + HEAD_UI * UI
        pulse_jobs = [pool.submit(pulse_run, lane, folder / name, vdd, polarity, joint + UI)
                      for name, polarity in (("rising", 1), ("falling", -1))]
        delay = delay_job.result()
        (head_time, rising), (_, falling) = (job.result() for job in pulse_jobs)
    delay, delay_180 = delay
    figure("clock_delay_ps", delay * 1e12)
    figure("clock_delay_180_ps", delay_180 * 1e12)
    figure("vzero_v", front["vzero"])
    figure("dac_step_mv", front["dac_step"] * 1e3)

    # link model on the full-swing pulse, clock at its largest margin
    dc_levels, centre = level_means(front)
    levels = OUTER_EMF * (dc_levels - centre) / ((dc_levels[3] - dc_levels[0]) / 2)
    head = link.outer_pulse(rising, falling, OUTER_EMF)
    pulse_time, pulse, step = link.splice(head_time, head, tail_time, tail, joint)
    instants, eyes, _, margins = link.margin_scan(pulse_time, pulse, UI, levels, 0.0)
    best = int(np.argmax(margins))
    t_sample, model_eye = instants[best], eyes[best].min()
    if arguments.margin_plot:
        from model.plots import plot_margin
        plot_margin(instants, eyes, margins, t_sample, arguments.margin_plot,
                    title=f"Model at {corner}, full-swing pulse to {link.WHOLE_TAIL} UI, no offset (estimate)")
    offsets, values = link.cursor_samples(pulse_time, pulse, t_sample, UI)
    main_cursor = values[offsets == 0][0]
    isi, beyond = link.isi_ratios(offsets, values)
    say(f"{corner}: sampling {t_sample * 1e12:.1f} ps after a symbol starts, h0 {main_cursor * 1e3:.2f} mV/V "
        f"at full swing, splice step {step / main_cursor * 100:.2f} % of h0, peak-distortion eye "
        f"{model_eye * 1e3:.1f} mV over {link.WHOLE_TAIL} UI")
    figure("isi_ratio", isi)
    figure("isi_tail_ratio", beyond)
    figure("sig_outer_pos_mv", (dc_levels[3] - centre) * 1e3)
    figure("sig_outer_neg_mv", (dc_levels[0] - centre) * 1e3)

    # training by the logic on the model
    trained = train_on_model(folder / "training", front, offsets, values, levels, centre)
    code_word, trims = trained["code"], trained["trim"]
    thresholds, codes = {}, {}
    for kind, name in enumerate(("lo", "mid", "hi")):
        code = code_word >> (6 * kind) & 63
        codes[name] = code
        thresholds[name] = front["dac_centre"] + (code + DAC_BOTTOM[name]) * front["dac_step"]
        say(f"threshold {name} {thresholds[name]:.4f} V, trained code {code}, model eye centre "
            f"{trained['centres'][kind]:.2f}")
        figure(f"code_{name}", code)
    say(f"trims 0x{trims:09X} from the logic's calibration on the model, residuals "
        + ", ".join(f"{value:+.2f}" for value in trained["residual_mv"]) + " mV")

    # slicer sampling instant after the clock edge, placed at the model's phase
    instants = aperture_run(lane, folder / "aperture", vdd, thresholds, delay)
    for name in ("lo", "mid", "hi"):
        figure(f"aperture_{name}_ps", instants[name] * 1e12)
    sampling = float(np.mean(list(instants.values())))

    # symbols
    wake_symbols = int(np.ceil((T_WAKE - T_DATA + SETTLE) / UI))
    count = wake_symbols + CHECKED + int(np.ceil(PIPELINE / UI)) + 8
    symbols = prbs.prbs7_symbols(count)

    # transistor lane
    data, first, cpu = lane_run(lane, folder / "lane", vdd, symbols, t_sample, delay, sampling, code_word, trims,
                                skew=delay - delay_180)
    figure("lane_cpu_s", cpu)

    # eye at SIG over the settled part
    settled = int(np.ceil((T_WAKE + SETTLE - first) / UI))
    last = int((data["time"][-1] - first) / UI) - 1
    span = symbols[settled:last]
    heights = eye.eye_heights(data["time"], data["v(sig)"], span, first + settled * UI, UI, 0.0)
    figure("eye_lo_mv", heights[0] * 1e3)
    figure("eye_mid_mv", heights[1] * 1e3)
    figure("eye_hi_mv", heights[2] * 1e3)
    eye_min = min(heights)
    figure("eye_min_mv", eye_min * 1e3)

    # best phase of the transistor eye beside the model's, both after the transmitter's symbol boundary
    phases, scan = eye.eye_scan(data["time"], data["v(sig)"], span, first + settled * UI - UI / 2, UI)
    model_phase = t_sample - RAMP / 2
    best_phase = model_phase + (phases[int(np.argmax(scan.min(axis=1)))] - 0.5) * UI
    figure("model_phase_ps", model_phase * 1e12)
    figure("eye_best_phase_ps", best_phase * 1e12)
    figure("eye_phase_offset_ps", (best_phase - model_phase) * 1e12)

    # the scan window is one UI, so centre it on the middle eye's own widest phase
    middle = first + settled * UI - UI / 2 + phases[int(np.argmax(scan[:, 1]))] * UI
    try:
        width = eye.eye_mid_width(data["time"], data["v(sig)"], span, middle - UI / 2, UI)
        figure("eye_mid_width_ui", width)
    except MeasureError as error:
        say(f"middle-eye width not measured: {error}")

    # model on the same sequence
    samples = centre + link.sequence_samples(levels[np.asarray(symbols)], offsets, values)
    model_heights = eye_heights_from_samples(samples[settled:last], span)
    figure("eye_model_min_mv", min(model_heights) * 1e3)
    if eye_min > 0:
        figure("eye_model_error_pct", abs(min(model_heights) - eye_min) / eye_min * 100)
    else:
        say("the transistor eye is closed, so the model's agreement has no meaning and is not printed")

    # wake
    decided = decisions(data, first, symbols, vdd)
    correct = decided == np.asarray(symbols[:decided.size])
    awake = int(np.ceil((T_WAKE - first) / UI))
    good = bitcheck.first_good_index(correct[awake:])
    if good is None:
        say("the slicers never settle to correct decisions after wake")
    else:
        figure("wake_ns", (first + (awake + good) * UI - T_WAKE) * 1e9)

    # bits through the demuxes
    received = demux_symbols(data, vdd, T_WAKE + SETTLE + 8e-9)
    errors, compared, offset = bitcheck.compare_symbols(received, CHECKED)
    figure("bit_errors", errors)
    figure("symbols_checked", compared)
    say(f"{compared} symbols ({2 * compared} bits) compared through the demuxes, aligned at symbol {offset}; "
        "a short run proves no low error rate")

    # capture margin
    margin = np.inf
    clock_edges = np.concatenate([timing.crossings(data["time"], data["v(ck2)"], vdd / 2, 0)])
    clock_edges = clock_edges[clock_edges > T_WAKE + 10e-9]
    for net in DEMUX_INPUTS:
        edges = timing.crossings(data["time"], data[f"v({net})"], vdd / 2, 0)
        edges = edges[edges > T_WAKE + 10e-9]
        margin = min(margin, timing.capture_margin(edges, clock_edges))
    figure("capture_margin_ps", margin * 1e12)

    # power
    idle_window = (T_RESET + 0.5e-9, T_WAKE - 0.3e-9)
    run_window = (T_WAKE + SETTLE, data["time"][-1])
    idle = energy.average_power(data["time"], -data["i(vdd)"], vdd, *idle_window)
    active = energy.average_power(data["time"], -data["i(vdd)"], vdd, *run_window)
    figure("idle_mw", idle * 1e3)
    figure("power_mw", active * 1e3)
    figure("energy_pj_per_bit", energy.energy_per_bit(active, BIT_RATE) * 1e12)
    for net in lane.metered:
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
        say(f"{block:13s} {power * 1e3:7.3f} mW, {note}")
        figure(f"power_{block}_mw", power * 1e3)

    if arguments.plot:
        from model.plots import plot_eye
        plot_eye(data["time"], data["v(sig)"], first + settled * UI, UI, thresholds, arguments.plot,
                 title=f"SIG at {corner}, schematic lane, {len(span)} symbols")
    say(f"wall {clock.time() - started:.0f} s")
    return 0


def train_on_model(folder, front, offsets, values, levels, centre):
    """Bring-up of the logic in Icarus on the model of this corner.

    SIG at the model's sampling instant over one PRBS7 period, about VZERO,
    with the DAC step of this corner. The schematic slicers have no mismatch,
    so the model's raw offsets are zero and calibration sets each trim within
    an LSB of zero.
    """
    period = prbs.PRBS7_PERIOD
    symbols = np.asarray(prbs.prbs7_symbols(3 * period))
    sig = centre + link.sequence_samples(levels[symbols], offsets, values) - front["dac_centre"]
    lane_model = {"sig": sig[period:2 * period].tolist(), "levels": symbols[period:2 * period].tolist(),
                  "raw": [0.0] * 6, "step": front["dac_step"], "i_over_gm": I_OVER_GM, "trim_ratio": TRIM_RATIO,
                  "seed": 1}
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
