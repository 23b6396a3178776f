# ==============================================================================
# test_channel.py  Channel model against its ngspice ladder
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import channel, tx

ROOT = Path(__file__).resolve().parents[1]
LADDER = ROOT / "benches" / "channel.sp"
UI = 500e-12


def run_ngspice(folder, deck_text, data_name):
    deck = folder / "bench.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    data = folder / data_name
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert data.exists(), "ngspice wrote no data\n" + result.stdout[-2000:]
    return np.loadtxt(data, skiprows=1)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
def test_pulse_response_matches_ngspice(tmp_path):
    # Two streams that differ in one symbol, so their difference is one pulse
    # from the lowest level to the highest, free of the step out of idle.
    t_start = 1e-9
    base = [0] * 12
    pulse = [0, 0, 3] + [0] * 9
    tx.write_source(tmp_path / "tx_base.sp", base, ui=UI, t_start=t_start, subckt="tx_base")
    tx.write_source(tmp_path / "tx_pulse.sp", pulse, ui=UI, t_start=t_start, subckt="tx_pulse")
    deck = f"""* channel pulse response
.include {LADDER}
.include tx_base.sp
.include tx_pulse.sp

XTXA TXPA TXNA tx_pulse
XCHA TXPA TXNA RXPA RXNA channel
XTXB TXPB TXNB tx_base
XCHB TXPB TXNB RXPB RXNB channel

* receivers, 100 ohm differential with their pads
RLPA RXPA 0 50
RLNA RXNA 0 50
CLPA RXPA 0 200f
CLNA RXNA 0 200f
RLPB RXPB 0 50
RLNB RXNB 0 50
CLPB RXPB 0 200f
CLNB RXNB 0 200f

.control
set num_threads=1
tran 2p 6n 0 2p
let vpulse = v(rxpa) - v(rxna) - v(rxpb) + v(rxnb)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt vpulse
.endc
.end
"""
    data = run_ngspice(tmp_path, deck, "pulse.txt")
    time, volts = data[:, 0], data[:, 1]
    assert time[-1] > 5.9e-9

    height = 2 * tx.SWING * 2
    simulated = volts / height

    model_time, model_volts = channel.pulse_response(UI, 1e-12, t_start=t_start + 2 * UI,
                                                     duration=40e-9)
    expected = np.interp(time, model_time, model_volts)
    peak = expected.max()

    assert 0.2 < peak < 0.5
    assert np.abs(simulated - expected).max() < 0.03 * peak


# ------------------------------------------------------------------------------
# Insertion loss and transfer
# ------------------------------------------------------------------------------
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
ac lin 500 10meg 5g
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
    assert abs(freq[at_1g] - 1e9) < 1e3
    assert loss[at_1g] == pytest.approx(7.0, abs=0.2)

    assert np.abs(loss - channel.insertion_loss_db(freq)).max() < 0.1

    model_gain = channel.transfer(freq)
    gain_error = 20 * np.log10(np.abs(gain) / np.abs(model_gain))
    assert np.abs(gain_error).max() < 0.1


def test_transfer_dc_gain():
    # half of the source, less the drop across both lines' DC resistance
    series = 2 * channel.R_DC * channel.LENGTH
    expected = 100.0 / (2 * tx.R_SOURCE + 100.0 + series)
    assert channel.transfer(0.0, ac_coupled=False)[0] == pytest.approx(expected, rel=1e-9)
    assert abs(channel.transfer(1e3)[0]) < 0.1 * expected


# ------------------------------------------------------------------------------
# Generated ladder
# ------------------------------------------------------------------------------
def test_committed_ladder_is_current(tmp_path):
    fresh = tmp_path / "channel.sp"
    channel.write_ladder(fresh)
    assert fresh.read_text() == LADDER.read_text(), \
        "benches/channel.sp is stale, rerun python3 -m model.channel"
