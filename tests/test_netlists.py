# ==============================================================================
# test_netlists.py  Kit devices only in the lane's subcircuits
# ==============================================================================
import re
import tomllib
from pathlib import Path

import pytest

from model.spice import instance_parts, logical_lines, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "diodevdd_2kv", "diodevss_2kv"}
# slicer3 is drawn, so the configuration lists it as a cell, not a level
LEVELS = ["afe", "rx_lane"]
PARASITIC = re.compile(r"^C(W|PAD)\w*$", re.IGNORECASE)


def listed_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "empyx.toml").read_text())
    return configuration["library"]["cells"]


def element_faults(text, known):
    """Every element that is not a kit device, a project block or a named parasitic."""
    faults = []
    for line in logical_lines(text):
        word = line.split()[0]
        if word.startswith("."):
            if word.lower() in (".include", ".lib", ".model"):
                faults.append(f"{word} inside a block: {line}")
            continue
        kind = word[0].upper()
        if kind == "X":
            _, nodes, subcircuit, parameters = instance_parts(line)
            if subcircuit in KIT_DEVICES:
                given = {parameter.split("=")[0].lower() for parameter in parameters}
                if not subcircuit.startswith("diode") and not {"w", "l"} <= given:
                    faults.append(f"{word}: kit device without w and l")
                if subcircuit.startswith("sg13_lv") and "ng" not in given and not {"as", "ad"} <= given:
                    faults.append(f"{word}: MOS without ng, so without junction areas")
            elif subcircuit not in known:
                faults.append(f"{word}: {subcircuit} is neither a kit device nor a project block")
        elif kind == "C":
            if not PARASITIC.match(word):
                faults.append(f"{word}: a plain capacitor that is not a named wire or pad estimate")
        else:
            faults.append(f"{word}: element kind {kind} is not allowed in a block")
    return faults


def project_blocks():
    known = set()
    for path in (ROOT / "analog").glob("*.sp"):
        known |= set(read_subcircuits(path.read_text()))
    return known


@pytest.mark.parametrize("cell", listed_cells() + LEVELS)
def test_block_holds_kit_devices_only(cell):
    path = ROOT / "analog" / f"{cell}.sp"
    assert path.exists(), f"{path} is missing"
    text = path.read_text()
    assert cell in read_subcircuits(text), f"{path} does not define .subckt {cell}"
    assert element_faults(text, project_blocks()) == []


def test_levels_are_not_listed_as_cells():
    assert not set(LEVELS) & set(listed_cells())


@pytest.mark.parametrize("case, expected", [
    ("ideal_elements.sp", {"B1", "R1", "S1", "C1", "V1", "E1", "XU1"}),
    ("kit_only.sp", set()),
])
def test_checker_finds_planted_elements(case, expected):
    faults = element_faults((CASES / case).read_text(), {"inverter"})
    assert {fault.split(":")[0] for fault in faults} == expected
