import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_layout", ROOT / "scripts" / "plot_layout.py")
plot_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_layout)


def test_without_pdk_root_the_plot_stops_plainly(monkeypatch, tmp_path):
    gds = tmp_path / "vco.gds"
    gds.write_bytes(b"")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        plot_layout.main(["plot_layout.py", str(gds), str(tmp_path / "vco.png")])


def test_a_pdk_root_without_the_layer_file_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="missing .*sky130A.lyp"):
        plot_layout.layer_properties()


def test_the_layer_file_comes_from_pdk_root(monkeypatch, tmp_path):
    path = tmp_path / plot_layout.LAYERS
    path.parent.mkdir(parents=True)
    path.write_text("<layer-properties/>\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert plot_layout.layer_properties() == path


def test_several_blocks_stand_side_by_side(tmp_path):
    import klayout.db as db
    paths = []
    for name, width in (("left", 4.0), ("right", 2.0)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(5.0, 5.0, 5.0 + width, 8.0))
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    out = tmp_path / "blocks.gds"
    plot_layout.side_by_side(paths, out)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "blocks"
    boxes = sorted((inst.dbbox().left, inst.dbbox().right, inst.dbbox().bottom) for inst in top.each_inst())
    assert boxes == [(0.0, 4.0, 0.0), (4.0 + plot_layout.GAP_UM, 6.0 + plot_layout.GAP_UM, 0.0)]
