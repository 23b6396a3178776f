# ==============================================================================
# test_rtl_slicers.py  Slicer model of the logic bench
# ==============================================================================
import numpy as np
import pytest

from model import prbs, slicers
from model.waveform import MeasureError


# ------------------------------------------------------------------------------
# DAC and trim
# ------------------------------------------------------------------------------
def test_threshold_from_window_bottoms():
    assert slicers.threshold(0, "hi") == pytest.approx(-40e-3)
    assert slicers.threshold(32, "mid") == pytest.approx(0.0)
    assert slicers.threshold(63, "lo") == pytest.approx(40e-3)
    assert slicers.code_of(0.2, "hi") == pytest.approx(48.0)


def test_trim_law_and_sign():
    # S ln(1 + m dC/C) with S = 270 mV and dC/C = 0.005 for HI
    assert slicers.trim_offset(1, "hi") == pytest.approx(0.270 * np.log(1.005))
    assert slicers.trim_offset(33, "hi") == pytest.approx(-0.270 * np.log(1.005))
    assert slicers.trim_range("lo") == pytest.approx(0.301 * np.log(1 + 31 * 0.005))
    assert slicers.trim_offset(0, "mid") == 0.0


def test_trim_law_against_the_slicer_bench():
    # thresholds at codes 1, 16 and 31 less those at -1, -16 and -31, halved (slicer bench, tt)
    measured = {"lo": (1.475, 23.25, 42.925), "mid": (1.675, 27.0, 50.025), "hi": (1.375, 21.3, 38.275)}
    for kind, shifts in measured.items():
        for code, shift in zip((1, 16, 31), shifts):
            assert slicers.trim_offset(code, kind) * 1e3 == pytest.approx(shift, rel=0.05)
        assert slicers.trim_range(kind) >= 22.5e-3


@pytest.mark.parametrize("call", [lambda: slicers.threshold(64, "mid"),
                                  lambda: slicers.threshold(-1, "lo"),
                                  lambda: slicers.trim_offset(64, "hi")])
def test_codes_out_of_range_fail(call):
    with pytest.raises(MeasureError):
        call()


# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------
def test_eye_centres_take_inner_samples():
    levels = np.tile([0, 1, 2, 3], 4)
    sig = np.tile([-0.3, -0.1, 0.1, 0.3], 4)
    sig[5] = -0.05
    centres, openings = slicers.eye_centres(sig, levels)
    assert centres == pytest.approx([-0.2, 0.025, 0.2])
    assert openings == pytest.approx([0.2, 0.15, 0.2])


def test_outer_level_and_extra_loss():
    sig, levels = slicers.sig_samples(compression=0.0)
    assert sig[levels == 3].mean() == pytest.approx(slicers.OUTER)
    _, open_nominal = slicers.eye_centres(sig, levels)
    _, open_lossy = slicers.eye_centres(*slicers.sig_samples(extra_loss_db=2.0, compression=0.0))
    assert np.all(open_lossy < open_nominal - 20e-3)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
def quiet_model(raw):
    model = slicers.Slicers(seed=3, raw=raw)
    model.sig = np.full(slicers.PERIOD, -0.1)
    model.sig[0] = 0.1
    return model


def test_word_bit_order():
    # LO at -200 mV, MID at 0, HI at +200 mV; only symbol 0 lies above MID,
    # and the 180 degree MID slicer decides it in slot 0
    code_word = 48 << 12 | 32 << 6 | 15
    model = quiet_model(np.zeros(6))
    assert model.word(code_word, 0) == 0x01F00F
    assert model.word(code_word, 0) == 0x00F00F


def test_calibration_sees_offset_alone():
    model = quiet_model([50e-3, -50e-3] * 3)
    assert model.word(0, 0, short=True, cal=True) == 0x0F0F0F
    model = quiet_model([-50e-3, 50e-3] * 3)
    assert model.word(0, 0, short=True, cal=True) == 0xF0F0F0


def test_trim_cancels_offset_in_calibration():
    # +31 on every slicer takes 45.8 to 63.4 mV off the offset
    model = quiet_model([70e-3] * 6)
    assert model.word(0, int("011111" * 6, 2), cal=True) == 0xFFFFFF
    model = quiet_model([30e-3] * 6)
    assert model.word(0, int("011111" * 6, 2), cal=True) == 0


def test_wrong_offset_count_fails():
    with pytest.raises(MeasureError):
        slicers.Slicers(raw=[0.0] * 5)


def test_symbol_order_must_cover_the_word():
    order = slicers.SYMBOL_OF.copy()
    order[0, 0] = order[0, 1]
    with pytest.raises(MeasureError):
        slicers.Slicers(symbol_of=order)
    with pytest.raises(MeasureError):
        slicers.Slicers(symbol_of=slicers.SYMBOL_OF[:, :3])


LAW = {"lo": 0.1, "mid": 0.1, "hi": 0.2}


def test_offset_midway_between_the_steps_of_the_turn():
    # decision 1 at step 3, 0 at step 4
    expected = (0.1 * np.log1p(3 * 0.05) + 0.1 * np.log1p(4 * 0.05)) / 2
    assert slicers.offset_from_step(4, "lo", LAW, 0.05) == pytest.approx(expected)
    assert slicers.offset_from_step(-3, "lo", LAW, 0.05) == pytest.approx(-expected)
    assert slicers.offset_from_step(4, "hi", LAW, 0.05) == pytest.approx(2 * expected)


def test_offset_about_zero():
    # 1 at step -1, 0 at step 0: the offset lies half a step below zero
    assert slicers.offset_from_step(0, "mid", LAW, 0.05) == pytest.approx(-0.05 * np.log1p(0.05))


@pytest.mark.parametrize("turn", [-31, 32])
def test_offset_beyond_the_trim_fails(turn):
    with pytest.raises(MeasureError, match="beyond its trim range"):
        slicers.offset_from_step(turn, "mid", LAW, 0.05)


def test_trim_law_recovers_its_parameters():
    strength, ratio = 0.07, 0.05
    lsb = strength * np.log1p(ratio)
    full = strength * np.log1p(31 * ratio)
    found = slicers.trim_law(lsb, full)
    assert found[0] == pytest.approx(strength, rel=1e-6)
    assert found[1] == pytest.approx(ratio, rel=1e-6)


def test_trim_law_rejects_a_range_below_its_lsb():
    with pytest.raises(MeasureError):
        slicers.trim_law(3e-3, 2e-3)
    with pytest.raises(MeasureError):
        slicers.trim_law(1e-3, 40e-3)


def test_measured_samples_set_the_eye_centres():
    levels = np.asarray(prbs.prbs7_symbols(slicers.PERIOD))
    sig = (2.0 * levels - 3.0) / 3.0 * 0.25
    model = slicers.Slicers(samples=(sig, levels), step=4e-3)
    centres, openings = model.eye_codes()
    assert centres[1] == pytest.approx(-slicers.DAC_BOTTOM["mid"])
    assert centres[2] == pytest.approx(2 / 3 * 0.25 / 4e-3 - slicers.DAC_BOTTOM["hi"])
    assert openings == pytest.approx([0.25 * 2 / 3] * 3)


def test_measured_samples_of_the_wrong_length_fail():
    with pytest.raises(MeasureError):
        slicers.Slicers(samples=(np.zeros(10), np.zeros(10)))
