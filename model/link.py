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


def centred_sampling_time(time, response, ui, amplitude, before=3, after=12, steps=200):
    """Middle of the open span of the peak-distortion eye around its best instant.

    The centre of the horizontal opening is less sensitive to the difference
    between the small-signal pulse and the large-signal eye than the peak.
    Returns the instant and the eye there; a closed eye falls back to the peak.
    """
    instants, eyes = eye_scan(time, response, ui, amplitude, before, after, steps)
    best = int(np.argmax(eyes))
    if eyes[best] <= 0:
        return instants[best], eyes[best]
    left, right = best, best
    while left > 0 and eyes[left - 1] > 0:
        left -= 1
    while right < steps - 1 and eyes[right + 1] > 0:
        right += 1
    centre = (left + right) // 2
    return instants[centre], eyes[centre]


def sequence_samples(symbol_amplitudes, offsets, values):
    """Linear superposition of a symbol sequence through the sampled pulse.

    Sample n = sum_k a[n - k] h_k, over the cursors that the sequence covers.
    """
    amplitudes = np.asarray(symbol_amplitudes, dtype=float)
    samples = np.zeros(amplitudes.size)
    for offset, value in zip(offsets, values):
        shifted = np.zeros(amplitudes.size)
        if offset >= 0:
            shifted[offset:] = amplitudes[:amplitudes.size - offset]
        else:
            shifted[:offset] = amplitudes[-offset:]
        samples += value * shifted
    return samples
