# ==============================================================================
# slicers.py  Behavioural slicers and D[23:0] words for the logic
# ==============================================================================
import numpy as np

from model import channel, link, prbs, tx
from model.blocks import DAC_BOTTOM
from model.waveform import MeasureError

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
UI = 500e-12
DAC_STEP = 5e-3               # V a code
CODE_MAX = 63
OUTER = 0.25                  # mean outer level at SIG about VZERO
NOISE_RMS = 1.5e-3
SIGMA_RAW = 10e-3             # raw slicer offset, one sigma
TRIM_RATIO = 0.005            # dC/C of one trim unit
SHORT_RESIDUAL = 0.06         # share of SIG left with SHORT closed
COMPRESSION = 0.05            # even-order term that squeezes the upper levels

# CTLE of the model, a zero below two poles
CTLE_ZERO = 400e6
CTLE_POLES = (2e9, 6e9)

# Trim strength at SIG of each threshold's slicers, which differs between the
# levels with each preamp's gain and common mode. Strength and unit ratio are
# fitted to the StrongARM's thresholds at trim codes +-1, +-16 and +-31 on the
# slicer bench at tt (within 2 % rms).
KINDS = ("lo", "mid", "hi")
TRIM_STRENGTH = {"lo": 0.301, "mid": 0.350, "hi": 0.270}

# slicer s = 3 * phase + kind, as TRIM[6s+5:6s] and D[4s+3:4s]
SLICERS = [f"s{degrees}{kind}" for degrees in (0, 180) for kind in KINDS]
PERIOD = prbs.PRBS7_PERIOD

# symbol of each slicer's four decisions in one CK250 cycle, the 180 degree
# decision the earlier of each slot
SYMBOL_OF = np.array([[2 * slot + 1 - slicer // 3 for slot in range(4)] for slicer in range(6)])
BIT_WEIGHT = np.array([1 << bit for bit in range(24)], dtype=np.int64)


# ------------------------------------------------------------------------------
# Signal at the slicers
# ------------------------------------------------------------------------------
def sig_transfer(freq, extra_loss_db=0.0):
    """Transmitter to SIG, channel and pads of the link model behind a CTLE.

    Extra loss follows the skin effect, extra_loss_db at 1 GHz and growing
    with the root of frequency.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    gain = np.empty(freq.size, dtype=complex)
    gain[0] = channel.transfer(0.0, ac_coupled=False)[0]
    with np.errstate(over="ignore", invalid="ignore"):
        gain[1:] = channel.transfer(freq[1:])
    gain[~np.isfinite(gain)] = 0.0

    ctle = (1 + s / (2 * np.pi * CTLE_ZERO)) / np.prod([1 + s / (2 * np.pi * pole) for pole in CTLE_POLES], axis=0)
    loss = 10 ** (-extra_loss_db * np.sqrt(freq / 1e9) / 20)
    return gain * ctle * loss


def sig_samples(extra_loss_db=0.0, compression=COMPRESSION, dt=5e-12, count=16384):
    """SIG about VZERO at each symbol of one PRBS7 period, and the levels sent.

    The pulse is sampled at the best instant of the nominal link, so extra
    loss lowers and smears the levels as the front end would see them.
    """
    freq = np.arange(count // 2 + 1) / (count * dt)
    ramp = tx.EDGE / 0.8
    _, nominal = link.pulse_response(freq, sig_transfer(freq), UI, ramp, dt)
    time, response = link.pulse_response(freq, sig_transfer(freq, extra_loss_db), UI, ramp, dt)
    after = int(0.9 * count * dt / UI) - 4
    instant, _ = link.best_sampling_time(time, nominal, UI, 1.0, 3, after)
    offsets, values = link.cursors(time, response, instant, UI, 3, after)
    _, reference = link.cursors(time, nominal, instant, UI, 3, after)

    levels = prbs.prbs7_symbols(PERIOD)
    amplitudes = (2.0 * levels - 3.0) / 3.0
    linear = np.zeros(PERIOD)
    scale = np.zeros(PERIOD)
    for offset, value, nominal_value in zip(offsets, values, reference):
        linear += value * np.roll(amplitudes, offset)
        scale += nominal_value * np.roll(amplitudes, offset)

    # front-end gain set on the nominal link, so extra loss lowers the levels
    linear *= OUTER / np.mean(scale[levels == 3])

    # upper levels compress in the mirror
    sig = linear - compression * np.maximum(linear, 0.0) ** 2 / OUTER
    return sig, levels


def eye_centres(sig, levels):
    """Centre and opening of each eye in volts about VZERO, LO first."""
    centres, openings = [], []
    for boundary in range(3):
        below = sig[levels == boundary].max()
        above = sig[levels == boundary + 1].min()
        centres.append((below + above) / 2)
        openings.append(above - below)
    return np.array(centres), np.array(openings)


# ------------------------------------------------------------------------------
# DAC and trim
# ------------------------------------------------------------------------------
def threshold(code, kind, step=DAC_STEP):
    """DAC output about VZERO for a 6-bit code of one window."""
    if not 0 <= code <= CODE_MAX:
        raise MeasureError(f"DAC code {code} outside 0..{CODE_MAX}")
    return (code + DAC_BOTTOM[kind]) * step


def code_of(volts, kind, step=DAC_STEP):
    """Fractional DAC code for a level about VZERO."""
    return volts / step - DAC_BOTTOM[kind]


def trim_offset(code, kind, strength=TRIM_STRENGTH, trim_ratio=TRIM_RATIO):
    """Threshold shift of a trim code: sign, then 5 bits of capacitance.

    offset = S ln(1 + m dC/C), positive (threshold raised) with bit 5 low.
    """
    if not 0 <= code < 64:
        raise MeasureError(f"trim code {code} outside 0..63")
    steps = -(code & 31) if code & 32 else code & 31
    return trim_shift(steps, kind, strength, trim_ratio)


def trim_shift(steps, kind, strength=TRIM_STRENGTH, trim_ratio=TRIM_RATIO):
    """Threshold shift of a signed number of trim steps."""
    return float(np.sign(steps) * strength[kind] * np.log1p(abs(steps) * trim_ratio))


def offset_from_step(turn, kind, strength=TRIM_STRENGTH, trim_ratio=TRIM_RATIO):
    """Raw offset at SIG from the step at which the decision turns, through the trim law.

    The offset lies between the shifts of the last step that gives 1 and the
    first that gives 0, taken midway. A turn at either end of the range is out
    of reach of the trim.
    """
    if turn <= -31 or turn >= 32:
        raise MeasureError(f"the {kind} slicer's offset lies beyond its trim range (turn at step {turn})")
    return (trim_shift(turn - 1, kind, strength, trim_ratio) + trim_shift(turn, kind, strength, trim_ratio)) / 2


def trim_law(lsb, full):
    """Strength S and dC/C of one unit from the shift of code 1 and of code 31.

    full / lsb = ln(1 + 31 r) / ln(1 + r) falls from 31 as r grows, so r is
    found by bisection. Returns (S, r).
    """
    ratio = full / lsb
    if not 1.0 < ratio < 31.0:
        raise MeasureError(f"trim range {full * 1e3:.2f} mV and LSB {lsb * 1e3:.2f} mV fit no logarithmic law")
    low, high = 1e-6, 1e3
    for _ in range(200):
        middle = (low * high) ** 0.5
        if np.log1p(31 * middle) / np.log1p(middle) > ratio:
            low = middle
        else:
            high = middle
    r = (low * high) ** 0.5
    return lsb / np.log1p(r), r


def trim_lsb(kind):
    return trim_offset(1, kind)


def trim_range(kind):
    return trim_offset(31, kind)


# ------------------------------------------------------------------------------
# Six slicers
# ------------------------------------------------------------------------------
class Slicers:
    """Six slicers on SIG at half rate, with offsets, trim and noise.

    raw and run are offsets in volts at the slicer input, index 3 * phase +
    kind. raw is seen in every mode and run only with CAL low, as an offset of
    the input switch that calibration cannot see.
    """

    def __init__(self, seed=1, raw=None, run=None, extra_loss_db=0.0, compression=COMPRESSION,
                 samples=None, step=DAC_STEP, strength=TRIM_STRENGTH, trim_ratio=TRIM_RATIO, symbol_of=SYMBOL_OF):
        self.rng = np.random.default_rng(seed)
        self.raw = self.rng.normal(0.0, SIGMA_RAW, 6) if raw is None else np.asarray(raw, dtype=float)
        self.run = np.zeros(6) if run is None else np.asarray(run, dtype=float)
        if self.raw.shape != (6,) or self.run.shape != (6,):
            raise MeasureError("raw and run offsets need one value for each of the six slicers")
        self.step, self.strength, self.trim_ratio = step, strength, trim_ratio
        self.symbol_of = np.asarray(symbol_of)
        if self.symbol_of.shape != (6, 4) or sorted(self.symbol_of.ravel()) != sorted(SYMBOL_OF.ravel()):
            raise MeasureError("the symbol order needs each of the eight symbols of a word on three slicers")

        # measured SIG at the symbols of one PRBS7 period, or the model's own link
        if samples is None:
            self.sig, self.levels = sig_samples(extra_loss_db, compression)
        else:
            self.sig, self.levels = (np.asarray(values) for values in samples)
            if self.sig.shape != (PERIOD,) or self.levels.shape != (PERIOD,):
                raise MeasureError(f"SIG samples need {PERIOD} symbols with their levels")
        self.kinds = [KINDS[slicer % 3] for slicer in range(6)]
        self.symbol = 0

    # settings as the lane ports carry them
    def thresholds(self, code_word):
        codes = [(code_word >> (6 * kind)) & 63 for kind in range(3)]
        return np.array([threshold(codes[slicer % 3], self.kinds[slicer], self.step) for slicer in range(6)])

    def trims(self, trim_word):
        return np.array([trim_offset((trim_word >> (6 * slicer)) & 63, self.kinds[slicer], self.strength, self.trim_ratio)
                         for slicer in range(6)])

    def residual(self, trim_word, cal=False):
        """Input-referred offset left after trim, in volts."""
        offset = self.raw - self.trims(trim_word)
        return offset if cal else offset + self.run

    def word(self, code_word, trim_word, short=False, cal=False):
        """D[23:0] for one CK250 cycle, bit 4 * slicer + slot."""
        vth = self.thresholds(code_word)
        index = (self.symbol + self.symbol_of) % PERIOD
        self.symbol = (self.symbol + 8) % PERIOD

        # With CAL both inputs sit on the slicer's own threshold.
        if cal:
            difference = np.zeros((6, 4))
        else:
            sig = self.sig[index] * (SHORT_RESIDUAL if short else 1.0)
            difference = sig - vth[:, None]
        difference = difference + self.residual(trim_word, cal)[:, None]
        difference += self.rng.normal(0.0, NOISE_RMS, (6, 4))
        return int(np.dot((difference > 0).ravel().astype(np.int64), BIT_WEIGHT))

    def eye_codes(self):
        """Centre of each eye in fractional DAC codes, LO first, and the openings in volts."""
        centres, openings = eye_centres(self.sig, self.levels)
        return np.array([code_of(centres[kind], KINDS[kind], self.step) for kind in range(3)]), openings
