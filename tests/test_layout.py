# ==============================================================================
# test_layout.py  EXTBlock step and layout picture
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import extblock  # noqa: E402


def write_layout(path, resistors):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, -2000, 5000, -1000))
    if resistors:
        resistor = layout.create_cell("rppd_ABC")
        resistor.shapes(poly).insert(db.Box(0, 0, 500, 10000))
        for x in (0, 900):
            top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(x, 0)))
    layout.write(str(path))


def extblock_region(path):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(db.LayerInfo(111, 0))
    assert layer is not None
    boxes = []
    for position in layout.top_cell().begin_shapes_rec(layer):
        boxes.append(position.shape().bbox().transformed(position.trans()))
    return db.Region(boxes)


def test_neighbouring_resistors_share_one_region(tmp_path):
    path = tmp_path / "two.gds"
    write_layout(path, resistors=True)
    extblock.main(str(path))
    region = extblock_region(path).merged()
    assert region.count() == 1
    assert region.bbox() == db.Box(0, 0, 1400, 10000)


def test_layout_without_resistor_fails(tmp_path):
    path = tmp_path / "none.gds"
    write_layout(path, resistors=False)
    with pytest.raises(SystemExit) as stop:
        extblock.main(str(path))
    assert "no rppd" in str(stop.value)


def test_missing_layout_fails(tmp_path):
    for script in ("extblock.py", "plot.py"):
        arguments = [str(tmp_path / "absent.gds")] + ([str(tmp_path / "a.png")] if script == "plot.py" else [])
        run = subprocess.run([sys.executable, str(ROOT / "layout" / script)] + arguments,
                             capture_output=True, text=True)
        assert run.returncode != 0
        assert "absent.gds" in run.stderr
