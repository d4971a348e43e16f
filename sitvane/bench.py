"""Bench decks of the lna24 tile run at one corner in the project's own ngspice runs, outside sign-off."""

import re
from pathlib import Path

from sitvane import sizing, spice

ROOT = sizing.ROOT
BENCHES = ROOT / "benches" / "lna24"
CELLS = tuple(ROOT / "cells" / f"{name}.spice" for name in ("lna24_core", "lna24_bias", "lna24"))

INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
SWEEP = re.compile(r"^(\s*(?:sp|ac|noise)\b.*?\blin\s+)(\S+\s+\S+\s+\S+)(\s*)$", re.IGNORECASE)


class BenchError(ValueError):
    pass


def swept(lines, sweep):
    """The lines with the one linear sweep of the bench set to (points, start, stop)."""
    found = [index for index, line in enumerate(lines) if SWEEP.match(line)]
    if len(found) != 1:
        raise BenchError(f"the bench has {len(found)} linear sweeps, where one can be set")
    points, start, stop = sweep
    if int(points) != points or points < 1 or not 0 < start <= stop:
        raise BenchError(f"a sweep of {points} points from {start:g} to {stop:g} Hz is not a sweep")
    index = found[0]
    lines[index] = SWEEP.sub(lambda match: f"{match[1]}{int(points)} {start:.6g} {stop:.6g}{match[3]}", lines[index])
    return lines


def deck_text(bench, corner, sweep=None, cells=CELLS):
    """The bench at the corner, with the kit's models, the cells and absolute include paths."""
    bench = Path(bench)
    if not bench.is_file():
        raise BenchError(f"{bench}: no such bench")
    lines = bench.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BenchError(f"{bench}: the deck has no title line")
    title, body = lines[0], lines[1:]

    # Includes relative to the project
    for index, line in enumerate(body):
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute():
            path = ROOT / match[2]
            if not path.is_file():
                raise BenchError(f"{bench}: the included {match[2]} does not exist")
            body[index] = f"{match[1]}{path}"
    if sweep is not None:
        body = swept(body, sweep)

    header = [
        title,
        f"* run at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".include {Path(cell).resolve()}" for cell in cells),
    ]
    return "\n".join(header + body) + "\n"


def run(bench, corner, folder, sweep=None, cells=CELLS):
    """Run the bench in a fresh folder and return that folder, which holds its raw files."""
    folder = spice.prepare(folder)
    deck = folder / f"{Path(bench).stem}_{corner.name}.sp"
    deck.write_text(deck_text(bench, corner, sweep, cells))
    spice.run(deck)
    return folder
