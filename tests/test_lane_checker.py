# ==============================================================================
# test_lane_checker.py  D[23:0] words through the logic's compiled checker
# ==============================================================================
import numpy as np
import pytest

from benches import lane_checker
from model import prbs
from model.waveform import MeasureError


def packed_words(count, earlier_phase=1, start=5):
    """D words of PRBS7 symbols, the given phase's decision the earlier symbol of each slot.

    The transistor lane delivers its 180 degree decision first: it leaves its
    two retime latches with the 0 degree decision of the next CKB0 rise.
    """
    symbols = np.asarray(prbs.prbs7_symbols(start + 8 * count))[start:]
    words = []
    for word in range(count):
        value = 0
        for slot in range(4):
            for phase in (0, 1):
                level = symbols[8 * word + 2 * slot + (phase != earlier_phase)]
                for kind in range(3):
                    value |= int(level > kind) << (4 * (3 * phase + kind) + slot)
        words.append(value)
    return np.array(words)


def test_lane_order_checks_clean(tmp_path):
    later, mismatches = lane_checker.checker_counts(packed_words(24), tmp_path)
    assert later.size == 12 and np.all(np.diff(later) == 2)
    assert np.all(mismatches[1:] == 0)
    assert (tmp_path / "words.hex").read_text().count("\n") == 24


def test_one_wrong_decision_is_counted_three_times(tmp_path):
    # one MID decision flips one Gray MSB, which the checker sees as received
    # and again in the two predictions that use it
    words = packed_words(24)
    words[13] ^= 1 << (4 * 1 + 2)
    _, mismatches = lane_checker.checker_counts(words, tmp_path)
    assert mismatches[1:].sum() == 3


def test_zero_degree_first_does_not_check(tmp_path):
    _, mismatches = lane_checker.checker_counts(packed_words(24, earlier_phase=0), tmp_path)
    assert mismatches[1:].sum() > 100


@pytest.mark.parametrize("words", [np.array([1]), np.array([1, 1 << 24]), np.array([1.5, 2.0]),
                                   np.zeros((2, 2), dtype=int)])
def test_bad_words_fail(words, tmp_path):
    with pytest.raises(MeasureError):
        lane_checker.checker_counts(words, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_checker.shutil, "which", lambda name: None)
    with pytest.raises(MeasureError, match="iverilog is not installed"):
        lane_checker.checker_counts(packed_words(4), tmp_path)


@pytest.mark.parametrize("text", [
    "pair 1 gray 0000abcd mismatches 0\nend 3\n",
    "pair 1 gray 0000abcd mismatches 0\npair 3 gray 0000abcd mismatches 2\n",
    "pair 1 gray xxxxabcd mismatches 0\npair 3 gray 0000abcd mismatches 2\nend 4\n",
    "pair 1 gray 0000abcd mismatches 0\nWARNING: not enough words\npair 3 gray 0000abcd mismatches 2\nend 4\n",
    "pair 1 gray 0000abcd mismatches 0\npair 5 gray 0000abcd mismatches 2\nend 6\n",
    "end 4\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(MeasureError):
        lane_checker.parse_counts(text, 4)


def test_whole_output_parses():
    later, mismatches = lane_checker.parse_counts(
        "pair 1 gray 0000abcd mismatches 0\npair 3 gray 0000abcd mismatches 2\nend 4\n", 4)
    assert list(later) == [1, 3] and list(mismatches) == [0, 2]
