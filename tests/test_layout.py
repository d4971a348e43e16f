import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from conftest import CASES, ROOT
from layout import draw
from sitvane import sizing

GENERATOR = ROOT / "layout" / "lna24_core.py"


def build(tmp_path, *arguments):
    out = tmp_path / "lna24_core.gds"
    done = subprocess.run([sys.executable, GENERATOR, "--out", out, *arguments], capture_output=True, text=True)
    return done, out


def gates(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("lna24_core")
    region = lambda number: db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
    return (region(5) & region(1)).merged()


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("lna24_core")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (info.layer, info.datatype)
    return found


def test_core_draws_every_finger(tmp_path):
    done, out = build(tmp_path)
    assert done.returncode == 0, done.stderr
    fingers = gates(out)
    core = sizing.read()
    assert fingers.count() == core.m1.fingers + core.m2.fingers
    assert all(box.width() == 130 and box.height() == 2000 for box in (polygon.bbox() for polygon in fingers.each()))


def test_half_width_m1_draws_fewer_fingers(tmp_path):
    done, out = build(tmp_path, "--sizing", CASES / "sizing" / "half_m1.toml")
    assert done.returncode == 0, done.stderr
    assert gates(out).count() == 36


def test_every_port_is_labelled_on_metal(tmp_path):
    done, out = build(tmp_path)
    assert done.returncode == 0, done.stderr
    found = labels(out)
    assert set(found) == {"G", "S", "OUT", "VDD", "VSS"}
    assert all(layer in (8, 10, 30) and datatype == 25 for layer, datatype in found.values())


def test_bad_sizing_draws_nothing(tmp_path):
    done, out = build(tmp_path, "--sizing", CASES / "sizing" / "garbled.toml")
    assert done.returncode == 1
    assert "garbled.toml" in done.stderr
    assert not out.exists()


def test_shapes_stay_on_the_grid():
    cell = gdstk.Cell("probe")
    draw.rect(cell, (1, 0), 0, 0, 5, 5)
    with pytest.raises(draw.DrawError, match="grid"):
        draw.rect(cell, (1, 0), 0, 0, 7, 5)
    with pytest.raises(draw.DrawError, match="empty"):
        draw.rect(cell, (1, 0), 0, 0, 0, 5)


def test_cut_rows_need_room():
    cell = gdstk.Cell("probe")
    assert len(draw.row(cell, (6, 0), 0, 160, 0, 160, 180)) == 1
    assert len(draw.row(cell, (6, 0), 0, 495, 0, 160, 180)) == 1
    assert len(draw.row(cell, (6, 0), 0, 500, 0, 160, 180)) == 2
    with pytest.raises(draw.DrawError, match="no cut fits"):
        draw.row(cell, (6, 0), 0, 155, 0, 160, 180)
