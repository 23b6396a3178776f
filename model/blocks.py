# ==============================================================================
# blocks.py  Block runs of the lane at one corner
# ==============================================================================
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import timing, tx
from model.spice import (SpiceError, Subcircuit, flatten_metered, instance_parts, printed_values, read_subcircuits,
                         run_ngspice)
from model.waveform import MeasureError, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------
UI         = 500e-12         # 2 GBd
EDGE       = 60e-12          # transmitter 10-90 %
RAMP       = EDGE / 0.8      # linear ramp with that 10-90 % time
OUTER_EMF  = 0.8             # open-circuit outer level, differential, for +-400 mV at a matched load
CLOCK_EDGE = 30e-12
DAC_STEP   = 5e-3            # nominal; the lane uses the step measured at its corner
DAC_BOTTOM = {"hi": -8, "mid": -32, "lo": -55}   # code 0 of each window, in steps from the centre tap
CODE_MAX   = 63

# Gated nodes float in idle, held only by leakage, so the operating point and
# the first steps of a transient stall on supply-meter currents. A 10 Gohm
# shunt on every node and a 100 pA current tolerance are far below any
# current that a figure of the lane depends on. Plain Newton never finds the
# lane's operating point, so noopiter goes straight to gmin stepping.
OPTIONS = "option rshunt=1e10 abstol=1e-10 noopiter"

LEVELS = ["analog/afe.sp", "analog/slicer3.sp", "analog/rx_lane.sp"]

# Blocks that load only the slicer outputs and CKB0. They stay still while the
# clocks are held low, so the full-swing data run leaves them out.
STILL_CELLS = ("retime_latch", "clk_div", "demux4")

# Blocks that the slicer deck leaves out. Its threshold lines are held behind
# the DAC's tap resistance and reservoir instead.
SLICER_DECK_DROPS = ("zero_replica", "thr_dac", "clk_div", "demux4")
TAP_RESISTANCE    = 1.5e3
TAP_RESERVOIR     = 0.3e-12

# clk_div's clock pins on CKB0, the gate area that the 180 degree dummy carries
CLOCK_DIVIDER_LOAD = ["XMDIVN vss ckb0 vss vss sg13_lv_nmos w=6.15u l=0.13u ng=3",
                      "XMDIVP vdd ckb0 vdd vdd sg13_lv_pmos w=1.95u l=0.13u ng=1"]

# data run
LEAD_IN   = 1e-9             # rest before the first symbol
PREAMBLE  = 32               # symbols sent ahead of the fitted period, its own last ones
DATA_STEP = 1e-12            # resampling step of SIG

# tail AC grids
LOW_START   = 100.0          # Hz, well below the coupling corner near 16 kHz
LOW_STOP    = 50e6
LOW_DECADE  = 20
HIGH_STEP   = 50e6
HIGH_POINTS = 500            # to 25 GHz, the Nyquist frequency of link.tail_pulse's 20 ps step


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
        # A drawn slicer3 comes extracted among the leaves, and its schematic
        # level then stands aside.
        levels = {}
        for level in LEVELS:
            for name, cell in read_subcircuits((self.root / level).read_text()).items():
                if name not in self.leaves:
                    levels[name] = cell
        self.levels = levels
        # ngspice draws each device's mismatch in the order of the flat netlist,
        # so the blocks that the slicer deck holds come first in every lane deck.
        # A sample then draws the same devices alike in both, and only the blocks
        # after them (zero_replica, thr_dac, clk_div, demux4) see other draws.
        kept, dropped = split_level(levels["rx_lane"], SLICER_DECK_DROPS)
        shared, ports, shared_metered = flatten_metered(dict(levels, rx_lane=kept), "rx_lane", self.leaves)
        rest, _, rest_metered = flatten_metered(dict(levels, rx_lane=dropped), "rx_lane", self.leaves)
        body = shared + rest
        metered = sorted(set(shared_metered) | set(rest_metered))
        self.ports = ports
        self.metered = metered
        self.flat = "\n".join([".subckt rx_lane_metered " + " ".join(ports + metered)] + body + [".ends rx_lane_metered"])
        front = [line for line in body if instance_parts(line)[2] not in STILL_CELLS]
        self.front = "\n".join([".subckt rx_lane_front " + " ".join(ports + metered)] + front + [".ends rx_lane_front"])

        # slicer deck
        used = set()
        for line in shared:
            used.update(element_nodes(line))
        self.slicer_ports = [port.lower() for port in ports if port.lower() in used] + [f"vth_{kind}" for kind in KINDS]
        self.slicer_metered = shared_metered
        self.slicers = "\n".join([".subckt rx_lane_slicers " + " ".join(self.slicer_ports + shared_metered)] + shared
                                  + CLOCK_DIVIDER_LOAD + [".ends rx_lane_slicers"])

    def include_slicers(self):
        """The corner, the channel and the slicer deck's part of the lane."""
        return "\n".join([f".include {self.header}", f".include {self.netlist}",
                          f".include {self.root / 'benches' / 'channel.sp'}", self.slicers])

    def include(self, still=True):
        """The corner, the channel and the flat lane, with or without the still blocks."""
        return "\n".join([f".include {self.header}", f".include {self.netlist}",
                          f".include {self.root / 'benches' / 'channel.sp'}", self.flat if still else self.front])

    def instance(self, nodes, still=True):
        """X line of the flat lane; nodes maps port names to bench nets."""
        nodes = dict({"vss": "0", "vdd": "vdd"}, **nodes)
        named = [nodes.get(port.lower(), port.lower()) for port in self.ports]
        name = "rx_lane_metered" if still else "rx_lane_front"
        return "XLANE " + " ".join(named + [m for m in self.metered]) + " " + name

    def slicer_instance(self, nodes):
        """X line of the slicer deck's part of the lane, every block on the one supply."""
        nodes = dict({"vss": "0", "vdd": "vdd"}, **nodes)
        named = [nodes.get(port, port) for port in self.slicer_ports]
        return "XLANE " + " ".join(named + ["vdd"] * len(self.slicer_metered)) + " rx_lane_slicers"


def element_nodes(line):
    """Nodes of a flat X or C line."""
    if line[0].upper() == "X":
        return [node.lower() for node in instance_parts(line)[1]]
    return [node.lower() for node in line.split()[1:3]]


def split_level(level, drops):
    """A level's instances of the dropped cells apart from the rest.

    Wire capacitors follow the kept part when a kept instance touches one of
    their nets, so no net of the kept part is left with a capacitor alone.
    """
    kept, dropped = [], []
    for line in level.lines:
        if line[0].upper() == "X":
            (dropped if instance_parts(line)[2] in drops else kept).append(line)
    touched = set()
    for line in kept:
        touched.update(element_nodes(line))
    for line in level.lines:
        if line[0].upper() == "C":
            nets = [node for node in element_nodes(line) if node not in ("0", "gnd", "vss")]
            (kept if any(net in touched for net in nets) else dropped).append(line)
    order = {line: index for index, line in enumerate(level.lines)}
    return (Subcircuit(level.name, level.ports, sorted(kept, key=order.get)),
            Subcircuit(level.name, level.ports, sorted(dropped, key=order.get)))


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


def clocks(delay, vdd, period=1e-9, skew=0.0):
    """Bench clocks through 50 ohm; CK180 moved by skew to meet its own buffer's delay."""
    return "\n".join([clock_card("CK0", "ck0_src", delay, vdd, period), "RCK0 ck0_src ck0 50",
                      clock_card("CK180", "ck180_src", delay + period / 2 + skew, vdd, period),
                      "RCK180 ck180_src ck180 50"])


def clock_card(name, node, delay, vdd, period):
    """Square clock, low until its first rise at delay, as PULSE with CLOCK_EDGE ramps.

    The edges are tanh(k sin) with the ramps' 50 % points and 10 to 90 %
    times, because a PULSE corner is a breakpoint that restarts the time step.
    The start is gated at the bottom of the wave, a quarter period early.
    """
    first = delay + CLOCK_EDGE / 2
    sharpness = period / (2 * np.pi * tx.tanh_spread(CLOCK_EDGE))
    gate = first - period / 4
    return (f"B{name} {node} 0 V = {vdd / 2:g}*(1+tanh({sharpness:.5f}*sin({2 * np.pi / period:.10e}*(time-{first:.6e}))))"
            f"*0.5*(1+tanh((time-{gate:.6e})/{period / 50:.4e}))")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def frontend_runs(lane, folder, vdd):
    """Small-signal transfer from the transmitter through channel and afe to SIG,
    the DC transfer at the pads, and VZERO, all with the lane's own loading."""
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "cal": "cal", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180"}
    deck = folder / "frontend.sp"
    deck.write_text(f"""* empyx front-end transfer
{lane.include()}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle 0 0
VSHORT short 0 0
VCAL cal 0 0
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
echo "vth_code0_lo = $&v(xlane.vth_lo)"
echo "vth_code0_mid = $&v(xlane.vth_mid)"
echo "vth_code0_hi = $&v(xlane.vth_hi)"
* loaded threshold lines at the top code of every window, then back to code 0
{chr(10).join(f"alter VCODE{index} dc = {vdd}" for index in range(18))}
op
echo "vth_code63_lo = $&v(xlane.vth_lo)"
echo "vth_code63_mid = $&v(xlane.vth_mid)"
echo "vth_code63_hi = $&v(xlane.vth_hi)"
{chr(10).join(f"alter VCODE{index} dc = 0" for index in range(18))}
ac lin {HIGH_POINTS + 1} 0 {HIGH_STEP * HIGH_POINTS:.6g}
wrdata frontend_ac.txt v(xlane.sig)
ac dec {LOW_DECADE} {LOW_START} {LOW_STOP}
wrdata frontend_ac_low.txt v(xlane.sig)
.endc
.end
""")
    run_ngspice(deck, folder)
    values = printed_values((folder / "frontend.log").read_text())
    lines = [f"vth_code{code}_{kind}" for code in (0, 63) for kind in ("lo", "mid", "hi")]
    for name in ("vzero", "sig0", "padcm", "dac_step", "dac_centre", *lines):
        if name not in values:
            raise MeasureError(f"front-end run printed no {name}")
    freq, transfer = read_ac(folder / "frontend_ac.txt")
    if freq[0] != 0.0:
        raise MeasureError(f"the front end's AC grid starts at {freq[0]} Hz, not at DC")
    at_dc, freq, transfer = transfer[0].real, freq[1:], transfer[1:]
    low_freq, low_transfer = read_ac(folder / "frontend_ac_low.txt")
    tail_freq = np.concatenate([[0.0], low_freq[low_freq < freq[0]], freq])
    tail_transfer = np.concatenate([[at_dc], low_transfer[low_freq < freq[0]], transfer])

    dc_deck = folder / "frontend_dc.sp"
    dc_deck.write_text(f"""* empyx front-end DC transfer at the pads
{lane.include()}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle 0 0
VSHORT short 0 0
VCAL cal 0 0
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
    return {"tail_freq": tail_freq, "tail_transfer": tail_transfer, "vzero": values["vzero"], "sig0": values["sig0"],
            "padcm": values["padcm"],
            "dac_step": values["dac_step"], "dac_centre": values["dac_centre"],
            "vth_code0": {kind: values[f"vth_code0_{kind}"] for kind in ("lo", "mid", "hi")},
            "vth_code63": {kind: values[f"vth_code63_{kind}"] for kind in ("lo", "mid", "hi")},
            "dc_pad": data["pad"], "dc_sig": data["v(xlane.sig)"]}


def read_ac(path, least=16):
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
    if data.ndim != 2 or data.shape[0] < least or data.shape[1] != 3:
        raise MeasureError(f"AC data in {path} is too short or ragged")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def clock_delay_run(lane, folder, vdd):
    """Delays from the CK0 and CK180 pins to the slicers' clocks, with the lane's own loads."""
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"idle": "idle", "short": "short", "cal": "cal", "rstb": "rstb", "ck0": "ck0", "ck180": "ck180"}
    deck = folder / "clock.sp"
    deck.write_text(f"""* empyx clock delay
{lane.include()}
VDD vdd 0 {vdd}
{meters(lane.metered)}
VIDLE idle 0 0
VSHORT short 0 0
VCAL cal 0 0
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
wrdata clock.txt v(ck0) v(xlane.ckb0) v(ck180) v(xlane.ckb180)
.endc
.end
""")
    run_ngspice(deck, folder)
    data = read_wrdata(folder / "clock.txt", ["v(ck0)", "v(xlane.ckb0)", "v(ck180)", "v(xlane.ckb180)"])
    delays = []
    for phase in ("0", "180"):
        pin = timing.crossings(data["time"], data[f"v(ck{phase})"], vdd / 2, +1)
        pin = pin[pin > 2e-9]
        if pin.size == 0:
            raise MeasureError(f"the clock run shows no CK{phase} edge at the pin")
        slicer = timing.crossings(data["time"], data[f"v(xlane.ckb{phase})"], vdd / 2, +1)
        slicer = slicer[slicer > pin[0]]
        if slicer.size == 0:
            raise MeasureError(f"the clock run shows no CK{phase} edge at the slicers")
        delays.append(slicer[0] - pin[0])
    return tuple(delays)


SLICERS = ("s0lo", "s0mid", "s0hi", "s180lo", "s180mid", "s180hi")   # 3 * phase + kind, TRIM[6s+5:6s]
KINDS   = ("lo", "mid", "hi")


def trim_code(signed):
    """6-bit trim code of a signed step count: sign in bit 5, magnitude below."""
    signed = int(signed)
    if not -31 <= signed <= 31:
        raise MeasureError(f"trim step {signed} outside -31..31")
    return signed if signed >= 0 else 32 | -signed


def trim_word(signed_steps):
    """TRIM[35:0] from the signed steps of the six slicers."""
    if len(signed_steps) != 6:
        raise MeasureError("a trim word needs the steps of six slicers")
    return sum(trim_code(steps) << (6 * slicer) for slicer, steps in enumerate(signed_steps))


def channel_drive(common, points):
    """Transmitter pair through 50 ohm and its pads into the channel; points are
    (time, differential EMF a side)."""
    positive = [(time, common + level) for time, level in points]
    negative = [(time, common - level) for time, level in points]
    return "\n".join([tx.edge_card("EP", "emfp", positive), tx.edge_card("EN", "emfn", negative),
                      f"RSP emfp txp {tx.R_SOURCE:g}", f"RSN emfn txn {tx.R_SOURCE:g}",
                      f"CTP txp 0 {tx.C_PAD:g}", f"CTN txn 0 {tx.C_PAD:g}", "XCH txp txn padp padn channel"])


# ------------------------------------------------------------------------------
# Slicer deck
# ------------------------------------------------------------------------------
# The lanes' instants lie between about -100 and +10 ps, and one that falls
# in the last coarse cycle leaves its fine bracket short, so the window runs
# well past both ends. A decision also depends on the cycles before it, so
# the fine sweep reaches one coarse step beyond each bracket.
APERTURE_OPEN  = -300e-12      # first aim of SIG's edge after the 0 degree clock
APERTURE_CLOSE = 100e-12
COARSE_STEP    = 25e-12
FINE_STEP      = 2.5e-12
FINE_MARGIN    = 10            # fine steps beyond each coarse bracket, one coarse step
CAL_COARSE     = (-24, -16, -8, 0, 8, 16, 24)
CAL_SETTLE     = 3             # cycles at every trial code before any is read
CAL_CYCLES     = 3             # decisions read at every trial code
CAL_RAMP       = 40e-12


def threshold_lines(front, code_word):
    """Each threshold line at its string tap, behind the DAC's tap resistance and reservoir."""
    lines = []
    for index, kind in enumerate(KINDS):
        code = code_word >> (6 * index) & 63
        tap = front["dac_centre"] + (code + DAC_BOTTOM[kind]) * front["dac_step"]
        name = kind.upper()
        lines += [f"VTH{name} vth_{kind}_tap 0 {tap:.6f}",
                  f"RTH{name} vth_{kind}_tap vth_{kind} {TAP_RESISTANCE:g}",
                  f"CTH{name} vth_{kind} 0 {TAP_RESERVOIR:g}"]
    return "\n".join(lines)


def slicer_deck(lane, title, vdd, front, code_word, trim_lines, pads, clock_lines, stop, saved, cal=0.0, short=0.0,
                output="run.txt"):
    """A run of the afe, the preamps, both clk_buf and both slicer3 with their retime latches."""
    nodes = {"idle": "idle", "short": "short", "cal": "cal", "ck0": "ck0", "ck180": "ck180",
             "padp": "padp", "padn": "padn"}
    return f"""* {title}
{lane.include_slicers()}
VDD vdd 0 {vdd}
VIDLE idle 0 0
VSHORT short 0 {short}
VCAL cal 0 {cal}
{trim_lines}
{threshold_lines(front, code_word)}
{clock_lines}
{pads}
{lane.slicer_instance(nodes)}
.control
set num_threads=1
{OPTIONS}
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 2p {stop:.4e} 0 20p
wrdata {output} {" ".join(saved)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------------------
def aperture_run(lane, folder, vdd, front, t_sample, code_word, trims, clock_delay, jobs=2):
    """Sampling instants of each of the six slicers, referred to SIG, after its clock crosses VDD/2.

    The transmitter sends a 1 GHz square wave between the outer levels through
    the channel, and each cycle aims its edges at a chosen offset from the
    clock. In the rising run each 0 degree slicer sees SIG rise through its
    threshold and each 180 degree slicer sees it fall; the falling run sends
    the wave inverted. A coarse sweep over the window brackets every slicer's
    instant, and a fine sweep steps through each bracket. The preamps, the
    afe's drive of SIG, the threshold levels and the trims are the lane's.
    Returns, for each slicer, its instants on SIG's rising and falling edges,
    and the mean level of each threshold line in the runs.
    """
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        runs = {polarity: pool.submit(aperture_edges, lane, folder / name, vdd, front, t_sample, code_word, trims,
                                      clock_delay, polarity)
                for name, polarity in (("rising", 1), ("falling", -1))}
        found = {polarity: job.result() for polarity, job in runs.items()}
    instants = {}
    for slicer, name in enumerate(SLICERS):
        # the rising run shows the 0 degree slicers rising edges, the 180 degree ones falling edges
        rising, falling = (found[1][0], found[-1][0]) if slicer < 3 else (found[-1][0], found[1][0])
        instants[name] = (rising[name], falling[name])
    lines = {kind: (found[1][1][kind] + found[-1][1][kind]) / 2 for kind in KINDS}
    return instants, lines


def aperture_edges(lane, folder, vdd, front, t_sample, code_word, trims, clock_delay, polarity):
    """Coarse and fine sweeps of one polarity; the six instants and the threshold lines' means."""
    coarse = np.arange(APERTURE_OPEN, APERTURE_CLOSE + COARSE_STEP / 2, COARSE_STEP)
    data, targets = aperture_sweep(lane, folder / "coarse", vdd, front, t_sample, code_word, trims, clock_delay,
                                   polarity, coarse)
    fine = fine_offsets(data, vdd, targets, coarse, polarity)
    data, targets = aperture_sweep(lane, folder / "fine", vdd, front, t_sample, code_word, trims, clock_delay,
                                   polarity, fine)
    lines = {kind: float(np.mean(data[f"v(xlane.vth_{kind})"])) for kind in KINDS}
    return apertures_from_run(data, vdd, targets, fine), lines


def aperture_wave(offsets, t_sample, clock_delay, polarity, period=1e-9):
    """Transmitter corners of the square wave whose rising edge in cycle k is aimed offsets[k] after the clock.

    The edges reach SIG about half a UI before the model's sampling instant of
    the symbol that they start, so they are launched that much early. Returns
    the corners, the aims, the clock's first edge and the stop time.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("the aperture offsets must rise from cycle to cycle")
    latency = t_sample - RAMP / 2 - UI / 2
    start = np.ceil((latency + 1e-9) / period) * period
    edges = start + np.arange(offsets.size) * period
    targets = edges + CLOCK_EDGE / 2 + clock_delay + offsets
    swing = polarity * OUTER_EMF / 2

    # The wave starts from the common mode, so the coupling keeps no step, and
    # opens with a half period of the other sign, so its first edge passes every threshold.
    first = targets[0] - latency - period / 2
    points = [(0.0, 0.0), (first - RAMP / 2, 0.0), (first + RAMP / 2, -swing)]
    for target in targets:
        centre = target - latency
        points += [(centre - RAMP / 2, points[-1][1]), (centre + RAMP / 2, swing),
                   (centre + period / 2 - RAMP / 2, swing), (centre + period / 2 + RAMP / 2, -swing)]
    return points, targets, start, edges[-1] + 2 * period


def aperture_sweep(lane, folder, vdd, front, t_sample, code_word, trims, clock_delay, polarity, offsets):
    """One transient of the slicer deck under the square wave of aperture_wave."""
    folder.mkdir(parents=True, exist_ok=True)
    points, targets, start, stop = aperture_wave(offsets, t_sample, clock_delay, polarity)
    saved = ["v(xlane.sig)", "v(xlane.ckb0)", "v(xlane.ckb180)"] + [f"v(vth_{kind})" for kind in KINDS]
    saved += [f"v(xlane.{name})" for name in SLICERS]
    deck = folder / "aperture.sp"
    trim_lines = "\n".join(line for line in static_inputs(trims, 0, vdd).splitlines() if "TRIM" in line)
    deck.write_text(slicer_deck(lane, "empyx slicer sampling instants", vdd, front, code_word, trim_lines,
                                channel_drive(tx.COMMON_MODE, points), clocks(start, vdd), stop, saved))
    run_ngspice(deck, folder, minutes=30)
    data = read_wrdata(folder / "run.txt", saved)

    # the lines are ports of the slicer deck, so they carry the lane's names here
    for kind in KINDS:
        data[f"v(xlane.vth_{kind})"] = data.pop(f"v(vth_{kind})")
    if data["time"][-1] < stop * 0.999:
        raise MeasureError(f"the aperture run stopped at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    return data, targets


def fine_offsets(data, vdd, targets, offsets, polarity, period=1e-9):
    """Offsets of the fine sweep, FINE_STEP apart, over each slicer's bracket in a coarse run.

    A slicer's bracket is the range of delays after its clock that its
    decisions leave for the instant. SIG's crossing of the threshold follows
    the aim with a lag that the coarse run shows, so the bracket maps onto
    aims, widened by FINE_MARGIN steps on each side. Overlapping brackets
    share their cycles.
    """
    time, sig = data["time"], data["v(xlane.sig)"]
    offsets = np.asarray(offsets, dtype=float)
    wanted = set()
    for phase, clock in ((0, "v(xlane.ckb0)"), (1, "v(xlane.ckb180)")):
        edges = clock_edges(data, vdd, clock, targets + phase * period / 2, offsets)
        direction = polarity if phase == 0 else -polarity
        for index, kind in enumerate(KINDS):
            name = SLICERS[3 * phase + index]
            difference = sig - data[f"v(xlane.vth_{kind})"]
            decided = value_at(time, data[f"v(xlane.{name})"], edges + 0.9e-9) > vdd / 2
            try:
                first, last = instant_interval(time, difference, edges, decided, widest=2 * COARSE_STEP)
            except MeasureError as error:
                raise MeasureError(f"{name} slicer, coarse sweep: {error}") from None
            crossings = timing.crossings(time, difference, 0.0, direction)
            lags = []
            for edge, offset in zip(edges, offsets):
                near = crossings[np.abs(crossings - edge - (first + last) / 2) < period / 2]
                if near.size == 1:
                    lags.append(offset - (near[0] - edge))
            if len(lags) < 3:
                raise MeasureError(f"{name} slicer, coarse sweep: SIG crosses its threshold in only {len(lags)} cycles")
            lag = float(np.median(lags))
            low = int(np.floor((first + lag) / FINE_STEP)) - FINE_MARGIN
            high = int(np.ceil((last + lag) / FINE_STEP)) + FINE_MARGIN
            wanted.update(range(low, high + 1))
    return np.array(sorted(wanted)) * FINE_STEP


def clock_edges(data, vdd, clock, aims, offsets):
    """The clock's crossing of VDD/2 at the slicers in each cycle, one near each aim less its offset."""
    pins = timing.crossings(data["time"], data[clock], vdd / 2, +1)
    edges = []
    for aim, offset in zip(aims, offsets):
        near = pins[np.abs(pins - (aim - offset)) < 0.3e-9]
        if near.size != 1:
            phase = "180" if clock.endswith("180)") else "0"
            raise MeasureError(f"the aperture run shows {near.size} {phase} degree clock edges "
                               f"near {aim - offset:.4e} s")
        edges.append(near[0])
    return np.array(edges)


def apertures_from_run(data, vdd, targets, offsets, period=1e-9):
    """Six sampling instants from the aperture run's waveforms.

    targets are the instants at which SIG's rising edge of each cycle was
    aimed and offsets how far each lies after its 0 degree clock edge; the 180
    degree clock follows half a period later. Each slicer's instant is the
    delay after its clock at which SIG, less its threshold, best predicts the
    decisions of every cycle, so both the rising and the falling edges of the
    wave count wherever they pass it.
    """
    time, sig = data["time"], data["v(xlane.sig)"]
    instants = {}
    for phase, clock in ((0, "v(xlane.ckb0)"), (1, "v(xlane.ckb180)")):
        edges = clock_edges(data, vdd, clock, np.asarray(targets) + phase * period / 2, offsets)
        for kind_index, kind in enumerate(KINDS):
            name = SLICERS[3 * phase + kind_index]
            # held by the SR latch until the slicer's next clock edge
            decided = value_at(time, data[f"v(xlane.{name})"], edges + 0.9e-9) > vdd / 2
            try:
                instants[name] = sampling_instant(time, sig - data[f"v(xlane.vth_{kind})"], edges, decided)
            except MeasureError as error:
                raise MeasureError(f"{name} slicer: {error}") from None
    return instants


def sampling_instant(time, difference, edges, decided, reach=500e-12, step=1e-12, wrong=2, widest=15e-12):
    """Delay after the clock edges at which the sign of difference matches the decisions best."""
    first, last = instant_interval(time, difference, edges, decided, reach, step, wrong, widest)
    return float((first + last) / 2)


def instant_interval(time, difference, edges, decided, reach=500e-12, step=1e-12, wrong=2, widest=15e-12):
    """First and last delay after the clock edges at which the sign of difference matches the decisions best.

    Up to wrong decisions may disagree, because a decision taken close to
    the crossing can go either way. The delays that match best must lie
    within widest, otherwise the sweep did not pass the instant and the
    instant is unknown. One such decision can leave a delay inside that span
    one miss above the best, so gaps in it are accepted.
    """
    edges = np.asarray(edges, dtype=float)
    decided = np.asarray(decided).astype(bool)
    if edges.ndim != 1 or edges.size == 0 or decided.shape != edges.shape:
        raise MeasureError(f"{decided.size} decisions for {edges.size} clock edges")
    delays = np.arange(-reach, reach + step / 2, step)
    predicted = np.interp(edges[:, None] + delays[None, :], time, difference) > 0
    misses = np.count_nonzero(predicted != decided[:, None], axis=0)
    best = misses.min()
    if best > wrong:
        raise MeasureError(f"no delay within {reach * 1e12:.0f} ps explains the decisions, "
                           f"the best leaves {best} of {edges.size} wrong")
    chosen = delays[misses == best]
    if chosen[-1] - chosen[0] > widest:
        raise MeasureError(f"the decisions fit delays from {chosen[0] * 1e12:.0f} to {chosen[-1] * 1e12:.0f} ps, "
                           "so the sweep did not pass the sampling instant")
    return float(chosen[0]), float(chosen[-1])


# ------------------------------------------------------------------------------
# Offsets through CAL
# ------------------------------------------------------------------------------
def cal_offset_run(lane, folder, vdd, front, code_word):
    """Trim step at which each slicer's decision turns, with CAL and SHORT high.

    Calibration ties each preamp's SIG input to its own threshold line at its
    working code, so with no offset a slicer decides on the trim alone. All
    six slicers step through their trial codes inside one transient, first
    every eighth step and then every step of the bracket found. Returns the
    least step of each slicer whose decisions are 0, 32 where even step 31
    leaves a 1 and -31 where step -31 already gives 0.

    A decision through CAL keeps a memory of the ones before it. The first
    decisions after a step repeat the last code's, so each code settles for
    CAL_SETTLE cycles before it is read, and a slicer that decided 1 below
    its turn can go on deciding 1 about one step further, so the turn lies at
    the top of that band.
    """
    folder.mkdir(parents=True, exist_ok=True)
    trials = []

    def decide(codes):
        run = folder / f"sweep{len(trials)}"
        trials.append(codes)
        return cal_sweep(lane, run, vdd, front, code_word, codes)

    return stepped_search(decide)


def stepped_search(decide, coarse=CAL_COARSE):
    """Least step of each slicer whose decision is 0, from two sweeps of trial codes.

    decide takes a (6, n) array of signed steps, ascending along each row,
    and returns whether each slicer decided 1 at each.
    """
    low, high = np.full(6, -32), np.full(6, 32)     # decision 1 at low, 0 at high
    codes = np.tile(np.asarray(coarse, dtype=int), (6, 1))
    low, high = bracket(codes, decide(codes), low, high)
    between = [np.arange(lower + 1, upper) for lower, upper in zip(low, high)]
    if min(len(steps) for steps in between) == 0:
        raise MeasureError("the coarse trial steps must lie at least two apart")

    # a short row repeats its last step, which decides alike
    width = max(len(steps) for steps in between)
    codes = np.array([np.concatenate([steps, np.full(width - len(steps), steps[-1])]) for steps in between])
    low, high = bracket(codes, decide(codes), low, high)
    return high


def bracket(codes, ones, low, high):
    """Narrowed steps of each slicer with decision 1 (low) and 0 (high) from decisions at ascending steps."""
    codes, ones = np.asarray(codes, dtype=int), np.asarray(ones).astype(bool)
    if codes.shape != ones.shape or codes.shape[0] != 6:
        raise MeasureError(f"{ones.shape} decisions for trial codes of shape {codes.shape}")
    low, high = np.array(low), np.array(high)
    for slicer, name in enumerate(SLICERS):
        steps, decided = codes[slicer], ones[slicer]
        if np.any(np.diff(steps) < 0) or steps.min() <= low[slicer] or steps.max() >= high[slicer]:
            raise MeasureError(f"{name}: trial steps {steps.tolist()} leave the bracket {low[slicer]} to {high[slicer]}")
        zeros = np.flatnonzero(~decided)
        if zeros.size and np.any(decided[zeros[0]:]):
            raise MeasureError(f"{name}: the decisions do not fall once with the trim step "
                               f"({dict(zip(steps.tolist(), decided.astype(int).tolist()))})")
        if zeros.size:
            high[slicer] = steps[zeros[0]]
        if zeros.size == 0 or zeros[0] > 0:
            low[slicer] = steps[(zeros[0] if zeros.size else steps.size) - 1]
    return low, high


def cal_times(count, period=1e-9):
    """Bench clock edges at which each trial code starts and at which its reading starts, and the stop time."""
    first = period + CLOCK_EDGE / 2
    starts = first + (CAL_SETTLE + CAL_CYCLES) * np.arange(count) * period
    reads = starts + CAL_SETTLE * period
    return starts, reads, reads[-1] + CAL_CYCLES * period + 0.7 * period


def trim_sources(codes, starts, vdd, period=1e-9):
    """Trim bits as PWL sources through 1 kohm, each slicer stepping through its row of codes.

    A 0 degree slicer's bits move a quarter period before its cycle starts and
    a 180 degree slicer's a quarter period after, so each moves while its
    slicer is in reset.
    """
    codes = np.asarray(codes, dtype=int)
    lines = []
    for slicer in range(6):
        shift = -period / 4 if slicer < 3 else period / 4
        words = [trim_code(step) for step in codes[slicer]]
        for bit in range(6):
            levels = [vdd if word >> bit & 1 else 0.0 for word in words]
            points = [(0.0, levels[0])]
            for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
                if after != before:
                    points += [(start + shift - CAL_RAMP / 2, before), (start + shift + CAL_RAMP / 2, after)]
            index = 6 * slicer + bit
            wave = " ".join(f"{time:.6e} {level:g}" for time, level in points)
            lines.append(f"VTRIM{index} trim{index}_src 0 PWL({wave})\nRTRIM{index} trim{index}_src trim{index} 1k")
    return "\n".join(lines)


def cal_sweep(lane, folder, vdd, front, code_word, codes):
    """Decisions of the six slicers at each of their trial codes, from one transient through CAL."""
    folder.mkdir(parents=True, exist_ok=True)
    codes = np.asarray(codes, dtype=int)
    starts, reads, stop = cal_times(codes.shape[1])
    pads = "\n".join([f"VPCM padcm 0 {front['padcm']:.5f}", f"RPP padcm padp {tx.R_SOURCE:g}",
                      f"RPN padcm padn {tx.R_SOURCE:g}"])
    saved = ["v(xlane.ckb0)", "v(xlane.ckb180)"] + [f"v(xlane.{name})" for name in SLICERS]
    deck = folder / "cal.sp"
    deck.write_text(slicer_deck(lane, "empyx slicer offsets through CAL", vdd, front, code_word,
                                trim_sources(codes, starts, vdd), pads, clocks(1e-9, vdd), stop, saved,
                                cal=vdd, short=vdd))
    run_ngspice(deck, folder, minutes=30)
    data = read_wrdata(folder / "run.txt", saved)
    if data["time"][-1] < stop * 0.999:
        raise MeasureError(f"the calibration run stopped at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    return 2 * segment_decisions(data, vdd, reads, CAL_CYCLES) > CAL_CYCLES


def segment_decisions(data, vdd, starts, cycles, period=1e-9):
    """Decisions of 1 of each slicer in each run of cycles that begins at a bench clock edge in starts."""
    counts = np.zeros((6, len(starts)), dtype=int)
    for phase, clock in ((0, "v(xlane.ckb0)"), (1, "v(xlane.ckb180)")):
        pins = timing.crossings(data["time"], data[clock], vdd / 2, +1)
        for segment, start in enumerate(starts):
            begin = start + phase * period / 2
            inside = pins[(pins >= begin) & (pins < begin + cycles * period)]
            if inside.size != cycles:
                raise MeasureError(f"the calibration run shows {inside.size} {180 * phase} degree clock edges "
                                   f"from {begin:.4e} s, not {cycles}")
            for kind in range(3):
                name = SLICERS[3 * phase + kind]
                held = value_at(data["time"], data[f"v(xlane.{name})"], inside + 0.9 * period)
                counts[3 * phase + kind, segment] = np.count_nonzero(held > vdd / 2)
    return counts


def loaded_threshold(front, kind, code):
    """Threshold line of one window at a code, on the DAC's transfer under the preamps' load.

    The middle preamp's input divider draws a few microamps from its line, so
    the decoded outputs lie off the string's taps. The transfer is taken as a
    line through the outputs measured at codes 0 and 63.
    """
    low, high = front["vth_code0"][kind], front["vth_code63"][kind]
    return low + code * (high - low) / CODE_MAX


def loaded_code(front, kind, level):
    """Code of one window whose loaded threshold lies nearest level."""
    low, high = front["vth_code0"][kind], front["vth_code63"][kind]
    if not high > low:
        raise MeasureError(f"the {kind} threshold line does not rise with its code ({low:.4f} to {high:.4f} V)")
    code = int(round((level - low) / ((high - low) / CODE_MAX)))
    if not 0 <= code <= CODE_MAX:
        raise MeasureError(f"the {kind} level {level:.4f} V lies outside its DAC window")
    return code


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
# Full-swing data
# ------------------------------------------------------------------------------
def data_run(lane, folder, vdd, front, symbols, stop):
    """SIG under a PAM4 symbol sequence at full swing through channel and afe.

    Symbol m's edge is centred on LEAD_IN + m UI at the transmitter, and
    the run starts from the common mode. Returns the time on a grid of
    DATA_STEP, SIG on it, and the run's CPU time.

    The run holds the slicer deck's part of the lane with its clocks low, so
    SIG carries the preamps and their slicers as its load, while thr_dac and
    the demuxes, which would stand still, are left out and its lines are held
    at their code-0 taps behind the tap resistance and reservoir. The blocks
    come first in the same order as in the lane, so a mismatch sample draws
    their devices alike in both.
    """
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.isin(symbols, (0, 1, 2, 3))):
        raise MeasureError("the data run needs a flat sequence of levels 0 to 3")
    if not stop > LEAD_IN + symbols.size * UI:
        raise MeasureError(f"the data run stops at {stop:.4e} s, before its last symbol ends")
    folder.mkdir(parents=True, exist_ok=True)

    # transmitter corners, one ramp for each change of level
    swings = OUTER_EMF / 2 * (2 * symbols - 3) / 3
    points, previous = [(0.0, 0.0)], 0.0
    for index, swing in enumerate(swings):
        if swing == previous:
            continue
        boundary = LEAD_IN + index * UI
        points += [(boundary - RAMP / 2, previous), (boundary + RAMP / 2, swing)]
        previous = swing

    deck = folder / "data.sp"
    trim_lines = "\n".join(line for line in static_inputs(0, 0, vdd).splitlines() if "TRIM" in line)
    held = "\n".join(["VCK0 ck0 0 0", "VCK180 ck180 0 0"])
    deck.write_text(slicer_deck(lane, "empyx full-swing data through channel and afe", vdd, front, 0, trim_lines,
                                channel_drive(tx.COMMON_MODE, points), held, stop, ["v(xlane.sig)"],
                                output="data.txt"))
    _, cpu = run_ngspice(deck, folder, minutes=60, timed=True)
    data = read_wrdata(folder / "data.txt", ["v(xlane.sig)"])
    if data["time"][-1] < stop * 0.999:
        raise MeasureError(f"the data run stopped at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    time = np.arange(0.0, stop, DATA_STEP)
    return time, np.interp(time, data["time"], data["v(xlane.sig)"]), cpu


def symbol_samples(time, sig, instants, first, count):
    """SIG_n(t) for symbols first .. first + count - 1 of a data run.

    instants are in the pulse's own time, from the start of a symbol's
    transmitter ramp, so SIG_n(t) lies at LEAD_IN + n UI - RAMP / 2 + t.
    """
    time = np.asarray(time, dtype=float)
    sig = np.asarray(sig, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != sig.shape or time.size < 2:
        raise MeasureError("the data run needs one SIG value for each instant")
    if not np.all(np.isfinite(sig)):
        raise MeasureError("the data run's SIG holds a non-finite value")
    starts = LEAD_IN + (first + np.arange(count)) * UI - RAMP / 2
    when = starts[:, None] + instants[None, :]
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError(f"symbols {first} to {first + count - 1} are sampled from {when.min():.4e} to "
                           f"{when.max():.4e} s, outside the data run ({time[0]:.4e} to {time[-1]:.4e} s)")
    return np.interp(when, time, sig)


# ------------------------------------------------------------------------------
# Slicer offsets from the offset bench
# ------------------------------------------------------------------------------
OFFSET_FIGURES = ("raw_max_mv", "residual_max_mv")


def offset_run(root, folder, header, netlist, deck):
    """Raw and residual offset of the six slicers for this corner and sample.

    The offset deck is written for the sign-off tool, so its model libraries
    and the leaf cells that it includes are dropped in favour of the corner's
    header and netlist, and its other includes are made absolute. Failed measures are tolerated only where they
    name neither figure, because a trim search expects some to fail.
    """
    root, folder, deck = Path(root), Path(folder), Path(deck)
    if not deck.is_absolute():
        deck = root / deck
    if not deck.is_file():
        raise SpiceError(f"the offset deck {deck} is missing, so the slicers' offsets are unknown")
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            raise SpiceError(f"missing netlist {path}")
    folder.mkdir(parents=True, exist_ok=True)
    leaves = set(read_subcircuits(Path(netlist).read_text()))

    lines = deck.read_text().splitlines()
    if not lines:
        raise SpiceError(f"the offset deck {deck} is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = root / target
            if not target.is_file():
                raise SpiceError(f"{deck} includes {words[1]}, which is missing")
            cells = set(read_subcircuits(target.read_text()))
            if cells and cells <= leaves:
                continue
            line = f".include {target}"
        body.append(line.replace("$ROOT", str(root)))
    local = folder / "offset.sp"
    local.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")

    figures = "|".join(OFFSET_FIGURES)
    others = re.compile(rf"^\s*(error:\s*measure|\.meas\w*\s+\w+)\s+(?!({figures})\b)\w+", re.IGNORECASE)
    text = run_ngspice(local, folder, minutes=30, tolerate=others)

    # every value printed under a figure's name counts, so the worst one is kept
    printed = {name: [] for name in OFFSET_FIGURES}
    for line in text.splitlines():
        match = re.match(rf"^\s*({figures})\s*=\s*([-+0-9.eE]+)(\s|$)", line, re.IGNORECASE)
        if match:
            printed[match.group(1).lower()].append(float(match.group(2)))
    missing = [name for name in OFFSET_FIGURES if not printed[name]]
    if missing:
        raise MeasureError(f"the offset deck printed no {' and no '.join(missing)}")
    return {name: max(values) for name, values in printed.items()}
