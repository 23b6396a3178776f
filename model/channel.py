# ==============================================================================
# channel.py  Stripline pair, connector and AC coupling
# ==============================================================================
from pathlib import Path

import numpy as np
import skrf

from model import tx

# ------------------------------------------------------------------------------
# Line geometry and coupling
# ------------------------------------------------------------------------------
# The line is kept at 400 ps so that the ladder stays small. Its 7 dB at 1 GHz
# then needs far more resistance per metre than copper stripline has, and the
# impedance rises below a few GHz (about 134 ohm differential at 1 GHz).
LENGTH    = 0.060          # m
EPSILON_R = 4.0
Z_ODD     = 50.0           # ohm, at high frequency
COUPLING  = 0.10           # Lm / L and Cm / (Cg + Cm)
SECTIONS  = 128            # 3.1 ps each

SPEED_OF_LIGHT = 299_792_458.0

# ------------------------------------------------------------------------------
# Conductor loss
# ------------------------------------------------------------------------------
# The skin resistance is R_SKIN * sqrt(f / 1 GHz), built from one R-L branch a
# decade. The weights come from a least-squares fit over 10 MHz to 10 GHz and
# stay within 5 % of the square root there.
R_DC         = 25.0        # ohm/m
R_SKIN       = 1590.0      # ohm/m at 1 GHz
SKIN_CORNERS = np.array([6.3e6, 6.3e7, 6.3e8, 6.3e9])
SKIN_WEIGHTS = np.array([0.1288, 0.2451, 0.8343, 2.7137])

# ------------------------------------------------------------------------------
# Dielectric loss
# ------------------------------------------------------------------------------
# Three series R-C branches hold the loss tangent of the differential mode
# within 15 % of TAN_DELTA over 10 MHz to 10 GHz.
TAN_DELTA          = 0.02
DIELECTRIC_CORNERS = np.array([1.6e7, 3.2e8, 6.3e9])
DIELECTRIC_WEIGHTS = np.array([1.987, 1.888, 1.979])

# ------------------------------------------------------------------------------
# Connector and coupling capacitors, each pin
# ------------------------------------------------------------------------------
L_CONNECTOR = 1.0e-9       # H, split either side of its capacitance
C_CONNECTOR = 0.35e-12     # F
C_COUPLING  = 100e-9       # F, at the receive end


# ------------------------------------------------------------------------------
# Per-unit-length values
# ------------------------------------------------------------------------------
DELAY_PER_METRE = np.sqrt(EPSILON_R) / SPEED_OF_LIGHT
L_EXTERNAL      = DELAY_PER_METRE * Z_ODD / (1 - COUPLING)
L_MUTUAL        = COUPLING * L_EXTERNAL
C_ODD           = DELAY_PER_METRE / Z_ODD
C_MUTUAL        = C_ODD * COUPLING / (1 + COUPLING)

R_BRANCH = R_SKIN * SKIN_WEIGHTS
L_BRANCH = R_BRANCH / (2 * np.pi * SKIN_CORNERS)
C_BRANCH = TAN_DELTA * C_ODD * DIELECTRIC_WEIGHTS
G_BRANCH = 2 * np.pi * DIELECTRIC_CORNERS * C_BRANCH      # 1 / series resistance

# Ground capacitance at high frequency, chosen so that the differential mode
# has exactly C_ODD at 1 GHz once the dielectric branches are counted.
C_GROUND = (C_ODD - 2 * C_MUTUAL
            - np.sum(C_BRANCH / (1 + (1e9 / DIELECTRIC_CORNERS) ** 2)))


def _column(freq):
    return np.atleast_1d(np.asarray(freq, dtype=float))[:, None]


def _pair(self_term, mutual_term):
    matrix = np.empty((len(self_term), 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = self_term
    matrix[:, 0, 1] = matrix[:, 1, 0] = mutual_term
    return matrix


def resistance(freq):
    x = _column(freq) / SKIN_CORNERS
    return R_DC + np.sum(R_BRANCH * x**2 / (1 + x**2), axis=1)


def inductance(freq):
    """Self inductance of one line, external plus internal."""
    x = _column(freq) / SKIN_CORNERS
    return L_EXTERNAL + np.sum(L_BRANCH / (1 + x**2), axis=1)


def conductance(freq):
    x = _column(freq) / DIELECTRIC_CORNERS
    omega = 2 * np.pi * _column(freq)
    return np.sum(omega * C_BRANCH * x / (1 + x**2), axis=1)


def capacitance(freq):
    """Capacitance of one line to ground."""
    x = _column(freq) / DIELECTRIC_CORNERS
    return C_GROUND + np.sum(C_BRANCH / (1 + x**2), axis=1)


def rlgc(freq):
    """Series impedance and shunt admittance matrices per metre, shape (n, 2, 2)."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    z_self = resistance(freq) + 1j * omega * inductance(freq)
    z_mutual = 1j * omega * L_MUTUAL
    y_self = conductance(freq) + 1j * omega * (capacitance(freq) + C_MUTUAL)
    y_mutual = -1j * omega * C_MUTUAL
    return _pair(z_self, z_mutual), _pair(y_self, y_mutual)


# ------------------------------------------------------------------------------
# ABCD cascade
# ------------------------------------------------------------------------------
def _series(z):
    abcd = np.zeros((len(z), 4, 4), dtype=complex)
    abcd[:, 0:2, 0:2] = abcd[:, 2:4, 2:4] = np.eye(2)
    abcd[:, 0:2, 2:4] = z
    return abcd


def _shunt(y):
    abcd = np.zeros((len(y), 4, 4), dtype=complex)
    abcd[:, 0:2, 0:2] = abcd[:, 2:4, 2:4] = np.eye(2)
    abcd[:, 2:4, 0:2] = y
    return abcd


def _diagonal(value):
    return _pair(value, np.zeros_like(value))


def channel_abcd(freq, ac_coupled=True):
    """4-port ABCD from (TXP, TXN) to (RXP, RXN), shape (n, 4, 4)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * np.pi * freq
    step = LENGTH / SECTIONS

    z, y = rlgc(freq)
    section = _series(z * step) @ _shunt(y * step)
    line = np.linalg.matrix_power(section, SECTIONS)

    half_connector = _series(_diagonal(s * L_CONNECTOR / 2))
    connector = half_connector @ _shunt(_diagonal(s * C_CONNECTOR)) @ half_connector

    total = line @ connector
    if ac_coupled:
        total = total @ _series(_diagonal(1 / (s * C_COUPLING)))
    return total


def differential_abcd(abcd):
    """Differential-mode 2-port of a symmetric pair (Vd = Vp - Vn, Id = (Ip - In) / 2)."""
    a = abcd[:, 0, 0] - abcd[:, 0, 1]
    b = 2 * (abcd[:, 0, 2] - abcd[:, 0, 3])
    c = (abcd[:, 2, 0] - abcd[:, 2, 1]) / 2
    d = abcd[:, 2, 2] - abcd[:, 2, 3]
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


# ------------------------------------------------------------------------------
# Mixed-mode S-parameters
# ------------------------------------------------------------------------------
def network(freq):
    """Single-ended 4-port, ports TXP, TXN, RXP, RXN, 50 ohm reference."""
    abcd = channel_abcd(freq)
    a, b = abcd[:, 0:2, 0:2], abcd[:, 0:2, 2:4]
    c, d = abcd[:, 2:4, 0:2], abcd[:, 2:4, 2:4]

    # ABCD counts the output current leaving port 2, Z counts it entering
    c_inverse = np.linalg.inv(c)
    z = np.empty_like(abcd)
    z[:, 0:2, 0:2] = a @ c_inverse
    z[:, 0:2, 2:4] = a @ c_inverse @ d - b
    z[:, 2:4, 0:2] = c_inverse
    z[:, 2:4, 2:4] = c_inverse @ d

    frequency = skrf.Frequency.from_f(np.atleast_1d(freq), unit="Hz")
    return skrf.Network(frequency=frequency, z=z, z0=50.0, name="channel")


def sdd21(freq):
    mixed = network(freq).copy()
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def insertion_loss_db(freq):
    return -20 * np.log10(np.abs(sdd21(freq)))


def differential_impedance(freq):
    z, y = rlgc(freq)
    z_odd = z[:, 0, 0] - z[:, 0, 1]
    y_odd = y[:, 0, 0] - y[:, 0, 1]
    return 2 * np.sqrt(z_odd / y_odd)


# ------------------------------------------------------------------------------
# Transmitter to receiver pads
# ------------------------------------------------------------------------------
def transfer(freq, load_ohm=100.0, load_cap=200e-15, ac_coupled=True):
    """Differential volts at the receiver pads over differential open-circuit volts."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * np.pi * freq
    ones, zeros = np.ones_like(s), np.zeros_like(s)

    source = np.stack([np.stack([ones, 2 * tx.R_SOURCE * ones], -1),
                       np.stack([zeros, ones], -1)], -2)
    tx_pads = np.stack([np.stack([ones, zeros], -1),
                        np.stack([s * tx.C_PAD / 2, ones], -1)], -2)
    total = source @ tx_pads @ differential_abcd(channel_abcd(freq, ac_coupled))

    y_load = 1 / load_ohm + s * load_cap / 2
    return 1 / (total[:, 0, 0] + total[:, 0, 1] * y_load)


def pulse_response(ui, dt, edge=tx.EDGE, t_start=0.0, duration=20e-9,
                   load_ohm=100.0, load_cap=200e-15):
    """Response at the receiver pads to a 1 V differential open-circuit pulse.

    The pulse has linear edges (edge is 10 to 90 %) and its 50 % points at
    t_start and t_start + ui. Returns (time, volts) sampled every dt.
    """
    if not ui > 0 or not dt > 0 or not edge > 0:
        raise ValueError("ui, dt and edge must be positive")
    count = int(round(duration / dt))
    freq = np.fft.rfftfreq(count, dt)
    ramp = edge / 0.8

    pulse = (ui * np.sinc(freq * ui) * np.sinc(freq * ramp)
             * np.exp(-2j * np.pi * freq * (t_start + ui / 2)))

    # The coupling capacitors block DC, but their corner (about 16 kHz) lies far
    # below the first bin, so the DC bin takes the gain with them shorted. A
    # zero there would offset the whole window by the pulse area over duration.
    gain = np.empty_like(pulse)
    gain[0] = transfer(0.0, load_ohm, load_cap, ac_coupled=False)[0]
    with np.errstate(over="ignore", invalid="ignore"):
        gain[1:] = transfer(freq[1:], load_ohm, load_cap)

    # Far above the ladder cutoff (about 100 GHz) the cascade overflows. The
    # true gain there is hundreds of dB down, so those bins are set to zero.
    gain[~np.isfinite(gain)] = 0.0

    volts = np.fft.irfft(pulse * gain, count) / dt
    return np.arange(count) * dt, volts


# ------------------------------------------------------------------------------
# Ladder netlist
# ------------------------------------------------------------------------------
def _card(name, node_a, node_b, value):
    text = value if isinstance(value, str) else f"{value:.6e}"
    return f"{name:<7}{node_a:<6}{node_b:<6}{text}"


def _section_lines():
    step = LENGTH / SECTIONS
    lines = [".subckt channel_section AP AN BP BN", ""]
    for side in ("P", "N"):
        lines += [
            f"* series arm, line {side}",
            _card(f"RDC{side}", f"A{side}", f"D{side}", R_DC * step),
            _card(f"LEX{side}", f"D{side}", f"S{side}0", L_EXTERNAL * step),
        ]
        for k, (r_branch, l_branch) in enumerate(zip(R_BRANCH, L_BRANCH), 1):
            start = f"S{side}{k - 1}"
            end = f"B{side}" if k == len(R_BRANCH) else f"S{side}{k}"
            lines += [
                _card(f"RS{k}{side}", start, end, r_branch * step),
                _card(f"LS{k}{side}", start, end, l_branch * step),
            ]
        lines += [
            "",
            f"* shunt arm, line {side}",
            _card(f"CG{side}", f"B{side}", "0", C_GROUND * step),
        ]
        for k, (c_branch, g_branch) in enumerate(zip(C_BRANCH, G_BRANCH), 1):
            lines += [
                _card(f"RD{k}{side}", f"B{side}", f"E{side}{k}", 1 / (g_branch * step)),
                _card(f"CD{k}{side}", f"E{side}{k}", "0", c_branch * step),
            ]
        lines.append("")
    lines += [
        "* coupling",
        _card("CM", "BP", "BN", C_MUTUAL * step),
        _card("KM", "LEXP", "LEXN", f"{COUPLING:.6f}"),
        "",
        ".ends channel_section",
    ]
    return lines


def ladder_text(name="channel.sp"):
    rule = "* " + "=" * 78
    lines = [
        rule,
        f"* {name}  Stripline pair, connector and AC coupling",
        rule,
        "* Generated by model/channel.py (python3 -m model.channel). Edit the model",
        "* and regenerate rather than editing this file.",
        "",
        "* " + "-" * 78,
        f"* One section, {LENGTH / SECTIONS * 1e6:.0f} um of line",
        "* " + "-" * 78,
    ]
    lines += _section_lines()
    lines += [
        "",
        "* " + "-" * 78,
        f"* Channel, {SECTIONS} sections, connector and coupling capacitors",
        "* " + "-" * 78,
        ".subckt channel TXP TXN RXP RXN",
        "",
        "* line",
    ]
    previous = ("TXP", "TXN")
    for k in range(1, SECTIONS + 1):
        node = (f"P{k:03d}", f"N{k:03d}")
        lines.append(f"X{k:03d} {previous[0]} {previous[1]} {node[0]} {node[1]} channel_section")
        previous = node
    lines += [
        "",
        "* connector",
        _card("LCON1P", previous[0], "CONP", L_CONNECTOR / 2),
        _card("LCON1N", previous[1], "CONN", L_CONNECTOR / 2),
        _card("CCONP", "CONP", "0", C_CONNECTOR),
        _card("CCONN", "CONN", "0", C_CONNECTOR),
        _card("LCON2P", "CONP", "PINP", L_CONNECTOR / 2),
        _card("LCON2N", "CONN", "PINN", L_CONNECTOR / 2),
        "",
        "* AC coupling",
        _card("CACP", "PINP", "RXP", C_COUPLING),
        _card("CACN", "PINN", "RXN", C_COUPLING),
        "",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def write_ladder(path):
    Path(path).write_text(ladder_text(Path(path).name))


# ------------------------------------------------------------------------------
# Loss plot
# ------------------------------------------------------------------------------
def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(5e9), 300)
    loss = insertion_loss_db(freq)
    loss_1g = insertion_loss_db(1e9)[0]

    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.semilogx(freq / 1e9, loss, color="tab:blue")
    axes.plot(1.0, loss_1g, "o", color="tab:red")
    axes.annotate(f"{loss_1g:.2f} dB at 1 GHz", (1.0, loss_1g), xytext=(8, 4),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss, -Sdd21 (dB)")
    axes.set_title("Channel insertion loss, 100 ohm differential", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.invert_yaxis()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    root = Path(__file__).resolve().parents[1]
    write_ladder(root / "benches" / "channel.sp")
    plot_loss(root / "doc" / "channel_loss.png")
