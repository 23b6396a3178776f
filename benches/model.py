# ==============================================================================
# model.py  Empyx model bench: block runs, two-part pulse, margin
# ==============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import link
from model.blocks import (HEAD_UI, OUTER_EMF, RAMP, UI, Lane, clock_delay_run, frontend_runs, level_means,
                          offset_run, pulse_run)
from model.spice import SpiceError
from model.waveform import MeasureError

OFFSET_DECK = "benches/offset.sp"


def figure(name, value):
    print(f"{name} = {value:.6g}")


def say(text):
    print(f"model: {text}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Empyx link model at one corner and sample")
    parser.add_argument("--offset-deck", default=OFFSET_DECK, help="deck that prints raw_max_mv and residual_max_mv")
    arguments = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SpiceError("the model bench runs under the sign-off tool, which sets " + ", ".join(missing))
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED") or "nominal"

    # The margin needs the residual offset of this very sample, so the bench
    # stops here rather than run the blocks without it.
    deck = root / arguments.offset_deck
    if not deck.is_file():
        raise SpiceError(f"the offset deck {arguments.offset_deck} is missing, so the margin has no residual offset")
    lane = Lane(root, header, netlist)

    # block runs, two at a time
    # The full-swing runs wait for the AC tail, because they must last 20 UI
    # past the pulse's arrival, which the channel's length moves.
    with ThreadPoolExecutor(2) as pool:
        jobs = {"front":  pool.submit(frontend_runs, lane, folder / "frontend", vdd),
                "offset": pool.submit(offset_run, root, folder / "offset", header, netlist, deck),
                "clock":  pool.submit(clock_delay_run, lane, folder / "clock", vdd)}
        front = jobs["front"].result()
        tail_time, tail = link.tail_pulse(front["tail_freq"], front["tail_transfer"], UI, RAMP)
        joint = link.arrival(tail_time, tail) + HEAD_UI * UI
        for name, polarity in (("rising", 1), ("falling", -1)):
            jobs[name] = pool.submit(pulse_run, lane, folder / name, vdd, polarity, joint + UI)
        results = {name: job.result() for name, job in jobs.items()}
    figure("model_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)

    # DC transfer, DAC and clock
    dc_levels, centre = level_means(front)
    figure("sig_outer_pos_mv", (dc_levels[3] - centre) * 1e3)
    figure("sig_outer_neg_mv", (dc_levels[0] - centre) * 1e3)
    figure("vzero_v", front["vzero"])
    figure("dac_step_mv", front["dac_step"] * 1e3)
    figure("dac_centre_mv", (front["dac_centre"] - front["vzero"]) * 1e3)
    figure("clock_delay_ps", results["clock"][0] * 1e12)
    figure("clock_delay_180_ps", results["clock"][1] * 1e12)

    # slicer offsets of this sample
    offsets = results["offset"]
    figure("raw_offset_max_mv", offsets["raw_max_mv"])
    figure("residual_offset_max_mv", offsets["residual_max_mv"])

    # two-part pulse
    head_time, rising = results["rising"]
    _, falling = results["falling"]
    head = link.outer_pulse(rising, falling, OUTER_EMF)
    time, pulse, step = link.splice(head_time, head, tail_time, tail, joint)

    # symbol levels in transmitter volts, scaled so that the outer pair matches the pulse
    levels = OUTER_EMF * (dc_levels - centre) / ((dc_levels[3] - dc_levels[0]) / 2)

    # sampling instant with the largest margin, over the whole tail
    residual = offsets["residual_max_mv"] * 1e-3
    instants, eyes, slopes, margins = link.margin_scan(time, pulse, UI, levels, residual)
    best = int(np.argmax(margins))
    widest = int(np.argmax(eyes.min(axis=1)))
    t_sample = instants[best]
    cursor, values = link.cursor_samples(time, pulse, t_sample, UI)
    main_cursor = values[cursor == 0][0]
    isi, beyond = link.isi_ratios(cursor, values)
    slope = slopes[best]
    eye_min = eyes[best].min()

    # pulse and cursors kept for reading
    early = time < joint + 20 * UI
    np.savetxt(folder / "pulse.txt", np.column_stack([time[early], pulse[early]]), fmt="%.6e",
               header="time from the pulse start (s), SIG per transmitter volt")
    np.savetxt(folder / "cursors.txt", np.column_stack([cursor, values]), fmt="%d %.6e",
               header="cursor, SIG per transmitter volt")

    say(f"{corner}, sample {sample}: sampling {(t_sample - RAMP / 2) * 1e12:.1f} ps after the transmitter's "
        f"symbol boundary, h0 {main_cursor * 1e3:.2f} mV/V, full-swing head to {joint * 1e9:.2f} ns, "
        f"splice step {step / main_cursor * 100:.2f} % of h0")
    figure("sampling_ps", (t_sample - RAMP / 2) * 1e12)
    figure("widest_eye_sampling_ps", (instants[widest] - RAMP / 2) * 1e12)
    figure("widest_eye_mv", eyes[widest].min() * 1e3)
    figure("pulse_outer_mv", OUTER_EMF * main_cursor * 1e3)
    figure("splice_step_pct", step / main_cursor * 100)

    # full swing against small signal at the same instant
    _, small = link.cursor_samples(tail_time, tail, t_sample, UI, before=0, after=1)
    figure("h0_large_small_ratio", main_cursor / small[0])
    figure("h1_shift_pct", (values[cursor == 1][0] - small[1]) / small[0] * 100)

    # peak distortion to 2,000 UI
    figure("isi_ratio", isi)
    figure("isi_127_ratio", isi - beyond)
    figure("isi_tail_ratio", beyond)
    figure("tail_eye_loss_mv", (levels[3] - levels[0]) * beyond * main_cursor * 1e3)
    figure("eye_lo_mv", eyes[best][0] * 1e3)
    figure("eye_mid_mv", eyes[best][1] * 1e3)
    figure("eye_hi_mv", eyes[best][2] * 1e3)
    figure("eye_pda_mv", eye_min * 1e3)
    figure("slope_mv_per_ps", slope * 1e-9)

    # margin at 1e-12
    figure("margin_mv", margins[best] * 1e3)
    say(f"the margin is an estimate at 1e-12 with {link.SIGMA_NOISE * 1e3:.1f} mV rms noise, "
        f"{link.SIGMA_JITTER * 1e12:.0f} ps rms jitter and Q = {link.Q_1E12}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, MeasureError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
