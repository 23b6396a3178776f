# ==============================================================================
# training.py  Logic training on the lane's measured model
# ==============================================================================
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["sync2", "gearbox", "therm2gray", "prbs7_gen", "prbs7_check", "share_count",
           "regs", "sequencer", "offset_cal", "thr_adapt", "empyx_logic"]
STATES = ["START", "WAKE", "CAL", "ADAPT", "REFINE", "RUN", "IDLE", "FAIL"]


class TrainingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runner, in the lane bench
# ------------------------------------------------------------------------------
def train(folder, lane_model):
    """Run bring-up of empyx_logic in Icarus on lane_model; codes and trims.

    lane_model holds SIG about VZERO at one PRBS7 period of symbols and their
    levels, the six raw offsets, the DAC step and the trim law, all in volts.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model_path, trained_path = folder / "lane_model.json", folder / "trained.json"
    model_path.write_text(json.dumps(lane_model))
    trained_path.unlink(missing_ok=True)
    sources = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise TrainingError(f"{source} is missing")

    # cocotb hands this process's search path to the simulator
    for path in (ROOT, ROOT / "tests" / "logic"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="empyx_logic", build_dir=folder / "sim", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"the logic did not build: {error}") from None

    # A failed case exits through SystemExit; its result file says why.
    try:
        runner.test(test_module="benches.training", hdl_toplevel="empyx_logic", build_dir=folder / "sim",
                    test_dir=folder, results_xml=str(folder / "results.xml"), seed=1, log_file=folder / "test.log",
                    extra_env={"LANE_MODEL": str(model_path), "LANE_TRAINED": str(trained_path)})
    except SystemExit:
        pass
    except Exception as error:
        raise TrainingError(f"the training simulation did not run: {error}") from None
    if not trained_path.is_file():
        raise TrainingError(f"training wrote no result, see {folder / 'test.log'}")
    trained = json.loads(trained_path.read_text())
    if trained["state"] != "RUN":
        raise TrainingError(f"training ended in {trained['state']}, cause 0x{trained['cause']:04X}")
    return trained


# ------------------------------------------------------------------------------
# Case, in the simulator
# ------------------------------------------------------------------------------
if os.environ.get("LANE_MODEL"):
    import cocotb

    from logic_cases import CAUSE, FAIL, OPEN_0, OPEN_180, RUN, release, start
    from model import slicers

    @cocotb.test()
    async def train_lane(dut):
        """Bring-up from reset to RUN on the lane's measured model."""
        data = json.loads(Path(os.environ["LANE_MODEL"]).read_text())
        model = slicers.Slicers(seed=data.get("seed", 1), raw=data["raw"],
                                samples=(data["sig"], data["levels"]), step=data["step"],
                                strength=data["strength"], trim_ratio=data["trim_ratio"])
        bench = await start(dut, model)
        await release(bench)
        state = await bench.wait_state({RUN, FAIL})
        code, trim = await bench.codes_and_trims()
        result = {"state": STATES[state], "cause": await bench.read(CAUSE), "code": code, "trim": trim,
                  "open_0": await bench.read(OPEN_0), "open_180": await bench.read(OPEN_180),
                  "residual_mv": [value * 1e3 for value in model.residual(trim)],
                  "centres": [float(value) for value in model.eye_codes()[0]],
                  "trace": bench.trace}
        Path(os.environ["LANE_TRAINED"]).write_text(json.dumps(result))
        assert state == RUN, f"training ended in {STATES[state]}"
