# ==============================================================================
# lane.py  Empyx lane bench: block runs, link model, transistor lane
# ==============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from model import bits as bitcheck
from model import energy, eye, link, prbs, timing, tx
from model.spice import SpiceError, flatten_metered, printed_values, read_subcircuits, run_ngspice
from model.waveform import MeasureError, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------
UI = 500e-12                 # 2 GBd
BIT_RATE = 4e9
EDGE = 60e-12                # transmitter 10-90 %
RAMP = EDGE / 0.8            # linear ramp with that 10-90 % time
OUTER_EMF = 0.8              # open-circuit outer level, differential, for +-400 mV at a matched load
CLOCK_EDGE = 30e-12
DAC_STEP = 5e-3              # nominal; the lane uses the step measured at its corner
DAC_BOTTOM = {"hi": -8, "mid": -32, "lo": -55}   # code 0 of each window, in steps from the centre tap
CODE_MAX = 63

# Gated nodes float in idle, held only by leakage, so the operating point and
# the first steps of a transient stall on supply-meter currents. A 10 Gohm
# shunt on every node and a 100 pA current tolerance are far below any
# current that a figure of the lane depends on.
OPTIONS = "option rshunt=1e10 abstol=1e-10"

T_DATA = 1e-9                # transmitter leaves its common mode
T_RESET = 3e-9               # RSTB rises, divider clock still gated
T_WAKE = 5e-9                # IDLE falls
SETTLE = 20e-9               # symbols compared and eyes measured from here after wake
CHECKED = 130                # symbols compared through the demuxes, at least 127
PIPELINE = 12e-9             # demux and word latency

LEVELS = ["analog/afe.sp", "analog/slicer3.sp", "analog/rx_lane.sp"]
SLICERS = [("s0lo", 0), ("s0mid", 0), ("s0hi", 0), ("s180lo", 1), ("s180mid", 1), ("s180hi", 1)]
DEMUX_INPUTS = ["r0lo", "r0mid", "r0hi", "s180lo", "s180mid", "s180hi"]
BUDGET_MW = {"rx_pad": 0.0, "cal_short": 0.0, "cg_term": 6.1, "cg_bias": 0.4, "ctle": 4.0, "mirror_diff": 2.0,
             "zero_replica": 1.5, "thr_dac": 1.0, "bias_gen": 0.5, "slicer": 1.5, "clk_buf": 1.5,
             "clk_div": None, "retime_latch": None, "demux4": None}
SHARED_BUDGET = ("clk_div", "retime_latch", "demux4", 3.0)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def say(text):
    print(f"lane: {text}")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
class Lane:
    def __init__(self, root, header, netlist):
        self.root = Path(root)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in [self.header, self.netlist] + [self.root / level for level in LEVELS]:
            if not path.exists():
                raise SpiceError(f"missing netlist {path}")
        self.leaves = read_subcircuits(self.netlist.read_text())
        levels = {}
        for level in LEVELS:
            levels.update(read_subcircuits((self.root / level).read_text()))
        self.levels = levels
        body, ports, metered = flatten_metered(levels, "rx_lane", self.leaves)
        self.ports = ports
        self.metered = metered
        self.flat = "\n".join([".subckt rx_lane_metered " + " ".join(ports + metered)] + body + [".ends rx_lane_metered"])

    def include(self):
        return "\n".join([f".include {self.header}", f".include {self.netlist}",
                          f".include {self.root / 'benches' / 'channel.sp'}", self.flat])

    def instance(self, nodes):
        """X line of the flat lane; nodes maps port names to bench nets."""
        nodes = dict({"vss": "0", "vdd": "vdd"}, **nodes)
        named = [nodes.get(port.lower(), port.lower()) for port in self.ports]
        return "XLANE " + " ".join(named + [m for m in self.metered]) + " rx_lane_metered"


def static_inputs(trims, codes, vdd):
    """Trim and code levels through 1 kohm, as a register bank would drive them."""
    lines = []
    for index in range(36):
        level = vdd if (trims >> index) & 1 else 0.0
        lines.append(f"VTRIM{index} trim{index}_src 0 {level}\nRTRIM{index} trim{index}_src trim{index} 1k")
    for index in range(18):
        level = vdd if (codes >> index) & 1 else 0.0
        lines.append(f"VCODE{index} code{index}_src 0 {level}\nRCODE{index} code{index}_src code{index} 1k")
    return "\n".join(lines)


def meters(metered):
    return "\n".join(f"VM_{net} {net} vdd 0" for net in metered)


def clocks(delay, vdd, period=1e-9):
    high = period / 2 - CLOCK_EDGE
    return "\n".join([
        f"VCK0 ck0_src 0 PULSE(0 {vdd} {delay:.5e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.5e} {period})",
        "RCK0 ck0_src ck0 50",
        f"VCK180 ck180_src 0 PULSE(0 {vdd} {delay + period / 2:.5e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.5e} {period})",
        "RCK180 ck180_src ck180 50"])


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def frontend_runs(lane, folder, vdd):
    """Small-signal transfer from the transmitter through channel and afe to SIG,
    the DC transfer at the pads, and VZERO, all with the lane's own loading."""
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180"}
    deck = folder / "frontend.sp"
    deck.write_text(f"""* empyx front-end transfer
{lane.include()}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle 0 0
VSHORT short 0 0
VRSTB rstb 0 0
VCK0 ck0 0 0
VCK180 ck180 0 0
{static_inputs(0, 0, vdd)}
* transmitter and channel for AC
VEP emfp 0 0 AC 0.5
VEN emfn 0 0 AC -0.5
RSP emfp txp 50
RSN emfn txn 50
CTP txp 0 150f
CTN txn 0 150f
XCH txp txn padp padn channel
{lane.instance(nodes)}
.control
set num_threads=1
{OPTIONS}
op
let padcm = (v(padp) + v(padn)) / 2
echo "vzero = $&v(xlane.vzero)"
echo "sig0 = $&v(xlane.sig)"
echo "padcm = $&padcm"
let dac_step = (v(xlane.xdac.s110) - v(xlane.xdac.s000)) / 110
echo "dac_step = $&dac_step"
echo "dac_centre = $&v(xlane.xdac.s055)"
ac lin 800 50e6 40e9
wrdata frontend_ac.txt v(xlane.sig)
.endc
.end
""")
    run_ngspice(deck, folder)
    values = printed_values((folder / "frontend.log").read_text())
    for name in ("vzero", "sig0", "padcm", "dac_step", "dac_centre"):
        if name not in values:
            raise MeasureError(f"front-end run printed no {name}")
    freq, transfer = read_ac(folder / "frontend_ac.txt")
    freq = np.concatenate([[0.0], freq])
    transfer = np.concatenate([[transfer[0].real], transfer])

    dc_deck = folder / "frontend_dc.sp"
    dc_deck.write_text(f"""* empyx front-end DC transfer at the pads
{lane.include()}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle 0 0
VSHORT short 0 0
VRSTB rstb 0 0
VCK0 ck0 0 0
VCK180 ck180 0 0
{static_inputs(0, 0, vdd)}
VCM cm 0 {values['padcm']:.6f}
VDIFF dp cm 0
EDN dn cm dp cm -1
RSP dp padp 50
RSN dn padn 50
{lane.instance(nodes)}
.control
set num_threads=1
{OPTIONS}
set wr_singlescale
set wr_vecnames
dc VDIFF -0.5 0.5 0.05
let pad = v(padp) - v(padn)
wrdata frontend_dc.txt pad v(xlane.sig)
.endc
.end
""")
    run_ngspice(dc_deck, folder)
    data = read_wrdata(folder / "frontend_dc.txt", ["pad", "v(xlane.sig)"], scale="v-sweep")
    return {"freq": freq, "transfer": transfer, "vzero": values["vzero"], "sig0": values["sig0"],
            "dac_step": values["dac_step"], "dac_centre": values["dac_centre"],
            "dc_pad": data["pad"], "dc_sig": data["v(xlane.sig)"]}


def read_ac(path):
    """wrdata of an AC run: frequency, real and imaginary parts."""
    if not Path(path).exists():
        raise MeasureError(f"missing AC data {path}")
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words[:3]])
        except ValueError:
            raise MeasureError(f"unreadable AC line in {path}: {line!r}")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 16 or data.shape[1] != 3:
        raise MeasureError(f"AC data in {path} is too short or ragged")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def clock_delay_run(lane, folder, vdd):
    """Delay from the CK0 pin to the 0 degree slicers' clock, with the lane's own load."""
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180"}
    deck = folder / "clock.sp"
    deck.write_text(f"""* empyx clock delay
{lane.include()}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle 0 0
VSHORT short 0 0
VRSTB rstb 0 {vdd}
{static_inputs(0, 0, vdd)}
{clocks(1e-9, vdd)}
RPP padp 0 1meg
RPN padn 0 1meg
{lane.instance(nodes)}
.control
set num_threads=1
{OPTIONS}
set wr_singlescale
set wr_vecnames
tran 2p 4n 0 20p
wrdata clock.txt v(ck0) v(xlane.ckb0)
.endc
.end
""")
    run_ngspice(deck, folder)
    data = read_wrdata(folder / "clock.txt", ["v(ck0)", "v(xlane.ckb0)"])
    pin = timing.crossings(data["time"], data["v(ck0)"], vdd / 2, +1)
    slicer = timing.crossings(data["time"], data["v(xlane.ckb0)"], vdd / 2, +1)
    pin = pin[pin > 2e-9]
    slicer = slicer[slicer > pin[0]]
    if pin.size == 0 or slicer.size == 0:
        raise MeasureError("the clock run shows no clock edge at the slicers")
    return slicer[0] - pin[0]


def aperture_run(lane, folder, vdd, thresholds, clock_delay):
    """Sampling instant of each slicer after its clock crosses VDD/2.

    A slicer decides on its input some tens of picoseconds after the clock
    edge, while the tail turns on and the input pair integrates. Three slicer3
    behind their own clk_buf each see a 1 mV/ps rising step across one
    threshold, moved 5 ps later every clock cycle from 100 ps before the clock
    is expected at the slicer; the decision turns from 1 to 0 where the step
    passes the sampling instant.
    """
    folder.mkdir(parents=True, exist_ok=True)
    period, start = 1e-9, 3e-9
    offsets = np.arange(-100e-12, 151e-12, 5e-12)
    edges = start + np.arange(offsets.size) * period
    swing, ramp = 0.04, 80e-12
    sources = []
    for kind in ("lo", "mid", "hi"):
        low, high = thresholds[kind] - swing, thresholds[kind] + swing
        points = [(0.0, low)]
        for edge, offset in zip(edges, offsets):
            middle = edge + CLOCK_EDGE / 2 + clock_delay + offset
            points += [(middle - ramp / 2, low), (middle + ramp / 2, high),
                       (edge + 0.45e-9, high), (edge + 0.55e-9, low)]
        pwl = " ".join(f"{time:.5e} {level:.5f}" for time, level in points)
        sources.append(f"VSIG{kind} sig{kind}_src 0 PWL({pwl})\nRSIG{kind} sig{kind}_src sig{kind} 100")
        sources.append(f"VTH{kind} vth{kind} 0 {thresholds[kind]:.5f}")
    trims = " ".join(["0"] * 18)
    slicers = []
    for kind in ("lo", "mid", "hi"):
        slicers.append(f"XCB{kind} ck en ckb{kind} ckbn{kind} vdd 0 clk_buf\nCW{kind} ckb{kind} 0 25f\n"
                       f"XS{kind} sig{kind} vthhi vthmid vthlo ckb{kind} {trims} {kind}hi {kind}mid {kind}lo vdd 0 slicer3")
    high_time = period / 2 - CLOCK_EDGE
    deck = folder / "aperture.sp"
    deck.write_text(f"""* empyx slicer sampling instant
.include {lane.header}
.include {lane.netlist}
.include {lane.root / 'analog' / 'slicer3.sp'}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCK ck_src 0 PULSE(0 {vdd} {start:.5e} {CLOCK_EDGE} {CLOCK_EDGE} {high_time:.5e} {period})
RCK ck_src ck 50
{chr(10).join(sources)}
{chr(10).join(slicers)}
.control
set num_threads=1
{OPTIONS}
set wr_singlescale
set wr_vecnames
tran 2p {edges[-1] + 2 * period:.4e} 0 20p
wrdata aperture.txt v(ckblo) v(ckbmid) v(ckbhi) v(lolo) v(midmid) v(hihi)
.endc
.end
""")
    run_ngspice(deck, folder)
    names = ["v(ckblo)", "v(ckbmid)", "v(ckbhi)", "v(lolo)", "v(midmid)", "v(hihi)"]
    data = read_wrdata(folder / "aperture.txt", names)
    instants = {}
    for kind, clock, output in (("lo", "v(ckblo)", "v(lolo)"), ("mid", "v(ckbmid)", "v(midmid)"), ("hi", "v(ckbhi)", "v(hihi)")):
        crossings = timing.crossings(data["time"], data[clock], vdd / 2, +1)
        crossings = crossings[crossings > start - 0.5e-9][:offsets.size]
        if crossings.size != offsets.size:
            raise MeasureError(f"the aperture run shows {crossings.size} clock edges at the {kind} slicer, not {offsets.size}")
        steps = edges + CLOCK_EDGE / 2 + clock_delay + offsets - crossings
        decided = value_at(data["time"], data[output], crossings + 0.95e-9) > vdd / 2   # held by the SR latch until the next edge
        try:
            instants[kind] = timing.aperture(steps, decided)
        except MeasureError as error:
            raise MeasureError(f"{kind} slicer: {error}") from None
    return instants


# ------------------------------------------------------------------------------
# Thresholds from the afe DC transfer
# ------------------------------------------------------------------------------
def level_means(front):
    """SIG levels of the four symbols from the afe's DC transfer at the pads."""
    pad_levels = np.array([-1.0, -1.0 / 3, 1.0 / 3, 1.0]) * OUTER_EMF / 2
    dc_levels = np.interp(pad_levels, front["dc_pad"], front["dc_sig"])
    centre = np.interp(0.0, front["dc_pad"], front["dc_sig"])
    if not np.all(np.diff(dc_levels) > 0):
        raise MeasureError("SIG does not rise through the four levels as PADP - PADN rises")
    return dc_levels, centre


def threshold_codes(means, centre, step=DAC_STEP):
    """Codes nearest the midpoints of the levels, for a DAC whose centre tap
    sits at centre and whose string rises by step a code."""
    if not step > 0:
        raise MeasureError(f"DAC step {step} V is not positive")
    thresholds = {"lo": (means[0] + means[1]) / 2, "mid": (means[1] + means[2]) / 2, "hi": (means[2] + means[3]) / 2}
    codes = {}
    for name, value in thresholds.items():
        code = int(round((value - centre) / step - DAC_BOTTOM[name]))
        if code < 0 or code > CODE_MAX:
            raise MeasureError(f"threshold {name} at {value:.4f} V lies outside its DAC window about {centre:.4f} V")
        codes[name] = code
    word = (codes["hi"] << 12) | (codes["mid"] << 6) | codes["lo"]
    return thresholds, codes, word


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------
def lane_run(lane, folder, vdd, symbols, t_sample, clock_delay, aperture, code_word, trims=0):
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180",
             "padp": "padp", "padn": "padn"}
    source = folder / "tx_source.sp"
    tx.write_source(source, symbols, ui=UI, t_start=T_DATA, edge=EDGE)

    # the 0 degree slicers sample at the sampling instant of an even symbol, one aperture
    # after their clock crosses VDD/2; each transmitter edge is centred on its symbol
    # boundary, the pulse's ramp starts at 0
    first = T_DATA - RAMP / 2 + t_sample
    edge = first - aperture - clock_delay - CLOCK_EDGE / 2
    edge -= np.floor(edge / 1e-9) * 1e-9
    stop = T_WAKE + SETTLE + CHECKED * UI + PIPELINE
    internal = ["sig", "vzero", "vth_hi", "vth_mid", "vth_lo", "ck2", "ck2b", "ckb0", "ckb180"] + [net for net, _ in SLICERS]
    internal += [net for net in DEMUX_INPUTS if net not in internal]
    probes = {f"v({net})": f"v(xlane.{net})" for net in internal}
    for net in ["padp", "padn", "ck250", "idle"] + [f"d{index}" for index in range(24)]:
        probes[f"v({net})"] = f"v({net})"
    probes["i(vdd)"] = "i(VDD)"
    for net in lane.metered:
        probes[f"i(vm_{net})"] = f"i(VM_{net})"
    saved = list(probes.values())
    deck = folder / "lane.sp"
    deck.write_text(f"""* empyx lane, PRBS7 through the channel
{lane.include()}
.include {source}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle_src 0 PWL(0 {vdd} {T_WAKE:.4e} {vdd} {T_WAKE + 100e-12:.4e} 0)
RIDLE idle_src idle 1k
VSHORT short_src 0 0
RSHORT short_src short 1k
VRSTB rstb_src 0 PWL(0 0 {T_RESET:.4e} 0 {T_RESET + 100e-12:.4e} {vdd})
RRSTB rstb_src rstb 1k
{static_inputs(trims, code_word, vdd)}
{clocks(edge, vdd)}
XTX txp txn tx_source
XCH txp txn padp padn channel
{lane.instance(nodes)}
{chr(10).join(f"CLD{index} d{index} 0 25f" for index in range(24))}
CLCK ck250 0 60f
.control
set num_threads=1
{OPTIONS}
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 2p {stop:.4e} 0 20p
wrdata lane.txt {" ".join(saved)}
.endc
.end
""")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, folder, minutes=70)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    raw = read_wrdata(folder / "lane.txt", saved)
    data = {"time": raw["time"]}
    data.update({key: raw[vector] for key, vector in probes.items()})
    return data, first, cpu


def decisions(data, first, symbols, vdd):
    """Levels decided by the slicers at each symbol, read late in each hold."""
    count = len(symbols)
    instants = first + np.arange(count) * UI + 0.8e-9
    keep = instants < data["time"][-1]
    instants = instants[keep]
    decided = np.full(instants.size, -1)
    phase = np.arange(instants.size) % 2
    for index in range(instants.size):
        values = {}
        for net, slicer_phase in SLICERS:
            if slicer_phase == phase[index]:
                kind = net.replace("s0", "").replace("s180", "")
                values[kind] = value_at(data["time"], data[f"v({net})"], [instants[index]])[0] > vdd / 2
        try:
            decided[index] = prbs.level_from_thermometer(values["lo"], values["mid"], values["hi"])
        except (MeasureError, ValueError):
            decided[index] = -1
    return decided


def demux_symbols(data, vdd, start):
    """Symbols as the logic takes them: D[23:0] on each falling edge of CK250."""
    falling = timing.crossings(data["time"], data["v(ck250)"], vdd / 2, -1)
    falling = falling[falling > start]
    received = []
    for instant in falling:
        word = [value_at(data["time"], data[f"v(d{index})"], [instant])[0] > vdd / 2 for index in range(24)]
        for slot in range(4):
            for phase in (0, 1):
                lo, mid, hi = (word[4 * (3 * phase + kind) + slot] for kind in range(3))
                try:
                    received.append(prbs.level_from_thermometer(lo, mid, hi))
                except (MeasureError, ValueError):
                    received.append(-1)
    return np.array(received)


def compare_symbols(received):
    """Align the received stream inside the sent one, then count bit errors.

    A thermometer bubble has no level, so it counts as two wrong bits.
    Returns bit errors, symbols compared and the symbol offset.
    """
    received = np.asarray(received)
    # PRBS7 repeats every 127 symbols, so offsets below 127 cover every alignment
    sent = np.asarray(prbs.prbs7_symbols(received.size + 127))
    usable = np.where(received < 0, 0, received)
    _, compared, offset = bitcheck.align_and_compare(usable, sent, 126, min_compared=CHECKED, levels=4)
    sent_bits = np.asarray(prbs.bits_from_levels(sent[offset:offset + compared])).reshape(-1, 2)
    received_bits = np.asarray(prbs.bits_from_levels(usable[:compared])).reshape(-1, 2)
    wrong = np.count_nonzero(sent_bits != received_bits, axis=1)
    wrong[received[:compared] < 0] = 2
    return int(wrong.sum()), compared, offset


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Empyx lane at one corner")
    parser.add_argument("--plot", help="write the eye at SIG to this PNG")
    arguments = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SpiceError("the lane runs under the sign-off tool, which sets " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    lane = Lane(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    started = clock.time()

    # block runs
    with ThreadPoolExecutor(2) as pool:
        front_job = pool.submit(frontend_runs, lane, folder / "frontend", vdd)
        delay_job = pool.submit(clock_delay_run, lane, folder / "clock", vdd)
        front, delay = front_job.result(), delay_job.result()
    figure("clock_delay_ps", delay * 1e12)
    figure("vzero_v", front["vzero"])
    figure("dac_step_mv", front["dac_step"] * 1e3)

    # link model
    freq, transfer = front["freq"], front["transfer"]
    pulse_time, pulse = link.pulse_response(freq, transfer, UI, RAMP)
    t_sample, model_eye = link.centred_sampling_time(pulse_time, pulse, UI, OUTER_EMF)
    offsets, values = link.cursors(pulse_time, pulse, t_sample, UI)
    main_cursor = values[offsets == 0][0]
    dc_gain = transfer[0].real
    dc_levels, centre = level_means(front)
    thresholds, codes, code_word = threshold_codes(dc_levels, front["dac_centre"], front["dac_step"])
    say(f"{corner}: sampling {t_sample * 1e12:.1f} ps after a symbol starts, h0 {main_cursor * 1e3:.2f} mV/V, "
        f"DC gain {dc_gain:.3f}, peak-distortion eye {model_eye * 1e3:.1f} mV")
    say("thresholds come from the afe DC transfer at this corner and every trim is zero; "
        "the training logic is not in this run")
    for name in ("lo", "mid", "hi"):
        say(f"threshold {name} {thresholds[name]:.4f} V, code {codes[name]}")
    figure("isi_ratio", float(np.sum(np.abs(values[offsets != 0])) / main_cursor))
    figure("sig_outer_pos_mv", (dc_levels[3] - centre) * 1e3)
    figure("sig_outer_neg_mv", (dc_levels[0] - centre) * 1e3)

    # slicer sampling instant after the clock edge, placed at the model's phase
    instants = aperture_run(lane, folder / "aperture", vdd, thresholds, delay)
    for name in ("lo", "mid", "hi"):
        figure(f"aperture_{name}_ps", instants[name] * 1e12)
    sampling = float(np.mean(list(instants.values())))

    # symbols
    wake_symbols = int(np.ceil((T_WAKE - T_DATA + SETTLE) / UI))
    count = wake_symbols + CHECKED + int(np.ceil(PIPELINE / UI)) + 8
    symbols = prbs.prbs7_symbols(count)

    # transistor lane
    data, first, cpu = lane_run(lane, folder / "lane", vdd, symbols, t_sample, delay, sampling, code_word)
    figure("lane_cpu_s", cpu)

    # eye at SIG over the settled part
    settled = int(np.ceil((T_WAKE + SETTLE - first) / UI))
    last = int((data["time"][-1] - first) / UI) - 1
    span = symbols[settled:last]
    heights = eye.eye_heights(data["time"], data["v(sig)"], span, first + settled * UI, UI, 0.0)
    figure("eye_lo_mv", heights[0] * 1e3)
    figure("eye_mid_mv", heights[1] * 1e3)
    figure("eye_hi_mv", heights[2] * 1e3)
    eye_min = min(heights)
    figure("eye_min_mv", eye_min * 1e3)
    # the scan window is one UI, so centre it on the middle eye's own widest phase
    phases, scan = eye.eye_scan(data["time"], data["v(sig)"], span, first + settled * UI - UI / 2, UI)
    centre = first + settled * UI - UI / 2 + phases[int(np.argmax(scan[:, 1]))] * UI
    try:
        width = eye.eye_mid_width(data["time"], data["v(sig)"], span, centre - UI / 2, UI)
        figure("eye_mid_width_ui", width)
    except MeasureError as error:
        say(f"middle-eye width not measured: {error}")

    # model on the same sequence
    effective = (np.interp(np.array([-1.0, -1.0 / 3, 1.0 / 3, 1.0]) * OUTER_EMF / 2, front["dc_pad"], front["dc_sig"])
                 - centre) / dc_gain
    amplitudes = effective[np.asarray(symbols)]
    samples = centre + link.sequence_samples(amplitudes, offsets, values)
    model_heights = eye_heights_from_samples(samples[settled:last], span)
    figure("eye_model_min_mv", min(model_heights) * 1e3)
    if eye_min > 0:
        figure("eye_model_error_pct", abs(min(model_heights) - eye_min) / eye_min * 100)
    else:
        say("the transistor eye is closed, so the model's agreement has no meaning and is not printed")

    # wake
    decided = decisions(data, first, symbols, vdd)
    correct = decided == np.asarray(symbols[:decided.size])
    awake = int(np.ceil((T_WAKE - first) / UI))
    good = bitcheck.first_good_index(correct[awake:])
    if good is None:
        say("the slicers never settle to correct decisions after wake")
    else:
        figure("wake_ns", (first + (awake + good) * UI - T_WAKE) * 1e9)

    # bits through the demuxes
    received = demux_symbols(data, vdd, T_WAKE + SETTLE + 8e-9)
    errors, compared, offset = compare_symbols(received)
    figure("bit_errors", errors)
    figure("symbols_checked", compared)
    say(f"{compared} symbols ({2 * compared} bits) compared through the demuxes, aligned at symbol {offset}; "
        "a short run proves no low error rate")

    # capture margin
    margin = np.inf
    clock_edges = np.concatenate([timing.crossings(data["time"], data["v(ck2)"], vdd / 2, 0)])
    clock_edges = clock_edges[clock_edges > T_WAKE + 10e-9]
    for net in DEMUX_INPUTS:
        edges = timing.crossings(data["time"], data[f"v({net})"], vdd / 2, 0)
        edges = edges[edges > T_WAKE + 10e-9]
        margin = min(margin, timing.capture_margin(edges, clock_edges))
    figure("capture_margin_ps", margin * 1e12)

    # power
    idle_window = (T_RESET + 0.5e-9, T_WAKE - 0.3e-9)
    run_window = (T_WAKE + SETTLE, data["time"][-1])
    idle = energy.average_power(data["time"], -data["i(vdd)"], vdd, *idle_window)
    active = energy.average_power(data["time"], -data["i(vdd)"], vdd, *run_window)
    figure("idle_mw", idle * 1e3)
    figure("power_mw", active * 1e3)
    figure("energy_pj_per_bit", energy.energy_per_bit(active, BIT_RATE) * 1e12)
    for net in lane.metered:
        block = net[len("vdd_"):]
        power = block_power(data["time"], -data[f"i(vm_{net})"], vdd, *run_window)
        budget = BUDGET_MW.get(block)
        note = f"budget {budget} mW" if budget is not None else f"shares {SHARED_BUDGET[3]} mW with {', '.join(SHARED_BUDGET[:3])}"
        say(f"{block:13s} {power * 1e3:7.3f} mW, {note}")
        figure(f"power_{block}_mw", power * 1e3)

    if arguments.plot:
        from model.plots import plot_eye
        plot_eye(data["time"], data["v(sig)"], first + settled * UI, UI, thresholds, arguments.plot,
                 title=f"SIG at {corner}, schematic lane, {len(span)} symbols")
    say(f"wall {clock.time() - started:.0f} s")
    return 0


def block_power(time, current, vdd, t_start, t_stop):
    """Mean power of one metered block.

    A block with no static current (the pads' ESD diodes) can read a few
    hundred pW either way, so unlike the lane's total no sign is enforced.
    """
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the power window")
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd)


def eye_heights_from_samples(samples, symbols):
    symbols = np.asarray(symbols)
    heights = []
    for boundary in range(3):
        above = samples[symbols > boundary]
        below = samples[symbols <= boundary]
        if above.size == 0 or below.size == 0:
            raise MeasureError("the sequence does not hold every level")
        heights.append(above.min() - below.max())
    return heights


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, MeasureError, ValueError) as error:
        print(f"lane: error: {error}", file=sys.stderr)
        sys.exit(1)
