# ==============================================================================
# plots.py  Eye diagram of a lane waveform
# ==============================================================================
import numpy as np

from model.waveform import MeasureError


def plot_eye(time, voltage, t_first, ui, thresholds, path, title=""):
    """Fold the waveform over two UI centred on the sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = np.asarray(time)
    voltage = np.asarray(voltage)
    offset = np.linspace(-ui, ui, 101)
    count = int((time[-1] - ui - t_first) / ui)
    if count < 8 or t_first - ui < time[0]:
        raise MeasureError("too little waveform around the sampling instants to draw an eye")
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for index in range(count):
        segment = np.interp(t_first + index * ui + offset, time, voltage)
        axes.plot(offset * 1e12, segment * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    for name, value in thresholds.items():
        axes.axhline(value * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
        axes.text(ui * 1e12 * 0.98, value * 1e3, name.upper(), color="tab:red", fontsize=7, ha="right", va="bottom")
    axes.axvline(0.0, color="gray", linewidth=0.6)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("SIG (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_margin(instants, eyes, margins, t_sample, path, title=""):
    """Peak-distortion eyes and vertical margin against the sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    instants = np.asarray(instants, dtype=float)
    eyes = np.asarray(eyes, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if instants.ndim != 1 or instants.size < 2 or eyes.shape != (instants.size, 3) or margins.shape != instants.shape:
        raise MeasureError("the margin scan needs three eyes and one margin at each instant")
    if not (np.all(np.isfinite(eyes)) and np.all(np.isfinite(margins))):
        raise MeasureError("the margin scan holds a value that is not a number")
    shift = (instants - t_sample) * 1e12
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for index, name in enumerate(("LO", "MID", "HI")):
        axes.plot(shift, eyes[:, index] * 1e3, linewidth=1.0, label=f"{name} eye")
    axes.plot(shift, margins * 1e3, color="black", linewidth=1.2, label="margin at 1e-12")
    axes.axhline(0.0, color="gray", linewidth=0.6)
    axes.axvline(0.0, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlabel("sampling instant from the chosen one (ps)")
    axes.set_ylabel("mV")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
