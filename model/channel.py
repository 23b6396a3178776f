# ==============================================================================
# channel.py  Stripline pair, connectors and AC coupling
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls
from scipy.special import ellipk

from model import tx

SPEED_OF_LIGHT = 299_792_458.0
MU_0           = 4e-7 * np.pi

# ------------------------------------------------------------------------------
# Board
# ------------------------------------------------------------------------------
# Edge-coupled pair centred between two planes, half-ounce copper on an inner
# layer. Dimensions in metres.
TRACE_WIDTH       = 0.100e-3
TRACE_THICKNESS   = 17.5e-6
TRACE_SPACING     = 0.150e-3      # edge to edge
DIELECTRIC_HEIGHT = 0.150e-3      # trace to each plane
PLANE_SPACING     = 2 * DIELECTRIC_HEIGHT + TRACE_THICKNESS

RESISTIVITY = 1.724e-8            # ohm m, annealed copper, smooth

# Laminate at the reference frequency
F_REFERENCE = 1e9
EPSILON_R   = 4.0
TAN_DELTA   = 0.02

# Djordjevic-Sarkar band edges
F_DIELECTRIC_LOW  = 1e4
F_DIELECTRIC_HIGH = 1e12

LENGTH   = 0.835                  # m, for 7.0 dB at 1 GHz
SECTIONS = 256

# The loss branches are placed once every LOSS_SPACING sections, at that many
# times the value, to halve the ladder's element count. The period puts a weak
# stopband near SECTIONS / (2 LOSS_SPACING T), above 11 GHz.
LOSS_SPACING = 2

# ------------------------------------------------------------------------------
# Connectors, each pin, and coupling capacitors
# ------------------------------------------------------------------------------
L_CONNECTOR = 1.0e-9              # H, split either side of its capacitance
C_CONNECTOR = 0.35e-12            # F
C_COUPLING  = 100e-9              # F, at the receive end


# ------------------------------------------------------------------------------
# Stripline impedance
# ------------------------------------------------------------------------------
def _check_geometry(width, thickness, spacing, plane_spacing):
    if not (width > 0 and thickness > 0 and spacing > 0):
        raise ValueError("trace width, thickness and spacing must be positive")
    if not plane_spacing > 2 * thickness:
        raise ValueError("the planes must be more than two trace thicknesses apart")


def strip_impedance(width, thickness, plane_spacing, epsilon):
    """Single strip of finite thickness centred between planes.

    Wheeler, "Transmission-line properties of a strip line between parallel
    planes", IEEE Trans. MTT, 1978.
    """
    x = thickness / plane_spacing
    m = 2 / (1 + 2 * x / (3 * (1 - x)))
    dw = (x / (np.pi * (1 - x))
          * (1 - 0.5 * np.log((x / (2 - x)) ** 2 + (0.0796 * x / (width / plane_spacing + 1.1 * x)) ** m)))
    w_eff = width / (plane_spacing - thickness) + dw
    a = 8 / (np.pi * w_eff)
    return 30 / np.sqrt(epsilon) * np.log(1 + 4 / (np.pi * w_eff) * (a + np.sqrt(a**2 + 6.27)))


def _elliptic_ratio(k):
    """K(k') / K(k)."""
    return ellipk(1 - k**2) / ellipk(k**2)


def thin_impedances(width, spacing, plane_spacing, epsilon):
    """Single, even and odd impedance of zero-thickness strips.

    Cohn, "Shielded coupled-strip transmission line", IRE Trans. MTT, 1955.
    """
    z_scale = 30 * np.pi / np.sqrt(epsilon)
    inner = np.tanh(np.pi * width / (2 * plane_spacing))
    outer = np.tanh(np.pi * (width + spacing) / (2 * plane_spacing))
    k_single = 1 / np.cosh(np.pi * width / (2 * plane_spacing))
    return (z_scale / _elliptic_ratio(k_single),
            z_scale * _elliptic_ratio(inner * outer),
            z_scale * _elliptic_ratio(inner / outer))


def fringe_ratio(thickness, plane_spacing):
    """Fringe capacitance of a thick strip edge over that of a thin one (Cohn)."""
    r = 1 / (1 - thickness / plane_spacing)
    return (2 * r * np.log(r + 1) - (r - 1) * np.log(r**2 - 1)) / (2 * np.log(2))


def mode_impedances(width=TRACE_WIDTH, thickness=TRACE_THICKNESS, spacing=TRACE_SPACING,
                    plane_spacing=PLANE_SPACING, epsilon=EPSILON_R):
    """Even and odd impedance of the pair, Cohn's thick-strip correction.

    The odd-mode form holds for spacing of at least five thicknesses.
    """
    _check_geometry(width, thickness, spacing, plane_spacing)
    z_strip = strip_impedance(width, thickness, plane_spacing, epsilon)
    z_thin, z_even_thin, z_odd_thin = thin_impedances(width, spacing, plane_spacing, epsilon)
    fringe = fringe_ratio(thickness, plane_spacing)
    z_even = 1 / (1 / z_strip - fringe * (1 / z_thin - 1 / z_even_thin))
    z_odd = 1 / (1 / z_strip + fringe * (1 / z_odd_thin - 1 / z_thin))
    return z_even, z_odd


# ------------------------------------------------------------------------------
# Conductor loss
# ------------------------------------------------------------------------------
def skin_depth(freq):
    return np.sqrt(RESISTIVITY / (np.pi * freq * MU_0))


def surface_resistance(freq):
    return np.sqrt(np.pi * freq * MU_0 * RESISTIVITY)


def mode_resistances(freq, width=TRACE_WIDTH, thickness=TRACE_THICKNESS,
                     spacing=TRACE_SPACING, plane_spacing=PLANE_SPACING):
    """Even and odd resistance a line, ohm/m, by Wheeler's incremental inductance.

    R = Rs / mu0 * dL/dn, with every metal surface (traces and planes) receded
    by n. Wheeler, "Formulas for the skin effect", Proc. IRE, 1942.
    """
    def inductances(n):
        z = mode_impedances(width - 2 * n, thickness - 2 * n, spacing + 2 * n,
                            plane_spacing + 2 * n, 1.0)
        return np.array(z) / SPEED_OF_LIGHT

    # central difference, small against every dimension
    n = 1e-4 * thickness
    slope = (inductances(n) - inductances(-n)) / (2 * n)
    return surface_resistance(freq) / MU_0 * slope


# Above a few skin depths the resistance follows R_AC * sqrt(f / F_REFERENCE).
# The internal impedance R_DC * sqrt(1 + j f / F_SKIN) joins that to R_DC and
# is causal, with the internal inductance that goes with it.
R_DC   = RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)
R_AC   = mode_resistances(F_REFERENCE)[1]
F_SKIN = F_REFERENCE / 2 * (R_DC / R_AC) ** 2


def internal_impedance(freq):
    return R_DC * np.sqrt(1 + 1j * np.asarray(freq, dtype=float) / F_SKIN)


# ------------------------------------------------------------------------------
# Dielectric
# ------------------------------------------------------------------------------
def _sarkar_shape(freq):
    f = np.asarray(freq, dtype=float)
    return (np.log((F_DIELECTRIC_HIGH + 1j * f) / (F_DIELECTRIC_LOW + 1j * f))
            / np.log(F_DIELECTRIC_HIGH / F_DIELECTRIC_LOW))


# Wideband Debye model set to EPSILON_R and TAN_DELTA at F_REFERENCE.
# Djordjevic, Biljic, Likar-Smiljanic and Sarkar, "Wideband frequency-domain
# characterization of FR-4 and time-domain causality", IEEE Trans. EMC, 2001.
DELTA_EPSILON    = -TAN_DELTA * EPSILON_R / _sarkar_shape(F_REFERENCE).imag
EPSILON_INFINITY = EPSILON_R - DELTA_EPSILON * _sarkar_shape(F_REFERENCE).real


def permittivity(freq):
    """Complex relative permittivity, eps' - j eps''."""
    return EPSILON_INFINITY + DELTA_EPSILON * _sarkar_shape(freq)


# ------------------------------------------------------------------------------
# Branch fits
# ------------------------------------------------------------------------------
# Both losses are built from first-order branches whose corners are fixed
# about a decade apart, with non-negative weights from a least-squares fit over
# FIT_LOW to FIT_HIGH. Each point is weighted by the target's own magnitude.
FIT_LOW  = 1e6
FIT_HIGH = 3e10

SKIN_CORNERS       = np.logspace(6.8, 11.3, 6)
DIELECTRIC_CORNERS = np.logspace(6.0, 10.8, 7)


def _fit(target, basis, corners, constant):
    freq = np.logspace(np.log10(FIT_LOW), np.log10(FIT_HIGH), 400)
    columns = [basis(freq / corner) for corner in corners]
    if constant:
        columns.append(np.ones_like(freq, dtype=complex))
    matrix = np.array(columns).T / np.abs(target(freq))[:, None]
    goal = target(freq) / np.abs(target(freq))
    weights, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([goal.real, goal.imag]))
    return weights


# skin: R_k j x / (1 + j x), a parallel R-L of corner R_k / (2 pi L_k)
SKIN_WEIGHTS = _fit(lambda f: internal_impedance(f) - R_DC,
                    lambda x: 1j * x / (1 + 1j * x), SKIN_CORNERS, constant=False)

# dielectric: de_k / (1 + j x), a series R-C of corner 1 / (2 pi R_k C_k)
_dielectric = _fit(permittivity, lambda x: 1 / (1 + 1j * x), DIELECTRIC_CORNERS,
                   constant=True)
DIELECTRIC_WEIGHTS, EPSILON_HIGH = _dielectric[:-1], _dielectric[-1]

# branches the fit left at zero are dropped from the ladder
SKIN_CORNERS, SKIN_WEIGHTS = SKIN_CORNERS[SKIN_WEIGHTS > 0], SKIN_WEIGHTS[SKIN_WEIGHTS > 0]
DIELECTRIC_CORNERS, DIELECTRIC_WEIGHTS = (DIELECTRIC_CORNERS[DIELECTRIC_WEIGHTS > 0],
                                          DIELECTRIC_WEIGHTS[DIELECTRIC_WEIGHTS > 0])


# ------------------------------------------------------------------------------
# Per-unit-length values
# ------------------------------------------------------------------------------
# The medium is homogeneous, so both modes travel at c / sqrt(eps) and
# L = Z sqrt(eps) / c, C = sqrt(eps) / (c Z) for each mode.
Z_EVEN, Z_ODD = mode_impedances()
DELAY_PER_METRE = np.sqrt(EPSILON_R) / SPEED_OF_LIGHT

L_EXTERNAL = DELAY_PER_METRE * (Z_EVEN + Z_ODD) / 2
L_MUTUAL   = DELAY_PER_METRE * (Z_EVEN - Z_ODD) / 2
COUPLING   = L_MUTUAL / L_EXTERNAL

C_ODD    = DELAY_PER_METRE / Z_ODD
C_EVEN   = DELAY_PER_METRE / Z_EVEN
C_MUTUAL = (C_ODD - C_EVEN) / 2

R_BRANCH = SKIN_WEIGHTS
L_BRANCH = R_BRANCH / (2 * np.pi * SKIN_CORNERS)

# Each line carries the odd mode's resistance, and every dielectric branch
# hangs from line to ground with the odd mode's whole permittivity, because
# only the differential mode is specified. The even mode's loss is then a
# little off (its resistance is 61.6 ohm/m at 1 GHz, not 53.9).
C_VACUUM = C_ODD / EPSILON_R
C_BRANCH = C_VACUUM * DIELECTRIC_WEIGHTS
G_BRANCH = 2 * np.pi * DIELECTRIC_CORNERS * C_BRANCH      # 1 / series resistance
C_GROUND = C_VACUUM * EPSILON_HIGH - 2 * C_MUTUAL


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


def odd_mode(freq):
    """Series impedance and shunt admittance of the odd mode per metre, one line."""
    z, y = rlgc(freq)
    return z[:, 0, 0] - z[:, 0, 1], y[:, 0, 0] - y[:, 0, 1]


def differential_impedance(freq):
    z_odd, y_odd = odd_mode(freq)
    return 2 * np.sqrt(z_odd / y_odd)


def attenuation_db(freq, conductor=True, dielectric=True):
    """Differential attenuation of the line per metre, with either loss left out."""
    z_odd, y_odd = odd_mode(freq)
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    if not conductor:
        z_odd = 1j * z_odd.imag
    if not dielectric:
        y_odd = 1j * omega * (y_odd / (1j * omega)).real
    return 20 / np.log(10) * np.sqrt(z_odd * y_odd).real


def line_delay():
    return LENGTH * DELAY_PER_METRE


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


def lossless_rlgc(freq):
    """The part of rlgc() that every section carries, L and high-frequency C."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    z = _pair(s * L_EXTERNAL, s * L_MUTUAL)
    y = _pair(s * (C_GROUND + C_MUTUAL), -s * C_MUTUAL)
    return z, y


def line_abcd(freq):
    """4-port ABCD of the ladder's line alone, shape (n, 4, 4)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    step = LENGTH / SECTIONS
    loss_step = LOSS_SPACING * step
    z, y = rlgc(freq)
    z_lossless, y_lossless = lossless_rlgc(freq)

    section = _series(z_lossless * step) @ _shunt(y_lossless * step)
    last = _series(z_lossless * step) @ _shunt(y_lossless * step + (y - y_lossless) * loss_step)
    cell = (_series((z - z_lossless) * loss_step)
            @ np.linalg.matrix_power(section, LOSS_SPACING - 1) @ last)
    return np.linalg.matrix_power(cell, SECTIONS // LOSS_SPACING)


def connector_abcd(freq):
    s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    half = _series(_diagonal(s * L_CONNECTOR / 2))
    return half @ _shunt(_diagonal(s * C_CONNECTOR)) @ half


def channel_abcd(freq, ac_coupled=True):
    """4-port ABCD from (TXP, TXN) to (RXP, RXN), shape (n, 4, 4)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    total = connector_abcd(freq) @ line_abcd(freq) @ connector_abcd(freq)
    if ac_coupled:
        total = total @ _series(_diagonal(1 / (2j * np.pi * freq * C_COUPLING)))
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


def line_sdd21(freq):
    """Sdd21 of the line alone, 100 ohm differential at each end."""
    a, b, c, d = np.moveaxis(differential_abcd(line_abcd(freq)).reshape(-1, 4), 1, 0)
    return 2 / (a + b / 100.0 + c * 100.0 + d)


def insertion_loss_db(freq):
    return -20 * np.log10(np.abs(sdd21(freq)))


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
    return f"{name:<8} {node_a:<6} {node_b:<6} {text}"


def _cell_lines():
    step = LENGTH / SECTIONS
    loss_step = LOSS_SPACING * step
    last = LOSS_SPACING
    lines = [".subckt channel_cell AP AN BP BN", ""]
    for side in ("P", "N"):
        lines += [
            f"* conductor loss, line {side}",
            _card(f"RDC{side}", f"A{side}", f"S{side}0", R_DC * loss_step),
        ]
        for k, (r_branch, l_branch) in enumerate(zip(R_BRANCH, L_BRANCH), 1):
            end = f"{side}0" if k == len(R_BRANCH) else f"S{side}{k}"
            lines += [
                _card(f"RS{k}{side}", f"S{side}{k - 1}", end, r_branch * loss_step),
                _card(f"LS{k}{side}", f"S{side}{k - 1}", end, l_branch * loss_step),
            ]
        lines += ["", f"* sections, line {side}"]
        for k in range(1, last + 1):
            end = f"B{side}" if k == last else f"{side}{k}"
            lines += [
                _card(f"L{k}{side}", f"{side}{k - 1}", end, L_EXTERNAL * step),
                _card(f"CG{k}{side}", end, "0", C_GROUND * step),
            ]
        lines += ["", f"* dielectric loss, line {side}"]
        for k, (c_branch, g_branch) in enumerate(zip(C_BRANCH, G_BRANCH), 1):
            lines += [
                _card(f"RD{k}{side}", f"B{side}", f"E{side}{k}", 1 / (g_branch * loss_step)),
                _card(f"CD{k}{side}", f"E{side}{k}", "0", c_branch * loss_step),
            ]
        lines.append("")
    lines.append("* coupling")
    for k in range(1, last + 1):
        pair = ("BP", "BN") if k == last else (f"P{k}", f"N{k}")
        lines += [
            _card(f"CM{k}", pair[0], pair[1], C_MUTUAL * step),
            _card(f"KM{k}", f"L{k}P", f"L{k}N", f"{COUPLING:.6f}"),
        ]
    lines += ["", ".ends channel_cell"]
    return lines


def _connector_lines(index, side, start, end):
    middle = f"CON{index}{side}"
    return [
        _card(f"LCON{index}A{side}", start, middle, L_CONNECTOR / 2),
        _card(f"CCON{index}{side}", middle, "0", C_CONNECTOR),
        _card(f"LCON{index}B{side}", middle, end, L_CONNECTOR / 2),
    ]


def ladder_text(name="channel.sp"):
    rule = "* " + "=" * 78
    thin = "* " + "-" * 78
    cells = SECTIONS // LOSS_SPACING
    lines = [
        rule,
        f"* {name}  Stripline pair, connectors and AC coupling",
        rule,
        "* Generated by model/channel.py (python3 -m model.channel). Edit the model",
        "* and regenerate rather than editing this file.",
        "",
        thin,
        f"* One cell, {LOSS_SPACING} sections of {LENGTH / SECTIONS * 1e3:.2f} mm",
        thin,
    ]
    lines += _cell_lines()
    lines += [
        "",
        thin,
        f"* Channel, {LENGTH:.3f} m in {cells} cells, connectors and coupling capacitors",
        thin,
        ".subckt channel TXP TXN RXP RXN",
        "",
        "* transmit connector",
    ]
    lines += _connector_lines(1, "P", "TXP", "P000") + _connector_lines(1, "N", "TXN", "N000")
    lines += ["", "* line"]
    for k in range(1, cells + 1):
        lines.append(f"X{k:03d} P{k - 1:03d} N{k - 1:03d} P{k:03d} N{k:03d} channel_cell")
    lines += ["", "* receive connector"]
    lines += (_connector_lines(2, "P", f"P{cells:03d}", "PINP")
              + _connector_lines(2, "N", f"N{cells:03d}", "PINN"))
    lines += [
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
def plot_loss(path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(8e9), 300)
    loss = insertion_loss_db(freq)
    conductor = attenuation_db(freq, dielectric=False) * LENGTH
    dielectric = attenuation_db(freq, conductor=False) * LENGTH
    loss_1g = insertion_loss_db(1e9)[0]

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(freq / 1e9, loss, color="tab:blue", label="channel ladder, -Sdd21")
    axes.semilogx(freq / 1e9, conductor, color="tab:orange", linewidth=0.8, label="line, skin")
    axes.semilogx(freq / 1e9, dielectric, color="tab:green", linewidth=0.8, label="line, dielectric")
    axes.plot(1.0, loss_1g, "o", color="tab:red")
    axes.annotate(f"{loss_1g:.2f} dB at 1 GHz", (1.0, loss_1g), xytext=(-90, 4),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Loss (dB)")
    axes.set_title(f"Channel loss, {LENGTH:.3f} m stripline, 100 ohm differential", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.invert_yaxis()
    figure.text(0.99, 0.01, run, fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def _run_name(root):
    """Commit of the model, marked when the work tree differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)

    commit = git("rev-parse", "--short", "HEAD")
    if commit.returncode != 0:
        raise RuntimeError("the loss plot names its commit, and git gave none: "
                           + commit.stderr.strip())
    name = f"python3 -m model.channel at {commit.stdout.strip()}, model"
    if git("diff", "--quiet", "HEAD", "--", "model").returncode != 0:
        name += " (model/ modified)"
    return name


if __name__ == "__main__":
    root = Path(__file__).resolve().parents[1]
    write_ladder(root / "benches" / "channel.sp")
    plot_loss(root / "doc" / "channel_loss.png", _run_name(root))
