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
