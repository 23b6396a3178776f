# ==============================================================================
# test_rtl.py  Training logic read by Yosys and elaborated by Icarus
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "empyx_logic"


def sources():
    files = sorted(RTL.glob("*.sv"))
    assert files, "rtl/ holds no SystemVerilog"
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic cannot be checked")
    return path


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_one_module_a_file_named_after_it():
    for path in sources():
        modules = re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE)
        assert modules == [path.stem], f"{path.name} declares {modules}"


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------
def test_yosys_synthesises_without_latches(tmp_path):
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files}; hierarchy -check -top {TOP}; synth -top {TOP}; "
              "select -assert-none t:$_DLATCH*; select -assert-none t:$dlatch*")
    status, log = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert status == 0, log[-3000:]
    assert "ERROR" not in log, log[-3000:]


def test_yosys_fails_on_a_missing_module(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a);\n  absent absent (.a(a));\nendmodule\n")
    status, _ = run([tool("yosys"), "-q", "-p", f"read_slang {broken}; hierarchy -check -top broken"], tmp_path)
    assert status != 0


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def test_icarus_elaborates(tmp_path):
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(tmp_path / "logic.vvp")]
    status, log = run(command + [str(path) for path in sources()], tmp_path)
    assert status == 0, log[-3000:]
    assert (tmp_path / "logic.vvp").is_file()
