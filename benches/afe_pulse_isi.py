# ==============================================================================
# afe_pulse_isi.py  ISI sum of the small-signal pulse at SIG
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from model.link import peak_distortion_eye
from model.waveform import MeasureError, check_trace, read_wrdata, value_at

UI        = 500e-12
T_LAUNCH  = 2e-9          # s, pulse edge at the transmitter
BEFORE    = 3             # pre-cursors counted
AFTER     = 127           # post-cursors counted, one PRBS7 period
NEAR      = 12            # post-cursors of the near part
AMPLITUDE = 10.0          # outer level over the pulse's own level
PHASES    = 101


# ------------------------------------------------------------------------------
# Cursors and ISI
# ------------------------------------------------------------------------------
def pulse_cursors(time, sig, t_sample, ui=UI, before=BEFORE, after=AFTER, t_launch=T_LAUNCH):
    """Cursors h_k at t_sample + k ui, less SIG's level at launch."""
    time, sig = check_trace(time, sig, "SIG")
    base = value_at(time, sig, t_launch)
    offsets = np.arange(-before, after + 1)
    return offsets, value_at(time, sig, t_sample + offsets * ui) - base


def isi_ratio(offsets, values, beyond=None):
    """Sum of |h_k| over k != 0, or over k > beyond alone, against h_0."""
    main = values[offsets == 0][0]
    if not main > 0:
        raise MeasureError(f"main cursor {main:.4e} V is not positive")
    counted = offsets != 0 if beyond is None else offsets > beyond
    return float(np.sum(np.abs(values[counted])) / main)


def least_isi(time, sig, ui=UI, phases=PHASES, **span):
    """Sampling instant within half a UI of the peak with the least ISI ratio."""
    time, sig = check_trace(time, sig, "SIG")
    after = span.get("after", AFTER)
    if time[-1] < time[np.argmax(sig)] + (after + 0.5) * ui:
        raise MeasureError(f"SIG ends at {time[-1]:.4e} s, before post-cursor {after}")
    peak = time[np.argmax(sig)]
    best = None
    for t_sample in np.linspace(peak - 0.5 * ui, peak + 0.5 * ui, phases):
        offsets, values = pulse_cursors(time, sig, t_sample, ui, **span)
        ratio = isi_ratio(offsets, values)
        if best is None or ratio < best[0]:
            best = (ratio, t_sample, offsets, values)
    return best


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(path):
    data = read_wrdata(path, ["sig"])
    ratio, t_sample, offsets, values = least_isi(data["time"], data["sig"])
    main = values[offsets == 0][0]
    eye = peak_distortion_eye(main, values[offsets != 0], AMPLITUDE)
    return {
        "isi_ratio": ratio,
        "isi_tail_ratio": isi_ratio(offsets, values, beyond=NEAR),
        "isi_t_sample_ns": t_sample * 1e9,
        "eye_pd_mv": eye * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder / "pulse_small.txt")
    except MeasureError as error:
        print(f"afe_pulse_isi: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
