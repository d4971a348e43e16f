"""A multi-finger sg13_lv_nmos with shared diffusion, drawn by the project.

The gate poly of every finger runs into a contacted poly bar at both ends, and each bar is
strapped on Metal1 and Metal2. A vertical strap at one side joins the two bars. The source
and drain columns rise to two Metal2 lines over the channel, the even columns to one line and
the odd columns to the other.
"""

import dataclasses

from . import draw
from .layers import (ACTIV, ACTIV_OVER_CONT, CONT, CONT_SIZE, CONT_SPACE, CONT_TO_GATE, GATPOLY, METAL1, METAL2,
                     METAL_ENDCAP, POLY_CONT_TO_ACTIV, POLY_OVER_CONT, VIA1, VIA_SIZE, VIA_SPACE, WIDE_METAL1_SPACE,
                     WIDE_METAL2_SPACE)

END_DIFFUSION = ACTIV_OVER_CONT + CONT_SIZE + CONT_TO_GATE
INNER_DIFFUSION = 2 * CONT_TO_GATE + CONT_SIZE
COLUMN_METAL = 260
BAR_METAL = 260


@dataclasses.dataclass
class Drawn:
    activ: tuple
    columns: list           # x centre of each source or drain column, left to right
    even_line: tuple        # Metal2 line joined to columns 0, 2, 4 ...
    odd_line: tuple         # Metal2 line joined to columns 1, 3, 5 ...
    gate_bars: tuple        # lower and upper gate bar, Metal1 and Metal2
    strap: tuple            # the vertical gate strap, Metal1 and Metal2
    extent: tuple


def gate_lefts(x, fingers, length):
    pitch = length + INNER_DIFFUSION
    return [x + END_DIFFUSION + k * pitch for k in range(fingers)]


def nmos(cell, x, y, fingers, width, length, strap="left", even="lower"):
    """Draw the device with the lower left corner of its Activ at (x, y)."""
    for value in (x, y, width, length):
        draw.check_grid(value)
    if fingers < 1:
        raise draw.DrawError("a transistor needs at least one finger")
    gates = gate_lefts(x, fingers, length)
    right = gates[-1] + length + END_DIFFUSION
    top = y + width
    activ = draw.rect(cell, ACTIV, x, y, right, top)

    # Source and drain columns
    columns = [x + ACTIV_OVER_CONT + CONT_SIZE // 2] + [g + length + CONT_TO_GATE + CONT_SIZE // 2 for g in gates]
    for centre in columns:
        draw.column(cell, CONT, centre - CONT_SIZE // 2, y + ACTIV_OVER_CONT, top - ACTIV_OVER_CONT, CONT_SIZE, CONT_SPACE)
        draw.rect(cell, METAL1, centre - COLUMN_METAL // 2, y + ACTIV_OVER_CONT - METAL_ENDCAP,
                  centre + COLUMN_METAL // 2, top - ACTIV_OVER_CONT + METAL_ENDCAP)
    column_bottom = y + ACTIV_OVER_CONT - METAL_ENDCAP
    column_top = top - ACTIV_OVER_CONT + METAL_ENDCAP

    # Metal2 lines over the channel
    half = width // 2 // draw.GRID * draw.GRID
    margin = 150
    lower = (columns[0] - COLUMN_METAL // 2, y + margin, columns[-1] + COLUMN_METAL // 2, y + half - margin)
    upper = (lower[0], y + half + margin, lower[2], top - margin)
    for line in (lower, upper):
        draw.rect(cell, METAL2, *line)
    for n, centre in enumerate(columns):
        line = lower if (n % 2 == 0) == (even == "lower") else upper
        draw.column(cell, VIA1, centre - VIA_SIZE // 2, line[1], line[3], VIA_SIZE, VIA_SPACE)

    # Gate bars on Metal1 and Metal2, clear of the columns
    lower_bar = (column_bottom - WIDE_METAL1_SPACE - BAR_METAL, column_bottom - WIDE_METAL1_SPACE)
    upper_bar = (column_top + WIDE_METAL1_SPACE, column_top + WIDE_METAL1_SPACE + BAR_METAL)

    # Gate poly and contacted poly bars
    centres = [g + length // 2 for g in gates]
    cont_margin = (BAR_METAL - CONT_SIZE) // 2
    conts = (lower_bar[0] + cont_margin, upper_bar[0] + cont_margin)
    if y - (conts[0] + CONT_SIZE) < POLY_CONT_TO_ACTIV or conts[1] - top < POLY_CONT_TO_ACTIV:
        raise draw.DrawError("the gate contacts come too near the Activ")
    poly_bottom, poly_top = conts[0] - POLY_OVER_CONT, conts[1] + CONT_SIZE + POLY_OVER_CONT
    poly_left = centres[0] - CONT_SIZE // 2 - POLY_OVER_CONT
    poly_right = centres[-1] + CONT_SIZE // 2 + POLY_OVER_CONT
    for g in gates:
        draw.rect(cell, GATPOLY, g, poly_bottom, g + length, poly_top)
    bar_height = CONT_SIZE + 2 * POLY_OVER_CONT
    draw.rect(cell, GATPOLY, poly_left, poly_bottom, poly_right, poly_bottom + bar_height)
    draw.rect(cell, GATPOLY, poly_left, poly_top - bar_height, poly_right, poly_top)
    for cont_y in conts:
        for c in centres:
            draw.rect(cell, CONT, c - CONT_SIZE // 2, cont_y, c + CONT_SIZE // 2, cont_y + CONT_SIZE)

    # Strap joining the bars
    strap_space = max(WIDE_METAL1_SPACE, WIDE_METAL2_SPACE) + 40
    if strap == "left":
        strap_box = (columns[0] - COLUMN_METAL // 2 - strap_space - BAR_METAL, lower_bar[0],
                     columns[0] - COLUMN_METAL // 2 - strap_space, upper_bar[1])
        bar_left, bar_right = strap_box[0], centres[-1] + VIA_SIZE // 2 + METAL_ENDCAP
    else:
        strap_box = (columns[-1] + COLUMN_METAL // 2 + strap_space, lower_bar[0],
                     columns[-1] + COLUMN_METAL // 2 + strap_space + BAR_METAL, upper_bar[1])
        bar_left, bar_right = centres[0] - VIA_SIZE // 2 - METAL_ENDCAP, strap_box[2]
    bars = []
    for bottom, top_edge in (lower_bar, upper_bar):
        box = (bar_left, bottom, bar_right, top_edge)
        bars.append(box)
        for layer in (METAL1, METAL2):
            draw.rect(cell, layer, *box)
        via_y = (bottom + top_edge - VIA_SIZE) // 2 // draw.GRID * draw.GRID
        for c in centres:
            draw.rect(cell, VIA1, c - VIA_SIZE // 2, via_y, c + VIA_SIZE // 2, via_y + VIA_SIZE)
    for layer in (METAL1, METAL2):
        draw.rect(cell, layer, *strap_box)
    via_x = (strap_box[0] + strap_box[2] - VIA_SIZE) // 2 // draw.GRID * draw.GRID
    draw.column(cell, VIA1, via_x, strap_box[1] + METAL_ENDCAP, strap_box[3] - METAL_ENDCAP, VIA_SIZE, VIA_SPACE)

    even_line, odd_line = (lower, upper) if even == "lower" else (upper, lower)
    extent = (min(strap_box[0], x), poly_bottom, max(strap_box[2], right), poly_top)
    return Drawn(activ, columns, even_line, odd_line, tuple(bars), strap_box, extent)
