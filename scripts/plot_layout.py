#!/usr/bin/env python3
"""Plot the drawn oscillator from its GDS with KLayout's layer colours, as a small PNG.

    $PYTHON_EXE scripts/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png

Generated plots are committed with this script; the GDS itself is built, never committed.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file() or not LAYERS.is_file():
        raise SystemExit(f"plot_layout: missing {gds if not gds.is_file() else LAYERS}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"plot_layout: wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main(sys.argv)
