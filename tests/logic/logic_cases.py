# ==============================================================================
# logic_cases.py  Training cases of empyx_logic around the slicer model
# ==============================================================================
import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import slicers

# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------
CONTROL  = 0x00
STATUS   = 0x04
CAUSE    = 0x08
CODES    = 0x0C
TRIM_0   = 0x10
TRIM_180 = 0x14
OPEN_0   = 0x18
OPEN_180 = 0x1C
WINDOW   = 0x20
TIMEOUT  = 0x24
ERRORS   = 0x28
SYMBOLS  = 0x2C
ADDRESSES = [CONTROL, STATUS, CAUSE, CODES, TRIM_0, TRIM_180, OPEN_0, OPEN_180, WINDOW, TIMEOUT, ERRORS, SYMBOLS]

STATES = ["START", "WAKE", "CAL", "ADAPT", "REFINE", "RUN", "IDLE", "FAIL"]
WAKE, CAL, ADAPT, REFINE, RUN, IDLE, FAIL = 1, 2, 3, 4, 5, 6, 7
RESTART = 1 << 1
CAUSE_HI        = 1 << 8
CAUSE_TIMEOUT   = 1 << 9

OUTPUTS = ["bus_rdata", "lane_idle", "lane_short", "lane_cal", "lane_rstb", "trim", "code", "running", "failed"]
SEED = 1

# CK250 against CLK_REF, set by the runner for each pass of the bench
PHASE_NS = float(os.environ.get("LOGIC_PHASE_NS", "0"))

# Symbol of each slicer's decision in each slot of D[23:0] as the transistor
# lane delivers it. A 180 degree decision leaves its two retime latches with
# the 0 degree decision of the next CKB0 rise, so it is the earlier symbol.
LANE_ORDER = np.array([[2 * slot + 1 - slicer // 3 for slot in range(4)] for slicer in range(6)])


# ------------------------------------------------------------------------------
# Lane model and bus
# ------------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.stopped = False
        self.stop_on_cal = False
        self.free_running = False
        self.cal_count = 0
        self.flips = 0
        self.cycle = 0
        self.trace = []
        self.loads = []
        self.states = []
        self.rstb_falls = []

    async def lane(self):
        """CK250 and D[23:0] from the model, stopped while idle or while RSTB is low."""
        dut = self.dut
        cal_before = 0
        while True:
            idle = not dut.lane_idle.value.is_resolvable or int(dut.lane_idle.value)
            reset = not dut.lane_rstb.value.is_resolvable or not int(dut.lane_rstb.value)
            if self.stopped or ((idle or reset) and not self.free_running):
                dut.ck250.value = 0
                await Timer(4, unit="ns")
                continue

            code, trim = int(dut.code.value), int(dut.trim.value)
            short, cal = int(dut.lane_short.value), int(dut.lane_cal.value)
            state = int(dut.sequencer.state.value)
            if cal and not cal_before:
                self.cal_count += 1
                if self.stop_on_cal:
                    self.stopped = True
            cal_before = cal
            if not self.trace or self.trace[-1][1:] != [state, code, trim]:
                self.trace.append([get_sim_time("ns"), state, code, trim])

            word = self.model.word(code, trim, bool(short), bool(cal))

            # one decision of the 0 degree MID slicer flipped every 16 cycles
            self.cycle += 1
            if self.flips and self.cycle % 16 == 0:
                word ^= 1 << 4
                self.flips -= 1

            dut.d.value = word
            dut.ck250.value = 1
            await Timer(2, unit="ns")
            dut.ck250.value = 0
            await Timer(2, unit="ns")

    async def monitor(self):
        """Code and trim changes, steps and RSTB falls, sampled on CLK_REF."""
        dut = self.dut
        ports, state, rstb = None, None, None
        while True:
            await RisingEdge(dut.clk_ref)
            values = [dut.code.value, dut.trim.value, dut.sequencer.state.value, dut.lane_rstb.value]
            if not all(value.is_resolvable for value in values) or not int(dut.rst_n.value):
                ports, state, rstb = None, None, None
                continue
            now = get_sim_time("ns")
            code, trim, new_state, new_rstb = (int(value) for value in values)
            if ports is not None and (code, trim) != ports:
                self.loads.append((now, new_state, code, trim))
            if new_state != state:
                self.states.append((now, new_state))
            if rstb == 1 and new_rstb == 0:
                self.rstb_falls.append(now)
            ports, state, rstb = (code, trim), new_state, new_rstb

    def loads_after(self, time_ns, states=None):
        return [load for load in self.loads if load[0] > time_ns and (states is None or load[1] in states)]

    def entered(self, state, after_ns=0.0):
        """Time at which state was first entered after after_ns, or None."""
        return next((time for time, value in self.states if value == state and time > after_ns), None)

    async def write(self, address, value):
        await FallingEdge(self.dut.clk_ref)
        self.dut.bus_addr.value = address
        self.dut.bus_wdata.value = value
        self.dut.bus_write.value = 1
        await FallingEdge(self.dut.clk_ref)
        self.dut.bus_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk_ref)
        self.dut.bus_addr.value = address
        await Timer(1, unit="ns")
        return int(self.dut.bus_rdata.value)

    async def state(self):
        return (await self.read(STATUS)) & 7

    async def wait_state(self, targets, polls=400, every_us=1):
        """Poll STATUS until the state is one of targets, at most polls times."""
        for _ in range(polls):
            state = await self.state()
            if state in targets:
                return state
            await Timer(every_us, unit="us")
        return await self.state()

    async def wait_locked(self, polls=100):
        for _ in range(polls):
            if (await self.read(STATUS)) >> 3 & 1:
                return True
            await Timer(1, unit="us")
        return False

    async def codes_and_trims(self):
        code = await self.read(CODES)
        trim = (await self.read(TRIM_180)) << 18 | await self.read(TRIM_0)
        return code, trim


async def start(dut, model, free_running=False):
    """Reset with both clocks, lane model attached."""
    dut.rst_n.value = 0
    dut.bus_addr.value = 0
    dut.bus_wdata.value = 0
    dut.bus_write.value = 0
    dut.d.value = 0
    dut.ck250.value = 0
    Clock(dut.clk_ref, 8, unit="ns").start()
    bench = Bench(dut, model)
    bench.free_running = free_running
    cocotb.start_soon(bench.monitor())
    await Timer(100 + PHASE_NS, unit="ns")
    cocotb.start_soon(bench.lane())
    return bench


async def release(bench):
    await FallingEdge(bench.dut.clk_ref)
    bench.dut.rst_n.value = 1


def levels_text(values, scale=1e3, unit="mV"):
    return ", ".join(f"{name} {value * scale:+.1f} {unit}" for name, value in zip(slicers.SLICERS, values))


def cause_text(cause):
    return (f"slicers 0b{cause & 63:06b}, thresholds (HI MID LO) 0b{cause >> 6 & 7:03b}, "
            f"time-out {cause >> 9 & 1}, step {STATES[cause >> 12 & 7]}")


async def check_run(bench, symbols_min=1016):
    """Checker locked and error free over at least symbols_min symbols."""
    assert await bench.wait_locked(), "PRBS checker did not lock"
    for _ in range(100):
        symbols = await bench.read(SYMBOLS)
        if symbols >= symbols_min:
            break
        await Timer(1, unit="us")
    errors = await bench.read(ERRORS)
    bench.dut._log.info(f"checker: {errors} errors in {symbols} symbols")
    assert symbols >= symbols_min, f"only {symbols} symbols checked"
    assert errors == 0, f"{errors} errors in {symbols} symbols"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@cocotb.test()
async def case1_bring_up(dut):
    """Bring-up to RUN, thresholds at the eye centres, residuals within 1 LSB."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    assert state == RUN, f"ended in {STATES[state]}, {cause_text(await bench.read(CAUSE))}"

    code, trim = await bench.codes_and_trims()
    centres, openings = model.eye_codes()
    for kind, name in enumerate(slicers.KINDS):
        value = code >> (6 * kind) & 63
        dut._log.info(f"{name}: code {value}, model centre {centres[kind]:.2f}, opening {openings[kind] * 1e3:.1f} mV")
        assert abs(value - centres[kind]) <= 1, f"{name} code {value} against centre {centres[kind]:.2f}"

    residual = model.residual(trim)
    dut._log.info(f"raw offsets: {levels_text(model.raw)}")
    dut._log.info(f"residuals: {levels_text(residual)}")
    for slicer, kind in enumerate(model.kinds):
        assert abs(residual[slicer]) <= slicers.trim_lsb(kind), \
            f"{slicers.SLICERS[slicer]} residual {residual[slicer] * 1e3:.2f} mV over one LSB"

    # A search that always takes the first code past the crossing leaves
    # every residual of one sign.
    assert residual.min() < 0 < residual.max(), "the residuals all have one sign"
    dut._log.info(f"openings (codes): 0x{await bench.read(OPEN_0):06X}, 0x{await bench.read(OPEN_180):06X}")
    await check_run(bench)

    trace = os.environ.get("LOGIC_TRACE")
    if trace:
        with open(trace, "w") as file:
            json.dump({"seed": SEED, "columns": ["time_ns", "state", "code", "trim"], "trace": bench.trace}, file)


@cocotb.test()
async def case2_trim_out_of_range(dut):
    """A slicer offset beyond the trim range ends in FAIL with its cause bit."""
    raw = np.random.default_rng(SEED).normal(0.0, slicers.SIGMA_RAW, 6)
    raw[4] = 80e-3
    model = slicers.Slicers(seed=SEED, raw=raw)
    dut._log.info(f"s180mid raw offset 80 mV, trim range {slicers.trim_range('mid') * 1e3:.1f} mV")
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    cause = await bench.read(CAUSE)
    dut._log.info(f"ended in {STATES[state]}, {cause_text(cause)}")
    assert state == FAIL
    assert cause & 63 == 1 << 4, "cause bit of s180mid alone expected"
    assert not cause & CAUSE_TIMEOUT
    assert cause >> 12 & 7 == 2


@cocotb.test()
async def case3_reset_known_outputs(dut):
    """Reset with both clocks running leaves no X or Z on any output."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model, free_running=True)

    async def check(when):
        for name in OUTPUTS:
            value = getattr(dut, name).value
            assert value.is_resolvable, f"{name} = {value} {when}"

    for _ in range(20):
        await Timer(50, unit="ns")
        await check("in reset")
    for address in ADDRESSES:
        await bench.read(address)
        await check(f"in reset, register 0x{address:02X}")

    await release(bench)
    bench.free_running = False
    for _ in range(100):
        await Timer(50, unit="ns")
        await check("after reset")
    for address in ADDRESSES:
        await bench.read(address)
        await check(f"after reset, register 0x{address:02X}")


@cocotb.test()
async def case4_idle_resume(dut):
    """Idle and resume keep the codes, skip training and lock without errors."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    await release(bench)
    assert await bench.wait_state({RUN, FAIL}) == RUN
    await check_run(bench)
    before = await bench.codes_and_trims()

    await bench.write(CONTROL, 1)
    assert await bench.wait_state({IDLE}) == IDLE
    assert int(dut.lane_idle.value) == 1
    await Timer(2, unit="us")
    assert int(dut.lane_rstb.value) == 1, "RSTB low in idle"
    await bench.write(CONTROL, 0)
    assert await bench.wait_state({RUN, FAIL}, polls=50) == RUN
    assert int(dut.lane_rstb.value) == 1, "RSTB low in RUN after idle"
    assert len(bench.rstb_falls) == 0, f"RSTB fell at {bench.rstb_falls} ns"

    after = await bench.codes_and_trims()
    dut._log.info(f"codes 0x{before[0]:05X} and trims 0x{before[1]:09X} before idle, "
                  f"0x{after[0]:05X} and 0x{after[1]:09X} after")
    assert after == before
    assert bench.cal_count == 1, "calibration ran again after idle"
    await check_run(bench)


@cocotb.test()
async def case5_cal_with_data(dut):
    """Calibration with PRBS7 at the pads and an offset near the trim limit."""
    raw = np.random.default_rng(SEED).normal(0.0, slicers.SIGMA_RAW, 6)
    raw[2] = 0.9 * slicers.trim_range("hi")
    model = slicers.Slicers(seed=SEED, raw=raw)
    dut._log.info(f"s0hi raw offset {raw[2] * 1e3:.1f} mV, trim range {slicers.trim_range('hi') * 1e3:.1f} mV")
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    assert state == RUN, f"ended in {STATES[state]}, {cause_text(await bench.read(CAUSE))}"
    _, trim = await bench.codes_and_trims()
    residual = model.residual(trim)
    dut._log.info(f"residuals: {levels_text(residual)}")
    assert np.all(np.abs(residual) <= 5e-3)


@cocotb.test()
async def case6_refine_phases(dut):
    """HI offsets of the two phases 12 mV apart, aligned by REFINE."""
    run = np.zeros(6)
    run[2], run[5] = 6e-3, -6e-3
    model = slicers.Slicers(seed=SEED, run=run)
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    assert state == RUN, f"ended in {STATES[state]}, {cause_text(await bench.read(CAUSE))}"
    _, trim = await bench.codes_and_trims()
    residual = model.residual(trim)
    dut._log.info(f"offsets in RUN: {levels_text(residual)}")
    difference = residual[2] - residual[5]
    dut._log.info(f"HI phases differ by {difference * 1e3:.2f} mV after REFINE")
    assert abs(difference) <= slicers.DAC_STEP
    await check_run(bench)


@cocotb.test()
async def case7_closed_top_eye(dut):
    """Extra loss with compressed upper levels closes the top eye: FAIL with HI."""
    model = slicers.Slicers(seed=SEED, extra_loss_db=2.0, compression=0.8)
    _, openings = model.eye_codes()
    dut._log.info(f"model openings LO, MID, HI: {', '.join(f'{value * 1e3:.1f}' for value in openings)} mV")
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    cause = await bench.read(CAUSE)
    dut._log.info(f"ended in {STATES[state]}, {cause_text(cause)}")
    assert state == FAIL
    assert cause & CAUSE_HI


@cocotb.test()
async def case8_stuck_step(dut):
    """CK250 stops in CAL, so the step ends in FAIL by its time-out."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    bench.stop_on_cal = True
    await release(bench)
    limit = await bench.read(TIMEOUT)
    state = await bench.wait_state({RUN, FAIL}, polls=20, every_us=100)
    cause = await bench.read(CAUSE)
    dut._log.info(f"time-out {limit} cycles, ended in {STATES[state]}, {cause_text(cause)}")
    assert state == FAIL
    assert cause & CAUSE_TIMEOUT
    assert cause >> 12 & 7 == 2


@cocotb.test()
async def case9_narrow_top_eye(dut):
    """A top eye open by less than 10 codes passes ADAPT and is flagged by REFINE."""
    model = slicers.Slicers(seed=SEED, extra_loss_db=2.0, compression=0.6)
    _, openings = model.eye_codes()
    dut._log.info(f"model openings LO, MID, HI: {', '.join(f'{value * 1e3:.1f}' for value in openings)} mV")
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    cause = await bench.read(CAUSE)
    dut._log.info(f"ended in {STATES[state]}, {cause_text(cause)}")
    assert state == FAIL
    assert cause >> 6 & 7 == 4, "HI cause bit alone expected"
    assert cause >> 12 & 7 == 4, "the closed-eye decision belongs to REFINE"


@cocotb.test()
async def case10_checker_and_generator(dut):
    """Injected decision errors are counted, and the checker locks on prbs7_gen."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    await release(bench)
    assert await bench.wait_state({RUN, FAIL}) == RUN
    await check_run(bench)

    # Each flipped decision changes one Gray bit, which the self-synchronizing
    # checker sees three times.
    assert await flipped_errors(bench) == 30

    # loopback through idle, which clears the checker on resume
    await bench.write(CONTROL, 5)
    assert await bench.wait_state({IDLE}) == IDLE
    await bench.write(CONTROL, 4)
    assert await bench.wait_state({RUN, FAIL}, polls=50) == RUN
    await check_run(bench)
    assert await flipped_errors(bench) == 0, "the checker still reads the lane in loopback"


@cocotb.test()
async def case11_trim_at_working_level(dut):
    """A 30 mV HI offset whose trim is twice as strong at HI as at VZERO."""
    strength = {"lo": 0.33, "mid": 0.39, "hi": 0.78}
    raw = np.random.default_rng(SEED).normal(0.0, slicers.SIGMA_RAW, 6)
    raw[2] = 30e-3
    model = slicers.Slicers(seed=SEED, raw=raw, strength=strength)
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    assert state == RUN, f"ended in {STATES[state]}, {cause_text(await bench.read(CAUSE))}"

    # The code that would null 30 mV with the strength at VZERO leaves this
    # much at HI, where the slicer decides.
    codes = np.arange(32)
    at_vzero = codes[np.argmin(np.abs(strength["mid"] * np.log1p(codes * slicers.TRIM_RATIO) - raw[2]))]
    missed = raw[2] - strength["hi"] * np.log1p(at_vzero * slicers.TRIM_RATIO)
    _, trim = await bench.codes_and_trims()
    residual = model.residual(trim)
    lsb = slicers.trim_offset(1, "hi", strength)
    dut._log.info(f"s0hi: code {trim >> 12 & 63}, residual {residual[2] * 1e3:+.2f} mV, "
                  f"LSB {lsb * 1e3:.2f} mV; trimmed at VZERO it would keep {missed * 1e3:+.2f} mV")
    assert abs(missed) > lsb, "the case does not tell the two levels apart"
    assert abs(residual[2]) <= lsb, f"s0hi residual {residual[2] * 1e3:.2f} mV over one LSB"
    await check_run(bench)


@cocotb.test()
async def case12_wake_after_idle(dut):
    """WAKE after idle waits for CK250 afresh, with RSTB high throughout."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    await release(bench)
    assert await bench.wait_state({RUN, FAIL}) == RUN
    risen = bench.entered(CAL)

    await bench.write(CONTROL, 1)
    assert await bench.wait_state({IDLE}) == IDLE
    await Timer(1, unit="us")
    resumed = get_sim_time("ns")
    await bench.write(CONTROL, 0)
    assert await bench.wait_state({RUN, FAIL}, polls=50) == RUN

    # Four heartbeats of CK250 take at least 4 x 8 cycles of 4 ns.
    woken, running = bench.entered(WAKE, resumed), bench.entered(RUN, resumed)
    dut._log.info(f"WAKE {running - woken:.0f} ns after idle, RSTB falls {bench.rstb_falls}")
    assert running - woken >= 4 * 8 * 4, f"WAKE ended {running - woken:.0f} ns after it began"
    assert not bench.rstb_falls, f"RSTB fell at {bench.rstb_falls} ns after rising before {risen} ns"
    assert int(dut.lane_rstb.value) == 1
    await check_run(bench)


def crossing_offsets(indices, fractions):
    """Raw offsets a known fraction of a trim step above each trim index."""
    raw = []
    for slicer, (index, fraction) in enumerate(zip(indices, fractions)):
        kind = slicers.KINDS[slicer % 3]
        below = slicers.trim_offset(trim_code(index), kind)
        above = slicers.trim_offset(trim_code(index + 1), kind)
        raw.append(below + fraction * (above - below))
    return np.array(raw)


def trim_code(index):
    """Trim code of search index 0..62, which stands for -31..+31."""
    return index - 31 if index >= 31 else 32 | (31 - index)


@cocotb.test()
async def case13_known_crossing(dut):
    """Each offset lies between two trim codes, and CAL keeps the nearer one."""
    indices = [19, 27, 34, 40, 23, 45]
    fractions = [0.3, 0.7, 0.3, 0.7, 0.25, 0.35]
    model = slicers.Slicers(seed=SEED, raw=crossing_offsets(indices, fractions))
    bench = await start(dut, model)
    await release(bench)
    assert await bench.wait_state({ADAPT, RUN, FAIL}, polls=100) == ADAPT

    trim = int(dut.trim.value)
    expected = [index + (fraction > 0.5) for index, fraction in zip(indices, fractions)]
    found = [trim >> (6 * slicer) & 63 for slicer in range(6)]
    residual = model.residual(trim, cal=True)
    dut._log.info(f"trims after CAL {found}, nearer codes {[trim_code(index) for index in expected]}")
    dut._log.info(f"residuals after CAL: {levels_text(residual)}")
    assert found == [trim_code(index) for index in expected]


@cocotb.test()
async def case14_restart_in_refine(dut):
    """A restart in REFINE leaves no load by thr_adapt and a whole CAL."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    await release(bench)
    assert await bench.wait_state({REFINE, RUN, FAIL}, polls=200, every_us=0.25) == REFINE
    await Timer(1, unit="us")
    await bench.write(CONTROL, RESTART)
    event = get_sim_time("ns")
    state = await bench.wait_state({RUN, FAIL})

    # CAL moves trims alone, and no code changes before ADAPT
    adapted = bench.entered(ADAPT, event) or get_sim_time("ns")
    stray = [load for load in bench.loads_after(event) if load[0] < adapted and load[1] != CAL]
    codes = {load[2] for load in bench.loads_after(event) if load[0] < adapted}
    dut._log.info(f"restart at {event:.0f} ns: {len(stray)} loads outside CAL, "
                  f"{len(codes)} code values before ADAPT, {bench.cal_count} calibrations")
    assert state == RUN, f"ended in {STATES[state]}, {cause_text(await bench.read(CAUSE))}"
    assert not stray, f"loads outside CAL after the restart: {stray[:4]}"
    assert len(codes) <= 1, f"the code changed {len(codes)} times in CAL"
    assert bench.cal_count == 2
    await check_run(bench)


@cocotb.test()
async def case15_refine_timeout(dut):
    """A time-out in REFINE freezes every code and trim in FAIL."""
    model = slicers.Slicers(seed=SEED)
    bench = await start(dut, model)
    await release(bench)

    # long enough for CAL and ADAPT, too short for REFINE, written once the
    # reset has passed the synchronizer
    await Timer(100, unit="ns")
    await bench.write(TIMEOUT, 1400)
    state = await bench.wait_state({RUN, FAIL}, polls=200)
    cause = await bench.read(CAUSE)
    dut._log.info(f"ended in {STATES[state]}, {cause_text(cause)}, steps {bench.states}")
    assert state == FAIL
    assert cause & CAUSE_TIMEOUT and cause >> 12 & 7 == REFINE

    failed = bench.entered(FAIL)
    await Timer(40, unit="us")
    loads = bench.loads_after(failed)
    dut._log.info(f"{len(loads)} loads in 40 us of FAIL")
    assert not loads, f"loads in FAIL: {loads[:4]}"


@cocotb.test()
async def case16_lane_order(dut):
    """D[23:0] in the transistor lane's symbol order trains, locks and checks clean."""
    model = slicers.Slicers(seed=SEED, symbol_of=LANE_ORDER)
    bench = await start(dut, model)
    await release(bench)
    state = await bench.wait_state({RUN, FAIL})
    assert state == RUN, f"ended in {STATES[state]}, {cause_text(await bench.read(CAUSE))}"
    await check_run(bench)


async def flipped_errors(bench, count=10):
    """Errors counted while count decisions are flipped."""
    errors = await bench.read(ERRORS)
    bench.flips = count
    for _ in range(50):
        await Timer(1, unit="us")
        if not bench.flips:
            break
    await Timer(2, unit="us")
    counted = await bench.read(ERRORS) - errors
    bench.dut._log.info(f"{count} decisions flipped, {counted} errors counted")
    return counted
