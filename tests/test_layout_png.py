import klayout.db as db
import pytest

import layout_png


def write_cell(path, name, width_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width_um, 2.0))
    layout.write(str(path))


def test_cells_side_by_side(tmp_path):
    write_cell(tmp_path / "a.gds", "a", 5.0)
    write_cell(tmp_path / "b.gds", "b", 3.0)
    layout = layout_png.combine([str(tmp_path / "a.gds"), str(tmp_path / "b.gds")])
    box = layout.cell("core").dbbox()
    assert box.width() == pytest.approx(5.0 + layout_png.GAP_UM + 3.0)
    assert box.height() == pytest.approx(2.0)


def test_missing_layout_fails(tmp_path):
    write_cell(tmp_path / "a.gds", "a", 5.0)
    with pytest.raises(FileNotFoundError):
        layout_png.combine([str(tmp_path / "a.gds"), str(tmp_path / "missing.gds")])
