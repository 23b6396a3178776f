# ==============================================================================
# demux_check.py  Demux order, capture margin and decision times
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from model import prbs
from model.timing import capture_margin, crossings
from model.waveform import MeasureError, read_wrdata, value_at

PERIOD     = 1e-9
FIRST_BIT  = 6               # clock cycle at which the sources launch the first bit
BITS       = 60
CK0_SOURCE = 0.265e-9        # middle of the first CK0 source edge
SETTLED    = 10e-9           # margins are read from here on
LATENCIES  = range(3, 12)
STREAMS    = {"a": (0, "early"), "b": (0, "late"), "c": (1, "early"), "d": (1, "late")}


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def decision_delays(time, clock, data, level):
    """Time from the last clock rise to each change of data."""
    rises = crossings(time, clock, level, +1)
    changes = crossings(time, data, level, 0)
    delays = []
    for change in changes:
        before = rises[rises < change]
        if before.size:
            delays.append(change - before[-1])
    if not delays:
        raise MeasureError("no data change follows a clock rise")
    return np.array(delays)


def order_latency(reads, q_bits, first_launch, pattern, latencies=LATENCIES, least=16):
    """The one latency L, in clock cycles, at which Q(i) read at each CK4 fall
    holds the bit launched L - i cycles before the read's own cycle.

    Raises when no latency or more than one agrees with every bit compared.
    """
    reads = np.asarray(reads, dtype=float)
    q_bits = np.asarray(q_bits)
    pattern = np.asarray(pattern)
    if reads.ndim != 1 or q_bits.shape != (reads.size, 4):
        raise MeasureError(f"{q_bits.shape} output bits for {reads.size} reads of four outputs")
    if pattern.ndim != 1 or pattern.size == 0:
        raise MeasureError("the launched pattern is empty")
    cycles = np.floor((reads - first_launch) / PERIOD + 1e-6).astype(int)
    agreeing = []
    for latency in latencies:
        compared, wrong = 0, 0
        for read, cycle in enumerate(cycles):
            for slot in range(4):
                bit = cycle - (latency - slot)
                if 0 <= bit < pattern.size:
                    compared += 1
                    wrong += int(q_bits[read, slot] != pattern[bit])
        if compared >= least and wrong == 0:
            agreeing.append(latency)
    if len(agreeing) != 1:
        raise MeasureError(f"latencies {agreeing} agree with every bit, not exactly one")
    return agreeing[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(ckb0)", "v(ckb180)", "v(ck2)", "v(ck4)"] + [f"v(d{s})" for s in STREAMS] + [f"v(r{s})" for s in STREAMS]
    names += [f"v(q{s}{slot})" for s in STREAMS for slot in range(4)]
    data = read_wrdata(folder / "demux.txt", names)
    time, half = data["time"], vdd / 2
    pattern = np.asarray(prbs.prbs7(BITS))

    # decision times behind clk_buf
    delays = {}
    for stream, (phase, kind) in STREAMS.items():
        clock = data["v(ckb0)"] if phase == 0 else data["v(ckb180)"]
        delays[stream] = decision_delays(time, clock, data[f"v(d{stream})"], half)
    early = min(delays["a"].min(), delays["c"].min())
    late = max(delays["b"].max(), delays["d"].max())

    # capture margin at the demux inputs
    captures = crossings(time, data["v(ck2)"], half, 0)
    captures = captures[captures > SETTLED]
    margin = min(capture_margin(edges[edges > SETTLED], captures)
                 for edges in (crossings(time, data[f"v(r{s})"], half, 0) for s in STREAMS))
    rises = crossings(time, data["v(ckb0)"], half, +1)
    divider = max(edge - rises[rises < edge][-1] for edge in captures)

    # order through the demuxes
    reads = crossings(time, data["v(ck4)"], half, -1)
    reads = reads[reads > SETTLED]
    latency = {}
    for stream, (phase, kind) in STREAMS.items():
        clock = data["v(ckb0)"] if phase == 0 else data["v(ckb180)"]
        edges = crossings(time, clock, half, +1)
        target = CK0_SOURCE + (FIRST_BIT + phase / 2) * PERIOD
        first = edges[np.argmin(np.abs(edges - target - 0.1e-9))]
        q_bits = np.array([[value_at(time, data[f"v(q{stream}{slot})"], read) > half for slot in range(4)]
                           for read in reads]).astype(int)
        try:
            latency[stream] = order_latency(reads, q_bits, first, pattern)
        except MeasureError as error:
            print(f"demux: stream {stream} ({180 * phase} degrees, {kind}): {error}")
    both = {phase: {latency.get(s) for s, (p, _) in STREAMS.items() if p == phase} for phase in (0, 1)}
    order_ok = len(latency) == len(STREAMS) and all(len(values) == 1 for values in both.values())

    print(f"order_ok = {int(order_ok)}")
    if order_ok:
        print(f"order_latency_0_cycles = {both[0].pop()}")
        print(f"order_latency_180_cycles = {both[1].pop()}")
    print(f"groups_checked = {reads.size}")
    print(f"capture_margin_ps = {margin * 1e12:.2f}")
    print(f"decision_early_ps = {early * 1e12:.2f}")
    print(f"decision_late_ps = {late * 1e12:.2f}")
    print(f"divider_delay_ps = {divider * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"demux: error: {error}", file=sys.stderr)
        sys.exit(1)
