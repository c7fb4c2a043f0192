#!/usr/bin/env python3
"""Plot drawn blocks from their GDS with KLayout's layer colours, as a small PNG; several
blocks are placed side by side in the order given, bottom edges aligned, 10 um apart.

    $PYTHON_EXE scripts/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png
    $PYTHON_EXE scripts/plot_layout.py build/layout/pd.gds build/layout/fd.gds doc/plots/blocks_layout.png

Generated plots are committed with this script; the GDS itself is built, never committed.
"""

import os
import sys
from pathlib import Path

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900
GAP_UM = 10.0


def layer_properties():
    """KLayout's layer colours of the kit under $PDK_ROOT, which alone says where the kit is."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("plot_layout: PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / LAYERS
    if not path.is_file():
        raise SystemExit(f"plot_layout: missing {path}")
    return path


def side_by_side(paths, out):
    """One GDS holding each input's top cell, left to right."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(str(out))


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_layout.py IN.gds [IN.gds ...] OUT.png")
    sources, png = [Path(arg) for arg in argv[1:-1]], Path(argv[-1])
    for gds in sources:
        if not gds.is_file():
            raise SystemExit(f"plot_layout: missing {gds}")
    layers = layer_properties()

    # klayout is imported here, so the checks above run without it
    import tempfile

    import klayout.lay as lay

    with tempfile.TemporaryDirectory() as folder:
        gds = sources[0]
        if len(sources) > 1:
            gds = Path(folder) / "blocks.gds"
            side_by_side(sources, gds)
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
