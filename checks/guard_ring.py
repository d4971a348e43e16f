"""The guard-ring check: the NMOS on the gate net must sit in a closed P+ ring on the supply net.

Extraction does not see a missing substrate ring, so this script reads the geometry.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.layers import ACTIV, CONT, GATPOLY, LABEL, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2  # noqa: E402

DEFAULT_CELL = "lna24_core"
DEFAULT_GATE = "G"
DEFAULT_TIE = "VSS"

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}

GDS_HEADER = b"\x00\x06\x00\x02"  # record length 6, HEADER, two-byte integer
# Closing steps, in nm, used to find where an open ring would close
GAP_STEPS = (50, 100, 250, 500, 1000, 2000)

OK, FAIL, ERROR = "ok", "FAIL", "ERROR"


@dataclasses.dataclass(frozen=True)
class Finding:
    status: str   # OK, FAIL or ERROR
    topic: str    # input, label, gate, ring, tie
    message: str

    def line(self):
        return f"{self.status} {self.topic}: {self.message}"


def outcome(findings):
    """(verdict, exit code) of a list of findings."""
    if any(f.status == ERROR for f in findings):
        return "fail", 2
    if any(f.status == FAIL for f in findings) or not findings:
        return "fail", 1
    return "pass", 0


# Geometry helpers

def _um(layout, value):
    return f"{value * layout.dbu:.3f}"


def _box(layout, box):
    return f"({_um(layout, box.left)}, {_um(layout, box.bottom)})-({_um(layout, box.right)}, {_um(layout, box.top)}) um"


def _point(layout, point):
    return f"({_um(layout, point.x)}, {_um(layout, point.y)}) um"


def _inside_point(polygon):
    """A point inside a polygon: the centre of its first trapezoid, which is convex."""
    for piece in polygon.decompose_trapezoids():
        box = piece.bbox()
        if box.width() > 0 and box.height() > 0:
            return box.center()
    return polygon.bbox().center()


def _hole(polygon, n):
    return db.Polygon(list(polygon.each_point_hole(n)))


def _list(items, most=6):
    items = list(items)
    shown = ", ".join(items[:most])
    return shown + (f" and {len(items) - most} more" if len(items) > most else "")


# Reading

class InputError(Exception):
    pass


def read_cell(path, cell_name):
    """The layout and its cell, or InputError saying why not."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path}: no such file")
    if not path.is_file():
        raise InputError(f"{path}: not a file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if len(head) == 0:
        raise InputError(f"{path}: empty file, not a GDS stream")
    if head != GDS_HEADER:
        raise InputError(f"{path}: not a GDS stream (starts with bytes {head.hex(' ')}, not a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read the GDS stream: {str(error).split(' in Layout.read')[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = sorted(c.name for c in layout.top_cells())
        raise InputError(f"{path}: no cell '{cell_name}' (top cells: {', '.join(tops) or 'none'})")
    return layout, cell


# The check

class _Design:
    """Flattened layers of one cell and their connectivity."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.region = {}
        for name, spec in {"activ": ACTIV, "poly": GATPOLY, "cont": CONT, "psd": PSD, "nwell": NWELL,
                           "Metal1": METAL1, "via1": VIA1, "Metal2": METAL2, "via2": VIA2, "Metal3": METAL3}.items():
            self.region[name] = self._polygons(spec)
        self.texts = {name: self._texts((spec[0], LABEL)) for name, spec in METALS.items()}

        r = self.region
        self.nactiv = r["activ"] - r["psd"] - r["nwell"]
        self.pplus = (r["activ"] & r["psd"]) - r["nwell"]        # the P+ substrate Activ, ring candidates
        self.nmos_gates = self.nactiv & r["poly"]
        self.nsd = self.nactiv - r["poly"]

        l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        conductors = [("poly", r["poly"]), ("pplus", self.pplus), ("nsd", self.nsd), ("cont", r["cont"]),
                      ("Metal1", r["Metal1"]), ("via1", r["via1"]), ("Metal2", r["Metal2"]), ("via2", r["via2"]),
                      ("Metal3", r["Metal3"])]
        for name, region in conductors:
            l2n.register(region, name)
            l2n.connect(region)
        for below, above in (("poly", "cont"), ("pplus", "cont"), ("nsd", "cont"), ("cont", "Metal1"),
                             ("Metal1", "via1"), ("via1", "Metal2"), ("Metal2", "via2"), ("via2", "Metal3")):
            l2n.connect(dict(conductors)[below], dict(conductors)[above])
        for name, texts in self.texts.items():
            l2n.register(texts, name + "_text")
            l2n.connect(r[name], texts)
        l2n.extract_netlist()
        self.l2n = l2n

    def _polygons(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def _texts(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def net_name(self, net):
        return net.name if net.name else f"an unlabelled net ({net.expanded_name()})"

    def label_nets(self, text):
        """Nets carrying a label, and findings about labels that sit on no metal."""
        nets, findings, seen = {}, [], 0
        near = lambda point: db.Region(db.Box(point, point).enlarged(1, 1))  # noqa: E731
        for metal, texts in self.texts.items():
            for label in texts.each():
                if label.string != text:
                    continue
                seen += 1
                where = _point(self.layout, label.position())
                net = None
                for polygon in self.region[metal].interacting(near(label.position())).each():
                    net = self.l2n.probe_net(self.region[metal], _inside_point(polygon))
                    if net is not None:
                        break
                if net is None:
                    findings.append(Finding(FAIL, "label", f"text {text} at {where} on {metal} touches no {metal} shape"))
                else:
                    nets[net.cluster_id] = net
        if seen == 0:
            layers = ", ".join(f"{spec[0]}/{LABEL}" for spec in METALS.values())
            findings.append(Finding(FAIL, "label", f"no text {text} in cell {self.cell.name} (looked on {layers})"))
        return list(nets.values()), findings

    def net_shapes(self, nets, region):
        shapes = db.Region()
        for net in nets:
            shapes += self.l2n.shapes_of_net(net, region, True)
        return shapes.merged()


def _numbered(gates):
    """The gates as (finger number, polygon), left to right, then bottom to top."""
    ordered = sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    return list(enumerate(ordered, start=1))


def _find_gap(layout, pplus, gates):
    """Where an open ring would close around the gates: the bridging pieces, or None."""
    for step in GAP_STEPS:
        d = round(step / 1000 / layout.dbu)
        closed = pplus.sized(d).sized(-d)
        for polygon in closed.each():
            for n in range(polygon.holes()):
                if gates.not_inside(db.Region(_hole(polygon, n))).is_empty():
                    return step, db.Region(polygon) - pplus
    return None


def check(path, cell=DEFAULT_CELL, gate=DEFAULT_GATE, tie=DEFAULT_TIE):
    """The findings of the guard-ring check, as a list of Finding."""
    try:
        layout, top = read_cell(path, cell)
    except InputError as error:
        return [Finding(ERROR, "input", str(error))]
    findings = [Finding(OK, "input", f"{path}: cell {cell}, database unit {layout.dbu * 1000:g} nm")]
    design = _Design(layout, top)

    gate_nets, problems = design.label_nets(gate)
    findings += problems
    tie_nets, problems = design.label_nets(tie)
    findings += problems
    tie_ids = {net.cluster_id for net in tie_nets}

    # 1. The protected transistor
    if not gate_nets:
        findings.append(Finding(FAIL, "gate", f"no net carries the label {gate}, so there is no transistor to guard"))
        return findings
    gate_poly = design.net_shapes(gate_nets, design.region["poly"])
    gates = (design.nmos_gates & gate_poly).merged()
    names = ", ".join(sorted({design.net_name(net) for net in gate_nets}))
    if gates.is_empty():
        findings.append(Finding(FAIL, "gate", f"no NMOS gate (GatPoly over Activ, outside pSD and NWell) on net {names}"))
        return findings
    fingers = _numbered(gates)
    findings.append(Finding(OK, "gate", f"{len(fingers)} NMOS gate(s) on net {names}, within {_box(layout, gates.bbox())}"))
    shorted = [net for net in gate_nets if net.cluster_id in tie_ids]
    if shorted:
        findings.append(Finding(FAIL, "gate", f"the gate net is the {tie} net ({design.net_name(shorted[0])}): gate shorted to the supply"))
    over_pplus = (gate_poly & design.pplus).merged()
    if not over_pplus.is_empty():
        places = _list(_box(layout, p.bbox()) for p in over_pplus.each())
        findings.append(Finding(FAIL, "gate", f"poly of net {gate} runs over P+ Activ (a ring or pSD across the transistor) at {places}"))

    # 2. A closed P+ ring around every gate
    if design.pplus.is_empty():
        findings.append(Finding(FAIL, "ring", "no P+ ring: no Activ inside pSD and outside NWell in the cell"))
        return findings
    rings = []   # (gates inside, ring polygon, hole)
    for polygon in design.pplus.each():
        for n in range(polygon.holes()):
            hole = db.Region(_hole(polygon, n))
            inside = [k for k, g in fingers if db.Region(g).not_inside(hole).is_empty()]
            if inside:
                rings.append((inside, polygon, hole))
    closed = [r for r in rings if len(r[0]) == len(fingers)]
    if not rings:
        found = _find_gap(layout, design.pplus, gates)
        if found:
            step, gap = found
            places = _list(_box(layout, p.bbox()) for p in gap.each())
            findings.append(Finding(FAIL, "ring", f"the P+ ring around the gates is open: gap at {places} "
                                                  f"(closes when bridged by {2 * step} nm)"))
        else:
            findings.append(Finding(FAIL, "ring", f"no closed P+ ring around the gates: {design.pplus.count()} P+ Activ "
                                                  f"shape(s), none with a hole that holds a gate"))
        return findings
    if not closed:
        inside, polygon, _ = max(rings, key=lambda r: len(r[0]))
        outside = [(k, g) for k, g in fingers if k not in inside]
        places = _list(f"finger {k} at {_box(layout, g.bbox())}" for k, g in outside)
        findings.append(Finding(FAIL, "ring", f"the closed P+ ring {_box(layout, polygon.bbox())} leaves {len(outside)} of "
                                              f"{len(fingers)} gates outside: {places}"))
        return findings
    for _, polygon, _ in closed:
        findings.append(Finding(OK, "ring", f"closed P+ ring {_box(layout, polygon.bbox())} holds all {len(fingers)} gates"))

    # 3. The ring on the supply net
    if not tie_nets:
        findings.append(Finding(FAIL, "tie", f"no net carries the label {tie}, so the ring can't be shown to be tied"))
        return findings
    verdicts = []
    for _, polygon, _ in closed:
        net = design.l2n.probe_net(design.pplus, _inside_point(polygon))
        contacts = design.region["cont"].interacting(db.Region(polygon)).count()
        verdicts.append((net is not None and net.cluster_id in tie_ids, net, contacts, polygon))
    tied = [v for v in verdicts if v[0]]
    if tied:
        _, net, contacts, _ = tied[0]
        findings.append(Finding(OK, "tie", f"the ring is on net {design.net_name(net)} through {contacts} contact(s)"))
    else:
        for _, net, contacts, polygon in verdicts:
            if contacts == 0:
                why = "it has no contact, so it floats"
            else:
                why = f"its {contacts} contact(s) reach {design.net_name(net)}" if net is not None else "it is on no net"
            findings.append(Finding(FAIL, "tie", f"the ring {_box(layout, polygon.bbox())} is not on the {tie} net: {why}"))
    return findings


def summary(findings, cell=DEFAULT_CELL):
    verdict, _ = outcome(findings)
    problems = [f for f in findings if f.status != OK]
    if verdict == "pass":
        return f"guard ring: pass ({cell})"
    if any(f.status == ERROR for f in problems):
        return "guard ring: fail (the input can't be read)"
    return f"guard ring: fail ({len(problems)} problem(s) in {cell})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("--cell", default=DEFAULT_CELL, help=f"the cell to check (default {DEFAULT_CELL})")
    parser.add_argument("--gate", default=DEFAULT_GATE, help=f"label of the protected gate net (default {DEFAULT_GATE})")
    parser.add_argument("--tie", default=DEFAULT_TIE, help=f"label of the supply net of the ring (default {DEFAULT_TIE})")
    options = parser.parse_args(argv)
    findings = check(options.gds, options.cell, options.gate, options.tie)
    for finding in findings:
        print(finding.line())
    print(summary(findings, options.cell))
    return outcome(findings)[1]


if __name__ == "__main__":
    sys.exit(main())
