# ==============================================================================
# plot.py  PNG of the built slicer3 layout
# ==============================================================================
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 1600
HEIGHT = 700


def main(layout, image):
    if not Path(layout).is_file():
        sys.exit(f"error: there is no layout {layout}; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"error: the kit's layer properties {properties} are missing")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, WIDTH, HEIGHT)
    print(f"{image}: {layout} at {WIDTH} x {HEIGHT}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
