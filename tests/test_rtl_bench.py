# ==============================================================================
# test_rtl_bench.py  Results of the logic bench
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODULE_SPEC = importlib.util.spec_from_file_location("run_bench", ROOT / "tests" / "logic" / "run_bench.py")
run_bench = importlib.util.module_from_spec(MODULE_SPEC)
MODULE_SPEC.loader.exec_module(run_bench)

RESULTS = """<testsuites>
  <testsuite name="all">
    <testcase name="case_a" classname="logic_cases"/>
    <testcase name="case_b" classname="logic_cases"><failure message="assert 7 == 5"/></testcase>
    <testcase name="case_c" classname="logic_cases"><error message="crashed"/></testcase>
  </testsuite>
</testsuites>
"""


def test_passes_and_misses(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert run_bench.case_results(path) == [("case_a", True), ("case_b", False), ("case_c", False)]


@pytest.mark.parametrize("text", [None, "<testsuites><testcase name=", ""])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(run_bench.BenchError):
        run_bench.case_results(path)


def test_declared_cases(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("@cocotb.test()\nasync def a(dut):\n    pass\n\n\n@cocotb.test()\nasync def b(dut):\n    pass\n")
    assert run_bench.declared_cases(path) == 2
    assert run_bench.declared_cases(ROOT / "tests" / "logic" / "logic_cases.py") >= 8
