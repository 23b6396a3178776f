# ==============================================================================
# link.py  Pulse response and peak-distortion eye
# ==============================================================================
import numpy as np

from model.waveform import MeasureError


def pulse_spectrum(freq, ui, edge):
    """One-UI trapezoid of 1 V that starts to rise at t = 0, ramp length edge."""
    return ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (ui + edge))


def pulse_response(freq, transfer, ui, edge, dt=1e-12):
    """p(t) = IFFT{H(f) P(f)} on a uniform grid from f = 0 in steps of df."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.size < 16 or freq[0] != 0.0:
        raise MeasureError("the transfer must start at 0 Hz on a uniform grid of at least 16 points")
    step = np.diff(freq)
    if not np.allclose(step, step[0], rtol=1e-6):
        raise MeasureError("the transfer's frequency grid is not uniform")
    if not np.all(np.isfinite(transfer)):
        raise MeasureError("the transfer holds a non-finite value")

    df = step[0]
    count = int(round(1.0 / (df * dt)))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    used = min(spectrum.size, freq.size)
    spectrum[:used] = transfer[:used] * pulse_spectrum(freq[:used], ui, edge)
    spectrum[0] = spectrum[0].real
    response = np.fft.irfft(spectrum, n=count) / dt
    time = np.arange(count) * dt
    return time, response


def cursors(time, response, t_sample, ui, before=3, after=12):
    """Pulse samples at t_sample + k UI for k = -before .. after.

    The response of an inverse FFT is periodic, so instants before its start
    are read from its end.
    """
    offsets = np.arange(-before, after + 1)
    period = time[-1] + (time[1] - time[0])
    if (before + after) * ui >= period:
        raise MeasureError("the pulse response is shorter than its cursor span")
    instants = np.mod(t_sample + offsets * ui, period)
    return offsets, np.interp(instants, time, response, period=period)


def peak_distortion_eye(main, isi, amplitude):
    """Worst-case height of each PAM4 sub-eye for outer levels of +-amplitude.

    The levels are amplitude x (-1, -1/3, 1/3, 1), so each sub-eye is
    2/3 amplitude h0 wide before the worst ISI of amplitude sum|h_k| on either side.
    """
    return 2.0 * amplitude * main / 3.0 - 2.0 * amplitude * np.sum(np.abs(isi))


def eye_scan(time, response, ui, amplitude, before=3, after=12, steps=200):
    """Peak-distortion eye at instants across one UI about the pulse peak."""
    peak = time[np.argmax(response)]
    instants = np.linspace(peak - 0.5 * ui, peak + 0.5 * ui, steps)
    eyes = np.empty(steps)
    for index, candidate in enumerate(instants):
        offsets, values = cursors(time, response, candidate, ui, before, after)
        eyes[index] = peak_distortion_eye(values[offsets == 0][0], values[offsets != 0], amplitude)
    return instants, eyes


def best_sampling_time(time, response, ui, amplitude, before=3, after=12, steps=200):
    """Sampling instant, in the pulse's own time, with the largest peak-distortion eye."""
    instants, eyes = eye_scan(time, response, ui, amplitude, before, after, steps)
    best = int(np.argmax(eyes))
    return instants[best], eyes[best]


def sequence_samples(symbol_amplitudes, offsets, values):
    """Linear superposition of a symbol sequence through the sampled pulse.

    Sample n = sum_k a[n - k] h_k, over the cursors that the sequence covers.
    """
    amplitudes = np.asarray(symbol_amplitudes, dtype=float)
    samples = np.zeros(amplitudes.size)
    for offset, value in zip(offsets, values):
        # cursors longer than the sequence have no symbol to act on
        if abs(offset) >= amplitudes.size:
            continue
        shifted = np.zeros(amplitudes.size)
        if offset >= 0:
            shifted[offset:] = amplitudes[:amplitudes.size - offset]
        else:
            shifted[:offset] = amplitudes[-offset:]
        samples += value * shifted
    return samples


# ------------------------------------------------------------------------------
# Two-part pulse
# ------------------------------------------------------------------------------
def outer_pulse(rising, falling, amplitude):
    """Pulse per volt from the responses to +amplitude and -amplitude.

    The mean of the two cancels the even-order part of the front end's
    compression and any offset left in either run.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.shape != falling.shape or rising.ndim != 1 or rising.size < 2:
        raise MeasureError("the two pulse runs must be flat and of one length")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise MeasureError("a pulse run holds a non-finite value")
    if not amplitude > 0:
        raise MeasureError(f"pulse amplitude {amplitude} must be positive")
    return (rising - falling) / (2 * amplitude)


def tail_pulse(freq, transfer, ui, edge, dt=20e-12, window=100e-6):
    """Pulse response from an AC run on any rising grid that starts at 0 Hz.

    The transfer is interpolated in magnitude and unwrapped phase onto a
    uniform grid of 1 / window and is taken as zero above its last point.
    Keep window several times the slowest time constant, because whatever
    is left of the response at its end folds back onto its start. Points
    50 MHz apart leave small images of the main cursor every 20 ns.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.size < 16 or freq.shape != transfer.shape:
        raise MeasureError("the transfer needs at least 16 points, one for each frequency")
    if freq[0] != 0.0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the transfer's frequencies must start at 0 Hz and rise")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(transfer))):
        raise MeasureError("the transfer holds a non-finite value")
    if not window > 2 * ui or not 0 < dt < ui:
        raise MeasureError(f"window {window} s and step {dt} s do not fit a {ui} s pulse")

    count = int(round(window / dt))
    grid = np.fft.rfftfreq(count, dt)
    magnitude = np.interp(grid, freq[1:], np.abs(transfer[1:]))
    phase = np.interp(grid, freq[1:], np.unwrap(np.angle(transfer[1:])))
    gain = magnitude * np.exp(1j * phase)
    gain[0] = transfer[0].real
    gain[grid > freq[-1]] = 0.0

    response = np.fft.irfft(gain * pulse_spectrum(grid, ui, edge), n=count) / dt
    return np.arange(count) * dt, response


def arrival(time, response, share=0.1):
    """First instant at which the response reaches share of its peak."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 2:
        raise MeasureError("the response needs one value for each instant")
    if not np.all(np.isfinite(response)):
        raise MeasureError("the response holds a non-finite value")
    peak = response.max()
    if not peak > 0:
        raise MeasureError("the response never rises above zero")
    index = int(np.argmax(response >= share * peak))
    if index == 0:
        return float(time[0])
    before, after = response[index - 1], response[index]
    return float(time[index - 1] + (share * peak - before) / (after - before) * (time[index] - time[index - 1]))


def splice(head_time, head, tail_time, tail, joint):
    """Head before joint and tail from joint on, on one time axis.

    Both parts are in time from the instant the transmitter's pulse starts to
    rise and neither is scaled or shifted. Returns the time, the response and
    the tail less the head at the joint.
    """
    head_time = np.asarray(head_time, dtype=float)
    tail_time = np.asarray(tail_time, dtype=float)
    head = np.asarray(head, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if head_time.shape != head.shape or tail_time.shape != tail.shape:
        raise MeasureError("each part needs one value for each instant")
    if not (head_time[0] < joint <= head_time[-1] and tail_time[0] <= joint < tail_time[-1]):
        raise MeasureError(f"the joint at {joint:.4e} s lies outside one of the two parts")
    before = head_time < joint
    after = tail_time >= joint
    step = np.interp(joint, tail_time, tail) - np.interp(joint, head_time, head)
    time = np.concatenate([head_time[before], tail_time[after]])
    response = np.concatenate([head[before], tail[after]])
    return time, response, float(step)


# ------------------------------------------------------------------------------
# Peak distortion over the whole response
# ------------------------------------------------------------------------------
PRBS7_PERIOD = 127
WHOLE_TAIL   = 2000


def cursor_samples(time, response, t_sample, ui, before=3, after=WHOLE_TAIL):
    """Response at t_sample + k UI for k = -before .. after, all inside the record."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 2:
        raise MeasureError("the response needs one value for each instant")
    if not np.all(np.isfinite(response)):
        raise MeasureError("the response holds a non-finite value")
    offsets = np.arange(-before, after + 1)
    instants = t_sample + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"cursors {-before} to {after} run from {instants[0]:.4e} to {instants[-1]:.4e} s, "
                           f"outside the response ({time[0]:.4e} to {time[-1]:.4e} s)")
    return offsets, np.interp(instants, time, response)


def isi_ratios(offsets, values, period=PRBS7_PERIOD):
    """Sum of |h_k| over k != 0 against h0, and the part of it beyond period."""
    offsets = np.asarray(offsets)
    values = np.asarray(values, dtype=float)
    main = values[offsets == 0]
    if main.size != 1 or not main[0] > 0:
        raise MeasureError("the main cursor is missing or not positive")
    isi = np.abs(values[offsets != 0]).sum() / main[0]
    beyond = np.abs(values[offsets > period]).sum() / main[0]
    return float(isi), float(beyond)


def pam4_eyes(main, isi, levels):
    """Peak-distortion height of the lower, middle and upper eye.

    levels are the four symbol levels, lowest first, in the pulse's input
    volts. Eye k lies between L_k and L_k+1, and the worst symbols around
    it swing the ISI by (L_3 - L_0) sum|h_k|:

        eye_k = (L_k+1 - L_k) h0 - (L_3 - L_0) sum|h_k|
    """
    levels = np.asarray(levels, dtype=float)
    isi = np.asarray(isi, dtype=float)
    if levels.shape != (4,) or not np.all(np.diff(levels) > 0):
        raise MeasureError("four rising symbol levels are needed")
    if not (np.isfinite(main) and np.all(np.isfinite(isi))):
        raise MeasureError("a cursor is not a number")
    return np.diff(levels) * main - (levels[3] - levels[0]) * np.abs(isi).sum()


def pam4_eye_scan(time, response, ui, levels, before=3, after=WHOLE_TAIL, steps=200):
    """The three eyes at instants across one UI about the pulse peak."""
    peak = time[int(np.argmax(response))]
    instants = np.linspace(peak - 0.5 * ui, peak + 0.5 * ui, steps)
    eyes = np.empty((steps, 3))
    for index, instant in enumerate(instants):
        offsets, values = cursor_samples(time, response, instant, ui, before, after)
        eyes[index] = pam4_eyes(values[offsets == 0][0], values[offsets != 0], levels)
    return instants, eyes


def boundary_slope(time, response, t_sample, ui, levels, before=3, after=WHOLE_TAIL, dt=1e-12):
    """Steepest of the six worst-case eye boundaries at the sampling instant.

    The upper boundary of eye k is level k+1 under the symbols that pull it
    down most, the lower one level k under those that push it up most. Each
    moves as L h0' + sum a_k h_k' with the same symbols, in volts a second.
    """
    levels = np.asarray(levels, dtype=float)
    offsets, values = cursor_samples(time, response, t_sample, ui, before, after)
    _, later = cursor_samples(time, response, t_sample + dt, ui, before, after)
    _, earlier = cursor_samples(time, response, t_sample - dt, ui, before, after)
    derivative = (later - earlier) / (2 * dt)

    main = offsets == 0
    positive = values[~main] > 0
    pull_down = np.where(positive, levels[0], levels[3])
    push_up = np.where(positive, levels[3], levels[0])
    slopes = []
    for k in range(3):
        slopes.append(levels[k + 1] * derivative[main][0] + np.sum(pull_down * derivative[~main]))
        slopes.append(levels[k] * derivative[main][0] + np.sum(push_up * derivative[~main]))
    return float(np.max(np.abs(slopes)))


# ------------------------------------------------------------------------------
# Vertical margin
# ------------------------------------------------------------------------------
Q_1E12       = 7.03
SIGMA_NOISE  = 1.5e-3        # V rms at SIG
SIGMA_JITTER = 5e-12         # s rms


def margin(eye_min, slope, offset_residual, q=Q_1E12, sigma_n=SIGMA_NOISE, sigma_j=SIGMA_JITTER):
    offset_residual = np.atleast_1d(np.asarray(offset_residual, dtype=float))
    if offset_residual.size == 0 or not np.all(np.isfinite(offset_residual)):
        raise MeasureError("the residual offsets are missing or not numbers")
    if not (np.isfinite(eye_min) and np.isfinite(slope)):
        raise MeasureError("the eye or the slope is not a number")
    return eye_min / 2 - q * np.sqrt(sigma_n**2 + (slope * sigma_j) ** 2) - np.max(np.abs(offset_residual))


def margin_scan(time, response, ui, levels, offset_residual, before=3, after=WHOLE_TAIL, steps=200):
    """Eyes, boundary slope and margin at instants across one UI about the peak.

    The widest eye often lies on the pulse's rising edge, where jitter costs
    more than the eye gains, so the clock belongs at the largest margin.
    """
    instants, eyes = pam4_eye_scan(time, response, ui, levels, before, after, steps)
    slopes = np.array([boundary_slope(time, response, instant, ui, levels, before, after) for instant in instants])
    margins = np.array([margin(eye.min(), slope, offset_residual) for eye, slope in zip(eyes, slopes)])
    return instants, eyes, slopes, margins

