import random
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT))
import guard_ring  # noqa: E402
from layout.layers import ACTIV, CONT, GATPOLY, LABEL, METAL1, METAL2, METAL3, PIN, PSD  # noqa: E402

CHECK = ROOT / "checks" / "guard_ring.py"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "guard_ring.toml").read_text())["case"]
CELL = "lna24_core"
LAYERS = {"Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT, "Metal1": METAL1, "Metal1.pin": (METAL1[0], PIN),
          "Metal1.text": (METAL1[0], LABEL), "Metal2.text": (METAL2[0], LABEL), "Metal3.text": (METAL3[0], LABEL),
          "pSD": PSD}
RING_LAYERS = ["Activ", "pSD", "Cont", "Metal1", "Metal1.pin", "Metal1.text"]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "lna24_core.py"), "--out", str(out), "--sizing",
                    str(ROOT / "tests" / "cases" / "sizing" / "plan_start.toml")], check=True)
    return out


# Damage

class Ring:
    """The ring of the built cell: its pSD zone, the hole of its Activ, and the M1 inside."""

    def __init__(self, layout, cell):
        def region(name):
            return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        psd, activ, poly = region("pSD"), region("Activ"), region("GatPoly")
        self.zone = psd
        ring = activ & psd
        assert ring.count() == 1 and next(ring.each()).holes() == 1, "the built cell should have one closed ring"
        polygon = next(ring.each())
        self.outer = polygon.bbox()
        self.hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        inner = db.Region(self.hole)
        self.activ = (activ - psd).inside(inner).bbox()
        self.fingers = sorted((p.bbox() for p in ((poly & activ) - psd).inside(inner).each()), key=lambda b: b.left)

    def within(self, shape):
        if shape.is_text():
            return not self.zone.interacting(db.Region(db.Box(shape.text.position(), shape.text.position()).enlarged(1, 1))).is_empty()
        return not db.Region(shape.polygon).inside(self.zone).is_empty()


def _shapes(layout, cell, ring, names, within=None, text=None):
    for name in names:
        for shape in list(cell.shapes(layout.layer(*LAYERS[name])).each()):
            if within == "ring" and not ring.within(shape):
                continue
            if text is not None and not (shape.is_text() and shape.text.string == text):
                continue
            yield shape


def _band(ring, side, width):
    """A band across the middle of one side of the ring, reaching past both its edges."""
    o, h, margin = ring.outer, ring.hole, 1000
    cx, cy = (h.left + h.right) // 10 * 5, (h.bottom + h.top) // 10 * 5   # the middle, on the 5 nm grid
    width = -(-width // 5) * 5
    if side in ("left", "right"):
        x0, x1 = (o.left - margin, h.left + margin) if side == "left" else (h.right - margin, o.right + margin)
        return db.Box(x0, cy - width // 10 * 5, x1, cy - width // 10 * 5 + width)
    y0, y1 = (o.bottom - margin, h.bottom + margin) if side == "bottom" else (h.top - margin, o.top + margin)
    return db.Box(cx - width // 10 * 5, y0, cx - width // 10 * 5 + width, y1)


def _stretch(layout, cell, ring, damage):
    side = damage["side"]
    ref = ring.fingers[damage["index"]] if damage["ref"] == "finger" else ring.activ
    edge = {"left": ref.left, "right": ref.right, "bottom": ref.bottom, "top": ref.top}[damage["edge"]]
    target = edge + damage["offset_nm"]
    h = ring.hole
    inner = {"left": h.left, "right": h.right, "bottom": h.bottom, "top": h.top}[side]
    d, sign = target - inner, (1 if side in ("right", "top") else -1)
    horizontal = side in ("left", "right")
    middle = (h.left + h.right) // 2 if horizontal else (h.bottom + h.top) // 2
    for shape in list(_shapes(layout, cell, ring, damage.get("layers", RING_LAYERS), within="ring")):
        move = db.Trans(d, 0) if horizontal else db.Trans(0, d)
        if shape.is_text():
            p = shape.text.position()
            if sign * ((p.x if horizontal else p.y) - middle) > 0:
                shape.transform(move)
            continue
        b = shape.bbox()
        low, high = (b.left, b.right) if horizontal else (b.bottom, b.top)
        if (sign > 0 and low >= middle) or (sign < 0 and high <= middle):
            shape.transform(move)
        elif low < middle < high:
            if horizontal:
                b = db.Box(b.left, b.bottom, b.right + d, b.top) if sign > 0 else db.Box(b.left + d, b.bottom, b.right, b.top)
            else:
                b = db.Box(b.left, b.bottom, b.right, b.top + d) if sign > 0 else db.Box(b.left, b.bottom + d, b.right, b.top)
            shape.polygon = db.Polygon(b)


def damaged(built, case, tmp_path):
    """The GDS file of a case."""
    kind = case.get("input")
    out = tmp_path / f"{CELL}.gds"
    if kind == "missing":
        return tmp_path / "nowhere.gds"
    if kind == "random":
        out.write_bytes(random.Random(7).randbytes(4096))
        return out
    if kind == "truncated":
        data = built.read_bytes()
        out.write_bytes(data[: len(data) // 2])
        return out
    if kind == "text":
        out.write_text("this is not a layout\n")
        return out
    if not case.get("damage"):
        return built
    layout = db.Layout()
    layout.read(str(built))
    cell = layout.cell(CELL)
    ring = Ring(layout, cell)
    for damage in case["damage"]:
        op = damage["op"]
        if op == "delete":
            for shape in list(_shapes(layout, cell, ring, damage["layers"], damage.get("within"), damage.get("text"))):
                shape.delete()
        elif op == "cut":
            band = db.Region(_band(ring, damage["side"], damage["width_nm"]))
            for shape in list(_shapes(layout, cell, ring, damage["layers"], within="ring")):
                pieces = db.Region(shape.polygon) - band
                shapes = shape.shapes()
                shape.delete()
                shapes.insert(pieces)
        elif op == "stretch":
            _stretch(layout, cell, ring, damage)
        elif op == "move_text":
            texts = [s for name in ("Metal1.text", "Metal2.text", "Metal3.text") for s in cell.shapes(layout.layer(*LAYERS[name])).each()]
            moved = next(s for s in texts if s.text.string == damage["text"])
            onto = next(s for s in texts if s.text.string == damage["onto"])
            onto.shapes().insert(db.Text(damage["text"], db.Trans(onto.text.position())))
            moved.delete()
        else:
            raise ValueError(f"unknown damage {op}")
    layout.write(str(out))
    return out


# Tests

def _options(case):
    return case.get("cell", CELL), case.get("gate", "G"), case.get("tie", "VSS")


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_case(case, built, tmp_path, capsys):
    gds = damaged(built, case, tmp_path)
    cell, gate, tie = _options(case)
    findings = guard_ring.check(gds, cell, gate, tie)
    text = "\n".join(f.line() for f in findings)
    assert guard_ring.outcome(findings) == (case["expect"], case["exit"]), text
    for words in case["says"]:
        assert words in text
    # The command line, in process: one line per finding, then the verdict
    code = guard_ring.main([str(gds), "--cell", cell, "--gate", gate, "--tie", tie])
    lines = capsys.readouterr().out.splitlines()
    assert code == case["exit"]
    assert lines[:-1] == text.splitlines()
    assert lines[-1].startswith(f"guard ring: {case['expect']}")


@pytest.mark.parametrize("input_kind", [None, "random"])
def test_script(built, tmp_path, input_kind):
    """The script run as a program, on the built cell and on garbage."""
    gds = damaged(built, {"input": input_kind}, tmp_path)
    run = subprocess.run([sys.executable, str(CHECK), str(gds), "--cell", CELL], capture_output=True, text=True)
    expect, code = ("pass", 0) if input_kind is None else ("fail", 2)
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith(f"guard ring: {expect}")
