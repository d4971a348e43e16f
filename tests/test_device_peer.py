"""Our sg13_lv_nmos against the nmos PCell of the kit's SG13_dev library.

The PCell is a peer for device geometry only, and nothing of it enters a layout.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.layers import (ACTIV, CONT, CONT_SIZE, GATE_ENDCAP, GATPOLY, METAL1, METAL1_SPACE, METAL2,  # noqa: E402
                           METAL_ENDCAP, NWELL, PSD, VIA1)
from layout.nmos import COLUMN_METAL, nmos  # noqa: E402

WIDTH = 2000
LENGTH = 130

NSD = (7, 0)
THICK_GATE_OX = (44, 0)
IMPLANTS = {"pSD": PSD, "nSD": NSD, "NWell": NWELL, "ThickGateOx": THICK_GATE_OX}

GATPOLY_PIN = (5, 2)
METAL1_PIN = (8, 2)
HEAT_TRANS = (51, 0)
TEXT = (63, 0)

GATPOLY_TO_ACTIV = 70   # Gat.d
VIA1_ENCLOSURE = 10     # V1.c

# Layers in common, and those that only one side draws
COMPARED = {ACTIV, GATPOLY, CONT, METAL1}
PEER_ONLY = {GATPOLY_PIN, METAL1_PIN, HEAT_TRANS, TEXT}
OURS_ONLY = {METAL2, VIA1}

PEER_TIMEOUT = 120

PEER_SCRIPT = """\
import pya


def draw(width, fingers, path):
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the SG13_dev library is not loaded")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("peer")
    device = layout.create_cell("nmos", "SG13_dev", {"w": width, "l": length, "ng": fingers})
    if device is None:
        raise RuntimeError("SG13_dev has no nmos PCell")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(path)


draw(width_one, 1, one)
draw(width_two, 2, two)
"""


def microns(nanometres):
    """A PCell parameter string such as 0.13u."""
    return f"{nanometres / 1000:g}u"


class Device:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        assert len(tops) == 1, f"{path} has {len(tops)} top cells"
        assert self.layout.dbu == pytest.approx(0.001)
        self.top = tops[0]

    def layers(self):
        found = set()
        for index in self.layout.layer_indexes():
            if not self.top.shapes(index).is_empty():
                info = self.layout.get_info(index)
                found.add((info.layer, info.datatype))
        return found

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region


def boxes(region):
    found = []
    for polygon in region.each():
        assert polygon.is_box(), f"{polygon} is not a rectangle"
        found.append(polygon.bbox())
    return sorted(found, key=lambda box: (box.left, box.bottom))


def activ_box(device):
    found = boxes(device.region(ACTIV))
    assert len(found) == 1, f"expected one Activ rectangle, found {len(found)}"
    return found[0]


def diffusion_contacts(device):
    return device.region(CONT).inside(device.region(ACTIV))


def contact_columns(device):
    columns = {}
    for box in boxes(diffusion_contacts(device)):
        columns.setdefault(box.center().x, []).append(box)
    return [sorted(columns[x], key=lambda box: box.bottom) for x in sorted(columns)]


def measure(device):
    """The numbers that LVS and DRC see in the device, in nanometres."""
    area = activ_box(device)
    gates = boxes(device.region(GATPOLY) & device.region(ACTIV))
    assert gates, "no gate"
    columns = contact_columns(device)
    assert len(columns) == len(gates) + 1, f"{len(columns)} contact columns for {len(gates)} gates"
    contacts = [box for column in columns for box in column]

    to_gate = set()
    for column in columns:
        left, right = column[0].left, column[0].right
        before = [left - gate.right for gate in gates if gate.right <= left]
        after = [gate.left - right for gate in gates if gate.left >= right]
        to_gate |= {min(side) for side in (before, after) if side}

    return {
        "gates": len(gates),
        "gate width": {gate.height() for gate in gates},
        "gate length": {gate.width() for gate in gates},
        "gate pitch": {b.left - a.left for a, b in zip(gates, gates[1:])},
        "shared diffusion": {b.left - a.right for a, b in zip(gates, gates[1:])},
        "activ height": area.height(),
        "source extension": gates[0].left - area.left,
        "drain extension": area.right - gates[-1].right,
        "contact size": {(box.width(), box.height()) for box in contacts},
        "contact columns": len(columns),
        "contacts per column": {len(column) for column in columns},
        "contact pitch": {b.bottom - a.bottom for column in columns for a, b in zip(column, column[1:])},
        "activ over contact, ends": {column[0].bottom - area.bottom for column in columns}
        | {area.top - column[-1].top for column in columns},
        "activ over contact, sides": {columns[0][0].left - area.left, area.right - columns[-1][0].right},
        "contact to gate": to_gate,
    }


def draw_ours(folder, fingers, width):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ours")
    nmos(cell, 0, 0, fingers, width, LENGTH)
    path = folder / f"ours_{fingers}.gds"
    library.write_gds(path)
    return Device(path)


def gate_stripes(device):
    """The GatPoly straight above and below each gate, at the gate's length."""
    area = activ_box(device)
    poly = device.region(GATPOLY)
    far = 10 * area.height()
    stripes = []
    for gate in boxes(poly & device.region(ACTIV)):
        lane = db.Region(db.Box(gate.left, area.bottom - far, gate.right, area.top + far))
        stripes.append((poly & lane).interacting(db.Region(gate)))
    return stripes


def end_caps(device):
    area = activ_box(device)
    caps = set()
    for stripe in gate_stripes(device):
        extent = stripe.bbox()
        caps |= {area.bottom - extent.bottom, extent.top - area.top}
    return caps


@pytest.fixture(scope="module")
def peer(tmp_path_factory):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    technology = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not technology.is_dir():
        pytest.fail(f"the IHP SG13G2 kit has no KLayout technology at {technology}")

    folder = tmp_path_factory.mktemp("peer")
    script = folder / "peer.py"
    script.write_text(PEER_SCRIPT)
    paths = {1: folder / "peer_1.gds", 2: folder / "peer_2.gds"}
    variables = {"length": microns(LENGTH), "width_one": microns(WIDTH), "width_two": microns(2 * WIDTH),
                 "one": paths[1], "two": paths[2]}
    command = [klayout, "-zz"]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-r", str(script)]
    environment = dict(os.environ, KLAYOUT_PATH=str(technology))
    try:
        run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=PEER_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the PCell run took longer than {PEER_TIMEOUT} s")
    if run.returncode != 0:
        pytest.fail(f"the PCell run ended with {run.returncode}\n{run.stdout}{run.stderr}")
    for path in paths.values():
        if not path.is_file():
            pytest.fail(f"the PCell run wrote no {path.name}\n{run.stdout}{run.stderr}")
    return {fingers: Device(path) for fingers, path in paths.items()}


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    return draw_ours(tmp_path_factory.mktemp("ours"), 1, WIDTH)


def test_layers_are_accounted_for(peer, ours):
    # The PCell's pins, HeatTrans marker and "nmos" text serve its own views. LVS extracts
    # sg13_lv_nmos without them, and DRC checks HeatTrans for grid and angle only.
    assert peer[1].layers() == COMPARED | PEER_ONLY
    assert peer[2].layers() == COMPARED | PEER_ONLY

    # Our Metal2 and Via1 carry the source, drain and gate routing
    assert ours.layers() == COMPARED | OURS_ONLY


def test_gate(peer, ours):
    theirs, mine = measure(peer[1]), measure(ours)
    assert theirs["gates"] == 1
    assert theirs["gate width"] == {WIDTH}
    assert theirs["gate length"] == {LENGTH}
    for key in ("gates", "gate width", "gate length"):
        assert mine[key] == theirs[key], key


def test_gate_end_caps(peer, ours):
    # The PCell ends its poly at the Gat.c end cap. Ours runs on into contacted poly bars at both
    # ends, which the PCell does not draw, so outside the Activ we compare the end cap only.
    assert end_caps(peer[1]) == {GATE_ENDCAP}
    assert min(end_caps(ours)) >= GATE_ENDCAP

    # Bars clear of the Activ
    stripes = db.Region()
    for stripe in gate_stripes(ours):
        stripes += stripe
    bars = ours.region(GATPOLY) - stripes
    assert not bars.is_empty()
    assert bars.separation_check(ours.region(ACTIV), GATPOLY_TO_ACTIV).is_empty(), "a poly bar violates Gat.d"


def test_diffusion(peer, ours):
    theirs, mine = measure(peer[1]), measure(ours)
    assert theirs["activ height"] == WIDTH
    for key in ("activ height", "source extension", "drain extension"):
        assert mine[key] == theirs[key], key


def test_diffusion_contacts(peer, ours):
    theirs, mine = measure(peer[1]), measure(ours)
    assert theirs["contact size"] == {(CONT_SIZE, CONT_SIZE)}
    keys = ("contact size", "contact columns", "contacts per column", "contact pitch",
            "activ over contact, ends", "activ over contact, sides", "contact to gate")
    for key in keys:
        assert mine[key] == theirs[key], key

    # No contact may straddle the Activ edge
    for device in (peer[1], ours):
        straddling = device.region(CONT).overlapping(device.region(ACTIV)) - diffusion_contacts(device)
        assert straddling.is_empty()


def test_source_and_drain_metal1(peer, ours):
    # Our columns are wider than the PCell's so that a Via1 fits on them. We bound the difference
    # by the Metal1 rules and require the same column centres as the peer.
    widths = {}
    centres = {}
    for name, device in (("peer", peer[1]), ("ours", ours)):
        columns = contact_columns(device)
        metal = device.region(METAL1).interacting(diffusion_contacts(device))
        strips = boxes(metal)
        assert len(strips) == len(columns), name
        widths[name] = {strip.width() for strip in strips}
        centres[name] = [strip.center().x - activ_box(device).left for strip in strips]
        for strip, column in zip(strips, columns):
            assert strip.center().x == column[0].center().x, name
            assert strip.left <= column[0].left and strip.right >= column[0].right, name
            assert column[0].bottom - strip.bottom >= METAL_ENDCAP, name
            assert strip.top - column[-1].top >= METAL_ENDCAP, name
        for a, b in zip(strips, strips[1:]):
            assert b.left - a.right >= METAL1_SPACE, name

    assert widths == {"peer": {CONT_SIZE}, "ours": {COLUMN_METAL}}
    assert centres["ours"] == centres["peer"]

    metal = ours.region(METAL1).interacting(diffusion_contacts(ours))
    vias = ours.region(VIA1).interacting(metal)
    for strip in boxes(metal):
        assert not vias.interacting(db.Region(strip)).is_empty(), "a column without Via1"
    assert (vias - metal.sized(-VIA1_ENCLOSURE)).is_empty(), "Via1 not enclosed by the column Metal1"


def test_no_implants(peer, ours):
    extent = db.Region(ours.top.bbox())
    for name, layer in IMPLANTS.items():
        for fingers, device in peer.items():
            assert device.region(layer).is_empty(), f"the peer with {fingers} fingers draws {name}"
        assert (ours.region(layer) & extent).is_empty(), f"we draw {name} over the device"


def test_two_fingers_share_diffusion(peer, tmp_path):
    theirs, mine = measure(peer[2]), measure(draw_ours(tmp_path, 2, WIDTH))
    assert theirs["gates"] == 2
    assert theirs["gate width"] == {WIDTH}
    for key in ("gates", "gate width", "gate pitch", "shared diffusion", "contacts per column", "contact to gate"):
        assert mine[key] == theirs[key], key
