#!/usr/bin/env python3
# ==============================================================================
# run_bench.py  Logic bench: empyx_logic on Icarus around the slicer model
# ==============================================================================
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["sync2", "gearbox", "therm2gray", "prbs7_gen", "prbs7_check", "share_count",
           "regs", "sequencer", "offset_cal", "thr_adapt", "empyx_logic"]


class BenchError(Exception):
    pass


def case_results(path):
    """Name and outcome of every case in cocotb's results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read the results {path}: {error}") from None
    cases = []
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def declared_cases(path):
    """Cases that the bench module declares, so a run that stopped early shows."""
    return len(re.findall(r"^@cocotb\.test\(", Path(path).read_text(), re.MULTILINE))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")),
                        help="folder for the simulator's files")
    parser.add_argument("--trace", help="JSON file for the codes and trims of case 1")
    args = parser.parse_args(argv)

    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    sources = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
    for source in sources:
        if not source.is_file():
            sys.exit(f"error: {source} is missing")

    # cocotb hands this process's search path to the simulator
    sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]
    environment = {}
    if args.trace:
        environment["LOGIC_TRACE"] = str(Path(args.trace).resolve())

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="empyx_logic", build_dir=build / "sim", always=True,
                     timescale=("1ns", "1ps"), log_file=build / "build.log")
        runner.test(test_module="logic_cases", hdl_toplevel="empyx_logic", build_dir=build / "sim",
                    test_dir=build, results_xml=str(results), extra_env=environment, seed=1,
                    log_file=build / "test.log")
    except Exception as error:
        sys.exit(f"error: the simulation did not run: {error}")
    try:
        cases = case_results(results)
    except BenchError as error:
        sys.exit(f"error: {error}")
    expected = declared_cases(ROOT / "tests" / "logic" / "logic_cases.py")
    if not cases or len(cases) != expected:
        sys.exit(f"error: {len(cases)} of {expected} cases ran")
    for name, passed in cases:
        print(f"{name:32s} {'pass' if passed else 'MISS'}")
    print(f"failures = {sum(not passed for _, passed in cases)}")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    main()
