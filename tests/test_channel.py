# ==============================================================================
# test_channel.py  Stripline channel, its ladder and ngspice
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import channel, tx

ROOT = Path(__file__).resolve().parents[1]
LADDER = ROOT / "benches" / "channel.sp"
UI = 500e-12

# ladder against the distributed line
LOSS_TOLERANCE_DB    = 0.2        # up to 2 GHz
LOSS_TOLERANCE_RATIO = 0.30       # up to 8 GHz, of the line's loss in dB
DELAY_TOLERANCE      = 15e-12     # group delay at 1 GHz


def run_ngspice(folder, deck_text, data_name):
    deck = folder / "bench.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    data = folder / data_name
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert data.exists(), "ngspice wrote no data\n" + result.stdout[-2000:]
    return np.loadtxt(data, skiprows=1)


# ------------------------------------------------------------------------------
# Stripline formulas
# ------------------------------------------------------------------------------
def test_thin_stripline_matches_closed_form():
    # Zero-thickness strip with w/b = 1 in air against 30 pi b / (w + 0.441 b)
    single, _, _ = channel.thin_impedances(1.0, 100.0, 1.0, 1.0)
    assert single == pytest.approx(30 * np.pi / 1.441, rel=0.005)
    assert channel.thin_impedances(1.0, 100.0, 1.0, 4.0)[0] == pytest.approx(single / 2, rel=1e-9)


def test_thick_strip_tends_to_thin_strip():
    for width in (0.3, 1.0, 2.0):
        thick = channel.strip_impedance(width, 1e-6, 1.0, 1.0)
        thin = channel.thin_impedances(width, 100.0, 1.0, 1.0)[0]
        assert thick == pytest.approx(thin, rel=0.01)
    assert channel.strip_impedance(1.0, 0.1, 1.0, 1.0) < channel.strip_impedance(1.0, 0.01, 1.0, 1.0)


def test_pair_modes():
    z_strip = channel.strip_impedance(channel.TRACE_WIDTH, channel.TRACE_THICKNESS,
                                      channel.PLANE_SPACING, channel.EPSILON_R)
    z_even, z_odd = channel.mode_impedances()
    assert z_even > z_strip > z_odd

    # far apart, both modes fall back to the single strip
    far_even, far_odd = channel.mode_impedances(spacing=20 * channel.PLANE_SPACING)
    assert far_even == pytest.approx(z_strip, rel=1e-3)
    assert far_odd == pytest.approx(z_strip, rel=1e-3)

    # IPC-2141 edge-coupled stripline, a coarse independent estimate
    ipc_single = (60 / np.sqrt(channel.EPSILON_R)
                  * np.log(4 * channel.PLANE_SPACING
                           / (0.67 * np.pi * (0.8 * channel.TRACE_WIDTH + channel.TRACE_THICKNESS))))
    ipc_differential = (2 * ipc_single
                        * (1 - 0.347 * np.exp(-2.9 * channel.TRACE_SPACING / channel.PLANE_SPACING)))
    assert 2 * z_odd == pytest.approx(ipc_differential, rel=0.05)


@pytest.mark.parametrize("geometry", [
    dict(width=-1e-4), dict(thickness=0.0), dict(spacing=-1e-4), dict(plane_spacing=30e-6),
])
def test_bad_geometry_is_refused(geometry):
    with pytest.raises(ValueError):
        channel.mode_impedances(**geometry)


# ------------------------------------------------------------------------------
# Conductor and dielectric
# ------------------------------------------------------------------------------
def test_copper_skin_effect():
    assert channel.skin_depth(1e9) == pytest.approx(2.09e-6, rel=0.01)
    assert channel.surface_resistance(1e9) == pytest.approx(8.25e-3, rel=0.01)
    assert channel.skin_depth(4e9) == pytest.approx(channel.skin_depth(1e9) / 2, rel=1e-9)


def test_incremental_inductance_matches_single_strip():
    # Far apart, Wheeler's rule on the pair gives the single-strip loss of
    # Pozar, Microwave Engineering, section 3.7 (sqrt(eps) Z0 < 120).
    width, thickness, planes = channel.TRACE_WIDTH, channel.TRACE_THICKNESS, channel.PLANE_SPACING
    z0 = channel.strip_impedance(width, thickness, planes, channel.EPSILON_R)
    a = (1 + 2 * width / (planes - thickness)
         + (planes + thickness) / (np.pi * (planes - thickness))
         * np.log((2 * planes - thickness) / thickness))
    alpha = (2.7e-3 * channel.surface_resistance(1e9) * channel.EPSILON_R * z0
             / (30 * np.pi * (planes - thickness)) * a)
    r_even, r_odd = channel.mode_resistances(1e9, spacing=20 * planes)
    assert r_odd == pytest.approx(2 * z0 * alpha, rel=0.05)
    assert r_even == pytest.approx(r_odd, rel=0.01)


def test_conductor_resistance():
    r_even, r_odd = channel.mode_resistances(1e9)
    print(f"\nR_DC = {channel.R_DC:.2f} ohm/m, R at 1 GHz = {channel.resistance(1e9)[0]:.1f} ohm/m "
          f"(odd mode {r_odd:.1f}, even mode {r_even:.1f})")
    assert 50 <= channel.resistance(1e9)[0] <= 80
    assert channel.R_DC == pytest.approx(1.724e-8 / (channel.TRACE_WIDTH * channel.TRACE_THICKNESS))
    assert channel.resistance(0.0)[0] == pytest.approx(channel.R_DC, rel=1e-9)
    assert channel.resistance(4e9)[0] / channel.resistance(1e9)[0] == pytest.approx(2.0, rel=0.06)


def test_skin_branches_follow_internal_impedance():
    freq = np.logspace(6, np.log10(2e10), 200)
    target = channel.internal_impedance(freq)
    reactance = 2 * np.pi * freq * (channel.inductance(freq) - channel.L_EXTERNAL)
    assert np.abs(channel.resistance(freq) / target.real - 1).max() < 0.04
    assert np.abs(reactance / target.imag - 1).max() < 0.04


def test_permittivity_at_reference():
    eps = channel.permittivity(channel.F_REFERENCE)
    assert eps.real == pytest.approx(channel.EPSILON_R, rel=1e-12)
    assert -eps.imag / eps.real == pytest.approx(channel.TAN_DELTA, rel=1e-12)
    assert 3.8 <= channel.EPSILON_R <= 4.3 and 0.015 <= channel.TAN_DELTA <= 0.025

    # causal model, so the real part falls as frequency rises
    assert channel.permittivity(1e8).real > eps.real > channel.permittivity(1e10).real


def test_dielectric_branches_follow_permittivity():
    freq = np.logspace(np.log10(3e6), np.log10(2e10), 200)
    target = channel.permittivity(freq)
    odd_capacitance = channel.capacitance(freq) + 2 * channel.C_MUTUAL
    loss_tangent = channel.conductance(freq) / (2 * np.pi * freq * odd_capacitance)
    assert np.abs(odd_capacitance / (channel.C_VACUUM * target.real) - 1).max() < 0.005
    assert np.abs(loss_tangent / (-target.imag / target.real) - 1).max() < 0.04


def test_dielectric_attenuation():
    # pi f sqrt(eps) tan(delta) / c nepers a metre, 3.64 dB/m for eps 4, 0.02
    expected = 20 / np.log(10) * np.pi * 1e9 * np.sqrt(channel.EPSILON_R) * channel.TAN_DELTA \
        / channel.SPEED_OF_LIGHT
    assert channel.attenuation_db(1e9, conductor=False)[0] == pytest.approx(expected, rel=0.03)


# ------------------------------------------------------------------------------
# Channel figures at 1 GHz
# ------------------------------------------------------------------------------
def test_differential_impedance():
    z_diff = channel.differential_impedance(1e9)[0]
    print(f"\nZdiff at 1 GHz = {abs(z_diff):.1f} ohm ({z_diff.real:.1f} {z_diff.imag:+.1f}j)")
    assert 90 <= abs(z_diff) <= 110
    assert 90 <= z_diff.real <= 110


def test_insertion_loss_and_shares():
    loss = channel.insertion_loss_db(1e9)[0]
    conductor = channel.attenuation_db(1e9, dielectric=False)[0] * channel.LENGTH
    dielectric = channel.attenuation_db(1e9, conductor=False)[0] * channel.LENGTH
    share = dielectric / (conductor + dielectric)
    print(f"\nSdd21 at 1 GHz = -{loss:.2f} dB over {channel.LENGTH:.3f} m; "
          f"skin {conductor:.2f} dB ({1 - share:.0%}), dielectric {dielectric:.2f} dB ({share:.0%})")
    assert loss == pytest.approx(7.0, abs=0.2)
    assert 1 / 3 <= share <= 1 / 2


def test_section_count():
    delay = channel.line_delay()
    print(f"\nline delay {delay * 1e9:.2f} ns, {channel.SECTIONS} sections, "
          f"at least {np.pi * delay * 8e9:.0f} needed")
    assert channel.SECTIONS >= np.pi * delay * 8e9
    assert channel.SECTIONS % channel.LOSS_SPACING == 0


# ------------------------------------------------------------------------------
# Ladder against the distributed line
# ------------------------------------------------------------------------------
def distributed_sdd21(freq):
    z_odd, y_odd = channel.odd_mode(freq)
    omega = 2 * np.pi * freq
    media = skrf.media.DistributedCircuit(skrf.Frequency.from_f(freq, unit="Hz"), z0_port=50.0,
                                          R=z_odd.real, L=z_odd.imag / omega,
                                          G=y_odd.real, C=y_odd.imag / omega)
    return media.line(channel.LENGTH, "m").s[:, 1, 0]


def ladder_errors():
    """Worst loss error to 2 GHz (dB), to 8 GHz (ratio) and delay error at 1 GHz."""
    freq = np.linspace(10e6, 8e9, 800)
    ladder, line = channel.line_sdd21(freq), distributed_sdd21(freq)
    with np.errstate(divide="ignore"):
        ladder_db, line_db = -20 * np.log10(np.abs(ladder)), -20 * np.log10(np.abs(line))

    omega = 2 * np.pi * freq
    delay = -np.gradient(np.unwrap(np.angle(ladder)) - np.unwrap(np.angle(line)), omega)
    near_1g = np.argmin(np.abs(freq - 1e9))
    low = freq <= 2e9
    return (np.abs(ladder_db - line_db)[low].max(), np.abs(ladder_db / line_db - 1).max(),
            abs(delay[near_1g]))


def within_tolerance(errors):
    loss_db, loss_ratio, delay = errors
    return (loss_db <= LOSS_TOLERANCE_DB and loss_ratio <= LOSS_TOLERANCE_RATIO
            and delay <= DELAY_TOLERANCE)


def test_ladder_matches_distributed_line():
    errors = ladder_errors()
    print(f"\nladder against line: {errors[0]:.3f} dB to 2 GHz, {errors[1]:.1%} of the loss "
          f"to 8 GHz, {errors[2] * 1e12:.1f} ps of delay at 1 GHz")
    assert within_tolerance(errors)


def test_coarse_ladder_is_caught(monkeypatch):
    monkeypatch.setattr(channel, "SECTIONS", 128)
    assert not within_tolerance(ladder_errors())


# ------------------------------------------------------------------------------
# Pulse response and loss in ngspice
# ------------------------------------------------------------------------------
def test_pulse_response_matches_ngspice(tmp_path):
    # 1 V differential open-circuit pulse of one UI with the bench's edges
    t_start = 1e-9
    ramp = tx.EDGE / 0.8
    corners = [0.0, t_start - ramp / 2, t_start + ramp / 2,
               t_start + UI - ramp / 2, t_start + UI + ramp / 2]
    levels = [0.0, 0.0, 0.5, 0.5, 0.0]
    pwl = " ".join(f"{time:.4e} {level:+.3f}" for time, level in zip(corners, levels))
    pwl_negative = " ".join(f"{time:.4e} {-level:+.3f}" for time, level in zip(corners, levels))

    deck = f"""* channel pulse response
.include {LADDER}

* transmitter, 50 ohm a side with its pads
VTP SP 0 PWL({pwl})
VTN SN 0 PWL({pwl_negative})
RTP SP TXP {tx.R_SOURCE}
RTN SN TXN {tx.R_SOURCE}
CTP TXP 0 {tx.C_PAD}
CTN TXN 0 {tx.C_PAD}

XCH TXP TXN RXP RXN channel

* receiver, 100 ohm differential with its pads
RLP RXP 0 50
RLN RXN 0 50
CLP RXP 0 200f
CLN RXN 0 200f

.control
set num_threads=1
save v(rxp) v(rxn)
tran 2p 16n 0 2p
let vpulse = v(rxp) - v(rxn)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt vpulse
.endc
.end
"""
    data = run_ngspice(tmp_path, deck, "pulse.txt")
    time, volts = data[:, 0], data[:, 1]
    assert time[-1] > 15.9e-9

    model_time, model_volts = channel.pulse_response(UI, 1e-12, t_start=t_start, duration=40e-9)
    expected = np.interp(time, model_time, model_volts)
    peak = expected.max()
    error = np.abs(volts - expected).max() / peak
    print(f"\npulse peak {peak * 1e3:.1f} mV at {time[np.argmax(expected)] * 1e9:.2f} ns, "
          f"ngspice against the IFFT of S21 {error:.2%} of the peak")

    assert 0.2 < peak < 0.5
    assert error < 0.01


def test_insertion_loss_matches_ngspice(tmp_path):
    deck = f"""* channel insertion loss
.include {LADDER}

* Sdd21 bench, 50 ohm a side
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP AP 50
RSN SN AN 50
XCH1 AP AN BP BN channel
RBP BP 0 50
RBN BN 0 50

* transmitter to receiver pads
VTP TP 0 DC 0 AC 0.5
VTN TN 0 DC 0 AC 0.5 180
RTP TP TXP {tx.R_SOURCE}
RTN TN TXN {tx.R_SOURCE}
CTP TXP 0 {tx.C_PAD}
CTN TXN 0 {tx.C_PAD}
XCH2 TXP TXN RXP RXN channel
RLP RXP 0 50
RLN RXN 0 50
CLP RXP 0 200f
CLN RXN 0 200f

.control
set num_threads=1
save v(bp) v(bn) v(rxp) v(rxn)
ac lin 800 10meg 8g
let sdd21 = 2 * (v(bp) - v(bn))
let gain = v(rxp) - v(rxn)
set wr_singlescale
set wr_vecnames
wrdata loss.txt sdd21 gain
.endc
.end
"""
    data = run_ngspice(tmp_path, deck, "loss.txt")
    freq = data[:, 0]
    sdd21 = data[:, 1] + 1j * data[:, 2]
    gain = data[:, 3] + 1j * data[:, 4]

    loss = -20 * np.log10(np.abs(sdd21))
    at_1g = np.argmin(np.abs(freq - 1e9))
    print(f"\nngspice Sdd21 at {freq[at_1g] / 1e9:.3f} GHz = -{loss[at_1g]:.2f} dB")
    assert abs(freq[at_1g] - 1e9) < 6e6
    assert loss[at_1g] == pytest.approx(7.0, abs=0.2)

    loss_error = np.abs(loss - channel.insertion_loss_db(freq)).max()
    model_gain = channel.transfer(freq)
    gain_error = np.abs(20 * np.log10(np.abs(gain) / np.abs(model_gain))).max()
    print(f"ngspice against the model to 8 GHz: Sdd21 {loss_error:.4f} dB, "
          f"transmitter to pads {gain_error:.4f} dB")
    assert loss_error < 0.1
    assert gain_error < 0.1


def test_transfer_dc_gain():
    # half of the source, less the drop across both lines' DC resistance
    series = 2 * channel.R_DC * channel.LENGTH
    expected = 100.0 / (2 * tx.R_SOURCE + 100.0 + series)
    assert channel.transfer(0.0, ac_coupled=False)[0] == pytest.approx(expected, rel=1e-9)
    assert abs(channel.transfer(1e3)[0]) < 0.1 * expected


def test_pulse_response_refuses_bad_input():
    for ui, dt in ((0.0, 1e-12), (UI, -1e-12)):
        with pytest.raises(ValueError):
            channel.pulse_response(ui, dt)


# ------------------------------------------------------------------------------
# Generated ladder
# ------------------------------------------------------------------------------
def test_committed_ladder_is_current(tmp_path):
    fresh = tmp_path / "channel.sp"
    channel.write_ladder(fresh)
    assert fresh.read_text() == LADDER.read_text(), \
        "benches/channel.sp is stale, rerun python3 -m model.channel"
