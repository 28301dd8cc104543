"""layout/plot_layout.py: a PNG of a known small layout, and bad inputs that must fail."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_layout", ROOT / "layout" / "plot_layout.py")
plot_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_layout)


def write_gds(path, width_um=40.0, height_um=10.0, tops=("top",)):
    """One metal1 rectangle of the given size in each top cell (1 nm database unit)."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    for name in tops:
        cell = layout.create_cell(name)
        cell.shapes(layer).insert(db.Box(0, 0, int(width_um * 1000), int(height_um * 1000)))
    layout.write(str(path))
    return path


def test_png_has_the_cells_aspect(tmp_path):
    gds = write_gds(tmp_path / "a.gds", 40.0, 10.0)
    png = tmp_path / "a.png"
    assert plot_layout.main([str(gds), str(png), "--width", "400"]) == 0
    image = png.read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")
    assert (width, height) == (400, 100)


def test_tall_cell_gives_a_tall_image(tmp_path):
    gds = write_gds(tmp_path / "b.gds", 10.0, 40.0)
    assert plot_layout.plot(gds, tmp_path / "b.png", width=100) == (100, 400)


def test_missing_layout_fails(tmp_path):
    assert plot_layout.main([str(tmp_path / "none.gds"), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_garbled_layout_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS stream")
    assert plot_layout.main([str(bad), str(tmp_path / "x.png")]) == 1


def test_two_top_cells_need_a_name(tmp_path):
    gds = write_gds(tmp_path / "two.gds", tops=("one", "two"))
    with pytest.raises(ValueError):
        plot_layout.plot(gds, tmp_path / "x.png")
    assert plot_layout.plot(gds, tmp_path / "x.png", cell="two", width=200) == (200, 50)
    with pytest.raises(ValueError):
        plot_layout.plot(gds, tmp_path / "x.png", cell="three")
