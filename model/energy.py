# ==============================================================================
# energy.py  Supply power over a window and energy per bit
# ==============================================================================
import numpy as np

from model.waveform import MeasureError, check_finite, check_trace


def average_power(t, current, vdd, t_start, t_stop):
    """Mean supply power in W between t_start and t_stop, by trapezoids.

    Current drawn from the supply counts as positive. An ngspice source
    VDD vdd 0 reports i(VDD) negative when it delivers power, so pass
    -i(VDD). vdd is a number or a trace on the same time points. A negative
    mean raises, because it almost always means the sign was left as read.
    """
    t, current = check_trace(t, current, "supply current")
    if np.ndim(vdd) == 0:
        voltage = np.full_like(current, float(vdd))
    else:
        _, voltage = check_trace(t, vdd, "supply voltage")
    if not np.isfinite(t_start) or not np.isfinite(t_stop) or t_stop <= t_start:
        raise MeasureError(f"window {t_start} to {t_stop} s is empty or reversed")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data "
                           f"({t[0]:.6e} to {t[-1]:.6e} s)")

    if not np.any((t >= t_start) & (t <= t_stop)):
        raise MeasureError(f"no sample inside the window {t_start:.6e} to {t_stop:.6e} s")

    # trapezoids, window ends interpolated
    power = current * voltage
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    mean = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t_stop - t_start))
    if mean < 0:
        raise MeasureError(f"mean supply power {mean:.6e} W is negative, check the current sign")
    return mean


def energy_per_bit(power_w, bit_rate):
    """Energy in J a bit from power in W and bit rate in b/s."""
    power_w = float(check_finite([power_w], "power")[0])
    bit_rate = float(check_finite([bit_rate], "bit rate")[0])
    if bit_rate <= 0:
        raise MeasureError(f"bit rate {bit_rate} must be positive")
    if power_w < 0:
        raise MeasureError(f"power {power_w} W is negative")
    return power_w / bit_rate


def block_power(time, current, vdd, t_start, t_stop):
    """Mean power of one metered block.

    A block with no static current (the pads' ESD diodes) can read a few
    hundred pW either way, so unlike the lane's total no sign is enforced.
    """
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the power window")
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd)
