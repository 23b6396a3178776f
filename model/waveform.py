# ==============================================================================
# waveform.py  ngspice wrdata reader and trace checks
# ==============================================================================
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Trace checks
# ------------------------------------------------------------------------------
def check_trace(t, v, what="trace"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: time and value must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise MeasureError(f"{what}: {t.size} samples, at least 2 are needed")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError(f"{what}: NaN or infinite sample")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"{what}: time does not increase after sample {index} (t = {t[index]:.6e} s)")
    return t, v


def check_finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError(f"{what}: empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: NaN or infinite value")
    return values


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def _column_of(header, name):
    lowered = [word.lower() for word in header]
    key = name.lower()
    if key in lowered:
        return lowered.index(key)

    # a bare node name also finds its voltage, so "sig" reads v(sig)
    voltage = f"v({key})"
    if voltage in lowered:
        return lowered.index(voltage)
    raise MeasureError(f"no column {name!r}, the file holds {' '.join(header)}")


def _find_bad_row(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        row = line.split()
        if not row:
            continue
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, the header has {width}")
        try:
            [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None


def read_wrdata(path, names, scale="time"):
    """Columns of a file written by wrdata under wr_singlescale and wr_vecnames.

    Names are matched without regard to case. The result holds the scale
    ("time", or "v-sweep" for a DC sweep) and one array for each name asked
    for, under the name as given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if isinstance(names, str):
        names = [names]
    text = path.read_text()
    lines = text.splitlines()
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path}: first line is {lines[0].strip()!r}, not a header starting "
                           f"with {scale} (write with wr_singlescale and wr_vecnames)")
    columns = {name: _column_of(header, name) for name in names}

    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    try:
        data = np.loadtxt(rows, comments=None, ndmin=2)
    except ValueError as error:
        _find_bad_row(path, lines, len(header))
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        _find_bad_row(path, lines, len(header))

    if not np.all(np.isfinite(data)):
        number = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 1
        raise MeasureError(f"{path}: NaN or infinite value in data row {number}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        number = int(np.argmax(np.diff(time) <= 0)) + 2
        raise MeasureError(f"{path}: {scale} does not increase at data row {number}")

    result = {scale: time}
    for name, column in columns.items():
        result[name] = data[:, column]
    return result


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def value_at(t, v, instants):
    """Linear interpolation of v at the given instants, all inside the trace."""
    t, v = check_trace(t, v)
    scalar = np.isscalar(instants)
    instants = check_finite(np.atleast_1d(instants), "instants")
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        first = instants[np.argmax(outside)]
        raise MeasureError(f"instant {first:.6e} s lies outside the data "
                           f"({t[0]:.6e} to {t[-1]:.6e} s)")
    values = np.interp(instants, t, v)
    return float(values[0]) if scalar else values
