#!/usr/bin/env python3
"""Plot the drawn oscillator from its GDS with KLayout's layer colours, as a small PNG.

    $PYTHON_EXE scripts/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png

Generated plots are committed with this script; the GDS itself is built, never committed.
"""

import os
import sys
from pathlib import Path

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def layer_properties():
    """KLayout's layer colours of the kit under $PDK_ROOT, which alone says where the kit is."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("plot_layout: PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / LAYERS
    if not path.is_file():
        raise SystemExit(f"plot_layout: missing {path}")
    return path


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        raise SystemExit(f"plot_layout: missing {gds}")
    layers = layer_properties()

    # klayout is imported here, so the checks above run without it
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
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
