"""Draws build/gds/lna24_core.gds from the sizing file."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout import draw  # noqa: E402
from layout.layers import (ACTIV, ACTIV_OVER_CONT, CONT, CONT_SIZE, CONT_SPACE, METAL1, METAL2, METAL3,  # noqa: E402
                           METAL_ENDCAP, PSD, PSD_OVER_ACTIV, VIA2, VIA_SIZE, VIA_SPACE)
from layout.nmos import nmos  # noqa: E402
from sitvane import sizing  # noqa: E402

CELL = "lna24_core"
RING_ACTIV = 360
RING_CLEARANCE = 1000
DEVICE_SPACE = 1200
EXIT = 1500
RAIL_SPACE = 600
RAIL_WIDTH = 1000


def nm(um):
    return round(um * 1000 / draw.GRID) * draw.GRID


def ring(cell, inner):
    """A closed P+ substrate ring around the box inner, contacted all round on Metal1."""
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - RING_ACTIV, y0 - RING_ACTIV, x1 + RING_ACTIV, y1 + RING_ACTIV
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for side in sides:
        draw.rect(cell, ACTIV, *side)
        draw.rect(cell, METAL1, *side)
    draw.rect(cell, PSD, X0 - PSD_OVER_ACTIV, Y0 - PSD_OVER_ACTIV, X1 + PSD_OVER_ACTIV, y0 + PSD_OVER_ACTIV)
    draw.rect(cell, PSD, X0 - PSD_OVER_ACTIV, y1 - PSD_OVER_ACTIV, X1 + PSD_OVER_ACTIV, Y1 + PSD_OVER_ACTIV)
    draw.rect(cell, PSD, X0 - PSD_OVER_ACTIV, y0, x0 + PSD_OVER_ACTIV, y1)
    draw.rect(cell, PSD, x1 - PSD_OVER_ACTIV, y0, X1 + PSD_OVER_ACTIV, y1)

    # Contacts, one row along each side
    edge = (RING_ACTIV - CONT_SIZE) // 2 // draw.GRID * draw.GRID
    draw.row(cell, CONT, X0 + ACTIV_OVER_CONT, X1 - ACTIV_OVER_CONT, Y0 + edge, CONT_SIZE, CONT_SPACE)
    draw.row(cell, CONT, X0 + ACTIV_OVER_CONT, X1 - ACTIV_OVER_CONT, y1 + edge, CONT_SIZE, CONT_SPACE)
    draw.column(cell, CONT, X0 + edge, y0 + CONT_SPACE, y1 - CONT_SPACE, CONT_SIZE, CONT_SPACE)
    draw.column(cell, CONT, x1 + edge, y0 + CONT_SPACE, y1 - CONT_SPACE, CONT_SIZE, CONT_SPACE)
    return (X0, Y0, X1, Y1)


def via2_array(cell, box):
    """Via2 over a Metal2 line, with Metal3 drawn over the same line."""
    x0, y0, x1, y1 = box
    rows = draw.count(y1 - y0 - 2 * METAL_ENDCAP, VIA_SIZE, VIA_SPACE)
    used = rows * VIA_SIZE + (rows - 1) * VIA_SPACE
    start = y0 + (y1 - y0 - used) // 2 // draw.GRID * draw.GRID
    for k in range(rows):
        draw.row(cell, VIA2, x0 + METAL_ENDCAP, x1 - METAL_ENDCAP, start + k * (VIA_SIZE + VIA_SPACE), VIA_SIZE, VIA_SPACE)


def build(core):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    width, length = nm(core.m1.finger_width_um), nm(core.m1.length_um)

    # M1, gate strap on the left, source on the lower line
    m1 = nmos(cell, 0, 0, core.m1.fingers, width, length, strap="left", even="lower")
    inner = (m1.extent[0] - RING_CLEARANCE, m1.extent[1] - RING_CLEARANCE, m1.extent[2] + RING_CLEARANCE, m1.extent[3] + RING_CLEARANCE)
    outer = ring(cell, inner)

    # M2 to the right of the ring, cascode node on the upper line of both
    m2_left = outer[2] + DEVICE_SPACE
    m2 = nmos(cell, m2_left, 0, core.m2.fingers, nm(core.m2.finger_width_um), nm(core.m2.length_um), strap="right", even="upper")
    cascode = m1.odd_line
    draw.rect(cell, METAL2, cascode[0], cascode[1], m2.even_line[2], cascode[3])

    # Source out on Metal3 to the left, drain out on Metal3 to the right
    source = m1.even_line
    via2_array(cell, source)
    source_end = outer[0] - EXIT
    draw.rect(cell, METAL3, source_end, source[1], source[2], source[3])
    draw.label(cell, METAL3, "S", source_end, source[1], source_end + 600, source[3])
    drain = m2.odd_line
    via2_array(cell, drain)
    drain_end = m2.extent[2] + EXIT
    draw.rect(cell, METAL3, drain[0], drain[1], drain_end, drain[3])
    draw.label(cell, METAL3, "OUT", drain_end - 600, drain[1], drain_end, drain[3])

    # Gate out on Metal2 through the ring
    strap = m1.strap
    middle = (strap[1] + strap[3]) // 2 // draw.GRID * draw.GRID
    gate = (source_end, middle - 300, strap[2], middle + 300)
    draw.rect(cell, METAL2, *gate)
    draw.label(cell, METAL2, "G", source_end, gate[1], source_end + 600, gate[3])

    # Cascode gate tied to a VDD rail by one link, and the ring to VSS
    cascode_strap = m2.strap
    rail = (m2.activ[0], m2.extent[3] + RAIL_SPACE, cascode_strap[2], m2.extent[3] + RAIL_SPACE + RAIL_WIDTH)
    draw.rect(cell, METAL2, *rail)
    draw.rect(cell, METAL2, cascode_strap[0], cascode_strap[3], cascode_strap[2], rail[1])
    draw.label(cell, METAL2, "VDD", *rail)
    draw.label(cell, METAL1, "VSS", outer[0], outer[1], outer[2], outer[1] + RING_ACTIV)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=sizing.DEFAULT)
    parser.add_argument("--out", default=ROOT / "build" / "gds" / f"{CELL}.gds")
    options = parser.parse_args(argv)
    try:
        library = build(sizing.read(options.sizing))
    except (sizing.SizingError, draw.DrawError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
