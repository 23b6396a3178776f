# ==============================================================================
# extblock.py  EXTBlock over the rppd resistors of a Magic GDS
# ==============================================================================
"""Magic writes rppd resistors without the EXTBlock layer (111/0) that the
kit's LVS deck needs to recognise them, so it is added here. Neighbouring
resistors share one EXTBlock region, because separate ones would sit closer
than the layer's spacing rule allows."""

import sys

import klayout.db as db

EXTBLOCK = db.LayerInfo(111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    layer = layout.layer(EXTBLOCK)
    gap = int(round(0.4 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        region = db.Region()
        for instance in cell.each_inst():
            if instance.cell.name.startswith("rppd"):
                region.insert(instance.bbox())
                count += 1
        if not region.is_empty():
            region.merge()
            cell.shapes(layer).insert(region.sized(gap).sized(-gap))
    if count == 0:
        sys.exit(f"error: {path} holds no rppd resistor")
    layout.write(path)
    print(f"{path}: EXTBlock added over {count} rppd resistors")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
