"""Rectangles and via arrays on the 5 nm grid, in nanometres."""

import gdstk

GRID = 5


class DrawError(ValueError):
    pass


def check_grid(*values):
    for value in values:
        if value % GRID:
            raise DrawError(f"{value} nm is off the {GRID} nm grid")


def rect(cell, layer, x0, y0, x1, y1):
    check_grid(x0, y0, x1, y1)
    if x1 <= x0 or y1 <= y0:
        raise DrawError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def count(span, size, space):
    """How many cuts of size fit in span at the given space."""
    return max(0, (span + space) // (size + space))


def row(cell, layer, x0, x1, y, size, space):
    """Cuts centred in [x0, x1] with their lower edge at y; returns their x positions."""
    n = count(x1 - x0, size, space)
    if n == 0:
        raise DrawError(f"no cut fits between {x0} and {x1}")
    used = n * size + (n - 1) * space
    start = x0 + (x1 - x0 - used) // 2 // GRID * GRID
    places = [start + k * (size + space) for k in range(n)]
    for x in places:
        rect(cell, layer, x, y, x + size, y + size)
    return places


def column(cell, layer, x, y0, y1, size, space):
    n = count(y1 - y0, size, space)
    if n == 0:
        raise DrawError(f"no cut fits between {y0} and {y1}")
    used = n * size + (n - 1) * space
    start = y0 + (y1 - y0 - used) // 2 // GRID * GRID
    places = [start + k * (size + space) for k in range(n)]
    for y in places:
        rect(cell, layer, x, y, x + size, y + size)
    return places


def label(cell, layer, text, x0, y0, x1, y1):
    """A port: a pin shape and a text on the metal."""
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=layer[0], texttype=25))
