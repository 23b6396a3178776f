# ==============================================================================
# tx.py  Bench PAM4 transmitter with pads
# ==============================================================================
import math
from pathlib import Path

# ------------------------------------------------------------------------------
# Electrical values, each side
# ------------------------------------------------------------------------------
R_SOURCE    = 50.0        # ohm
C_PAD       = 150e-15     # F
SWING       = 0.400       # V, open-circuit excursion of the outer levels
COMMON_MODE = 0.6         # V
EDGE        = 60e-12      # s, 10 to 90 %
UI          = 500e-12     # s

# Gray map, (MSB, LSB) to level index counted from the lowest level
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


# ------------------------------------------------------------------------------
# Symbols and levels
# ------------------------------------------------------------------------------
def levels_from_bits(bits):
    bits = [int(bit) for bit in bits]
    if len(bits) % 2:
        raise ValueError(f"odd number of bits ({len(bits)}), two are needed a symbol")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return [GRAY[(bits[2 * k + 1], bits[2 * k])] for k in range(len(bits) // 2)]


def side_volts(symbol):
    """Open-circuit volts of the positive and negative source for one symbol."""
    if symbol not in (0, 1, 2, 3) or isinstance(symbol, bool):
        raise ValueError(f"symbol {symbol!r} is outside 0..3")
    excursion = SWING * (2 * symbol - 3) / 3
    return COMMON_MODE + excursion, COMMON_MODE - excursion


def _check_timing(ui, t_start, edge):
    if not ui > 0:
        raise ValueError(f"UI must be positive, got {ui}")
    if not edge > 0:
        raise ValueError(f"edge must be positive, got {edge}")
    ramp = edge / 0.8
    if ramp >= ui:
        raise ValueError(f"a {edge * 1e12:.0f} ps edge does not fit in a {ui * 1e12:.0f} ps UI")
    if not t_start > ramp / 2:
        raise ValueError(f"t_start ({t_start}) leaves no room for the first half edge")


# ------------------------------------------------------------------------------
# Piecewise-linear waveforms
# ------------------------------------------------------------------------------
def pwl(symbols, ui=UI, t_start=1e-9, edge=EDGE):
    """(time, volts) corners of the positive and negative source.

    Symbol k starts at t_start + k * ui. Each edge is a linear ramp centred on
    that boundary, so its 50 % point falls on it.
    """
    _check_timing(ui, t_start, edge)
    levels = [side_volts(symbol) for symbol in symbols]
    if not levels:
        raise ValueError("no symbols")
    ramp = edge / 0.8

    # Both sides rest at the common mode until the first symbol, so the
    # operating point leaves the coupling capacitors of an AC-coupled channel
    # free of any data level.
    positive = [(0.0, COMMON_MODE)]
    negative = [(0.0, COMMON_MODE)]
    previous = (COMMON_MODE, COMMON_MODE)
    for k, level in enumerate(levels):
        if level == previous:
            continue
        boundary = t_start + k * ui
        for side, wave in ((0, positive), (1, negative)):
            wave.append((boundary - ramp / 2, previous[side]))
            wave.append((boundary + ramp / 2, level[side]))
        previous = level
    return positive, negative


def tanh_spread(ramp):
    """Time constant of a tanh edge with the 10 to 90 % time of a linear ramp."""
    return 0.8 * ramp / (2 * math.atanh(0.8))


def edge_card(name, node, points):
    """Behavioural source through the levels of the corners in points.

    Each ramp between two corners becomes a tanh edge with the ramp's 50 %
    point and 10 to 90 % time. A PWL corner is a breakpoint at which ngspice
    restarts its time step from a small fraction of a picosecond, and those
    restarts, with the clocks' own, made the lane's runs about a quarter longer.
    """
    if not points:
        raise ValueError("a source needs at least one corner")
    terms = [f"{points[0][1]:.6f}"]
    for (start, low), (end, high) in zip(points, points[1:]):
        if high == low:
            continue
        if not end > start:
            raise ValueError(f"a step from {low} to {high} V at {start:.4e} s has no ramp")
        spread = tanh_spread(end - start)
        terms.append(f"{(high - low) / 2:+.6f}*(1+tanh((time-{(start + end) / 2:.6e})/{spread:.4e}))")
    return f"B{name} {node} 0 V = " + "\n+ ".join(terms)


def write_source(path, symbols, ui=UI, t_start=1e-9, edge=EDGE,
                 nodes=("TXP", "TXN"), subckt="tx_source"):
    """Write both sources with their 50 ohm resistors and pad capacitors.

    With subckt=None the elements are written bare between the given nodes.
    """
    positive, negative = pwl(symbols, ui, t_start, edge)
    node_p, node_n = nodes

    lines = [
        "* " + "=" * 78,
        f"* {Path(path).name}  Bench PAM4 transmitter, {len(symbols)} symbols",
        "* " + "=" * 78,
        "* Generated by model/tx.py.",
    ]
    if subckt:
        lines.append(f".subckt {subckt} {node_p} {node_n}")
    lines += [
        "",
        "* open-circuit sources",
        edge_card("TXP", "SRCP", positive),
        edge_card("TXN", "SRCN", negative),
        "",
        "* source resistance and pads",
        f"RTXP SRCP {node_p} {R_SOURCE:g}",
        f"RTXN SRCN {node_n} {R_SOURCE:g}",
        f"CPADP {node_p} 0 {C_PAD:g}",
        f"CPADN {node_n} 0 {C_PAD:g}",
    ]
    if subckt:
        lines += ["", f".ends {subckt}"]
    Path(path).write_text("\n".join(lines) + "\n")
