# ==============================================================================
# test_demux_check.py  Demux order, decision times
# ==============================================================================
import numpy as np
import pytest

from benches.demux_check import PERIOD, decision_delays, order_latency
from model.waveform import MeasureError

PATTERN = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0, 1, 0, 1, 0])


def square(times, levels, step=1e-12):
    """Edges of 2 ps between levels held from each time."""
    time = [0.0]
    value = [levels[0]]
    for instant, level in zip(times[1:], levels[1:]):
        time += [instant - step, instant + step]
        value += [value[-1], level]
    return np.array(time), np.array(value, dtype=float)


def test_decision_delay_after_the_clock():
    clock_time, clock = square([0.0, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9], [0, 1, 0, 1, 0, 1])
    data_time, data = square([0.0, 1.15e-9, 2.48e-9], [0, 1, 0])
    time = np.union1d(clock_time, data_time)
    delays = decision_delays(time, np.interp(time, clock_time, clock), np.interp(time, data_time, data), 0.5)
    assert delays == pytest.approx([150e-12, 480e-12], abs=1e-15)


def test_decision_delay_needs_a_clock_first():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="no data change"):
        decision_delays(time, np.zeros(3), np.array([0.0, 1.0, 1.0]), 0.5)


def reads_for(latency, first_launch=5.1e-9, count=6, offset=0.25e-9):
    """CK4 falls and Q0..Q3 for a demux of the given latency."""
    reads = first_launch + offset + np.arange(count) * 4 * PERIOD + 8 * PERIOD
    q_bits = np.zeros((count, 4), dtype=int)
    for read, instant in enumerate(reads):
        cycle = int(np.floor((instant - first_launch) / PERIOD))
        for slot in range(4):
            q_bits[read, slot] = PATTERN[cycle - (latency - slot)]
    return reads, q_bits


@pytest.mark.parametrize("latency", [7, 8])
def test_order_latency_known(latency):
    reads, q_bits = reads_for(latency)
    assert order_latency(reads, q_bits, 5.1e-9, PATTERN) == latency


def test_half_cycle_phase_reads_the_same_latency():
    # a 180 degree stream launches half a cycle later, so its reads fall 0.75 cycle after its edges
    reads, q_bits = reads_for(7, offset=0.75e-9)
    assert order_latency(reads, q_bits, 5.1e-9, PATTERN) == 7


def test_swapped_outputs_fail():
    reads, q_bits = reads_for(7)
    with pytest.raises(MeasureError, match=r"latencies \[\] agree"):
        order_latency(reads, q_bits[:, ::-1], 5.1e-9, PATTERN)


def test_flipped_bit_fails():
    reads, q_bits = reads_for(7)
    q_bits[2, 1] ^= 1
    with pytest.raises(MeasureError, match="not exactly one"):
        order_latency(reads, q_bits, 5.1e-9, PATTERN)


@pytest.mark.parametrize("q_bits, pattern, message", [
    (np.zeros((6, 3)), PATTERN, "four outputs"),
    (np.zeros((6, 4)), [], "empty"),
])
def test_garbled_order_input_fails(q_bits, pattern, message):
    reads, _ = reads_for(7)
    with pytest.raises(MeasureError, match=message):
        order_latency(reads, q_bits, 5.1e-9, pattern)
