"""Characterisation of one sg13_lv_nmos finger, alone and as the cascode device, for the sizer."""

import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sitvane import spice, table
from sitvane.sizing import ROOT, SMALLEST_LENGTH_UM

DEVICE = "sg13_lv_nmos"
FINGER_WIDTH_UM = 2.0
VDS = 0.6
VGS = tuple(round(0.30 + 0.01 * step, 2) for step in range(61))
LENGTHS_UM = (0.13, 0.18, 0.25, 0.5, 1.0)
LONGEST_LENGTH_UM = 10.0
FREQUENCIES_HZ = (2.40e9, 2.44e9, 2.48e9, 5.8e9)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
CHUNK = 8
DATA = ROOT / "sitvane" / "data"
RUNS = ROOT / "build" / "characterise"


def temperature_label(temp):
    return f"{temp:g}".replace("-", "m").replace(".", "p")


def default_table(corner="tt", temp=27):
    return DATA / f"{DEVICE}_{corner}_{temperature_label(temp)}.csv"


def default_cascode_table(corner="tt", temp=27):
    return DATA / f"{DEVICE}_cascode_{corner}_{temperature_label(temp)}.csv"


def cascode_beside(out):
    """Where the cascode table goes when the finger table is written to a path of its own."""
    out = Path(out)
    return out.with_name(f"{out.stem}_cascode{out.suffix}")


def load(corner="tt", temp=27, folder=DATA):
    """The finger table of one corner pair with its cascode table paired to it."""
    finger = table.Table(Path(folder) / default_table(corner, temp).name)
    cascode = table.Table(Path(folder) / default_cascode_table(corner, temp).name, table.CASCODE)
    return table.pair(finger, cascode)


def corner_pairs(limits=None):
    """The distinct (process, temperature) pairs of the specification's corners, in the order
    of the limits file. Each pair has one device table, named by default_table."""
    # Imported here because bias imports passives, which imports this module.
    from sitvane import bias

    path = limits or bias.LIMITS
    pairs = []
    for corner in bias.read_corners(path):
        if corner.process not in CORNERS:
            raise bias.BiasError(f"{path}: corner {corner.name} has process {corner.process!r}, "
                                 f"which is not one of {', '.join(CORNERS)}")
        if (corner.process, corner.temp) not in pairs:
            pairs.append((corner.process, corner.temp))
    return pairs


def job_count(jobs=None):
    return max(1, jobs or len(os.sched_getaffinity(0)))


def finger(index, length_um, drain="d", gate="g", source="s"):
    return (f"X{index} {drain}{index} {gate}{index} {source}{index} 0 {DEVICE} "
            f"w={FINGER_WIDTH_UM:g}u l={length_um:g}u ng=1 rfmode=1")


def drive(count, terminal, magnitude):
    return [f"alter @V{terminal}{index}[acmag]={magnitude}" for index in range(count)]


def deck(corner, temp, length_um, terminals, frequencies, title=None):
    """One finger for each (VG, VD, VS) of terminals, with the bulk at 0."""
    lines = [
        title or f"* {DEVICE} finger, l = {length_um:g} um, corner {corner}, {temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        "",
    ]
    for index, (vg, vd, vs) in enumerate(terminals):
        lines += [
            f"* VG = {vg:.4f} V, VD = {vd:.4f} V, VS = {vs:.4f} V",
            f"Vg{index} g{index} 0 dc {vg:.4f} ac 0",
            f"Vd{index} d{index} 0 dc {vd:.4f} ac 0",
            f"Vs{index} s{index} 0 dc {vs:.6f} ac 0",
            finger(index, length_um),
            f"Hsense{index} sense{index} 0 Vd{index} 1",
        ]
    count = len(terminals)

    # Operating point
    lines += ["", ".control", "set num_threads=1", "op"]
    for index in range(count):
        lines += [
            f"let drain_{index} = -i(Vd{index})",
            f"let gm_{index} = @n.x{index}.n{DEVICE}[gm]",
            f"let gds_{index} = @n.x{index}.n{DEVICE}[gds]",
        ]
    lines.append("write op.raw " + " ".join(f"drain_{i} gm_{i} gds_{i}" for i in range(count)))

    # Admittances, one driven terminal at a time
    lines.append("set appendwrite")
    for number, frequency in enumerate(frequencies):
        sweep = f"lin 1 {frequency:.6g} {frequency:.6g}"
        drives = (("g", {"y11": "g", "y21": "d", "ysg": "s"}), ("d", {"y12": "g", "y22": "d", "ysd": "s"}),
                  ("s", {"ygs": "g", "yds": "d", "yss": "s"}))
        for terminal, picks in drives:
            lines += drive(count, terminal, 1) + [f"ac {sweep}"]
            names = []
            for name, source in picks.items():
                for index in range(count):
                    lines.append(f"let {name}_{index}_{number} = -i(V{source}{index})")
                    names.append(f"{name}_{index}_{number}")
            lines += ["write ac.raw " + " ".join(names)] + drive(count, terminal, 0)

        # Drain noise into the AC short of the drain source, read through a 1 ohm CCVS
        for index in range(count):
            lines += [
                f"noise v(sense{index}) Vg{index} {sweep}",
                f"let sid_{index}_{number} = onoise_spectrum * onoise_spectrum",
                f"write noise.raw sid_{index}_{number}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stack_deck(corner, temp, length_um, vgs_values, vdd):
    """M2 on M1 as in the stage, one stack for each VGS of M1, for the cascode node's voltage."""
    lines = [
        f"* {DEVICE} cascode stack, l = {length_um:g} um, corner {corner}, {temp:g} C, VDD = {vdd:g} V",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        "",
        f"Vdd vdd 0 dc {vdd:.4f}",
    ]
    for index, vgs in enumerate(vgs_values):
        lines += [
            f"* VGS = {vgs:.3f} V",
            f"Vg{index} g{index} 0 dc {vgs:.4f}",
            f"X1_{index} x{index} g{index} 0 0 {DEVICE} w={FINGER_WIDTH_UM:g}u l={length_um:g}u ng=1 rfmode=1",
            f"X2_{index} vdd vdd x{index} 0 {DEVICE} w={FINGER_WIDTH_UM:g}u l={length_um:g}u ng=1 rfmode=1",
        ]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let node_{index} = v(x{index})" for index in range(len(vgs_values))]
    lines += ["write node.raw " + " ".join(f"node_{index}" for index in range(len(vgs_values))), ".endc", ".end", ""]
    return "\n".join(lines)


def _rows(corner, temp, length_um, labels, terminals, frequencies, folder, kit, title=None):
    """Rows of one finger at each of terminals, labelled by the VGS of labels, run in the given folder."""
    folder = spice.prepare(folder, kit)
    path = folder / "finger.sp"
    path.write_text(deck(corner, temp, length_um, terminals, frequencies, title))
    spice.run(path, kit)

    found = {}
    for name in ("op", "ac", "noise"):
        found.update(spice.read(folder / f"{name}.raw"))

    def value(name):
        # ngspice writes a vector made from a branch current as i(name)
        for key in (name, f"i({name})"):
            if key in found:
                return complex(found[key][0])
        raise spice.SpiceError(f"{folder}: ngspice wrote no vector {name}")

    rows = []
    for number, frequency in enumerate(frequencies):
        for index, vgs in enumerate(labels):
            row = {"l_um": length_um, "vgs_v": vgs, "freq_hz": frequency,
                   "id_a": value(f"drain_{index}").real, "gm_s": value(f"gm_{index}").real,
                   "gds_s": value(f"gds_{index}").real, "sid_a2hz": value(f"sid_{index}_{number}").real}
            for name in table.ADMITTANCES:
                row[name] = value(f"{name}_{index}_{number}")
            rows.append(row)
    return rows


def measure(corner, temp, length_um, vgs_values, frequencies, vds, folder, kit=spice.KIT):
    """Rows of the finger table for one length and a few bias points, run in the given folder."""
    terminals = [(vgs, vds, 0.0) for vgs in vgs_values]
    return _rows(corner, temp, length_um, vgs_values, terminals, frequencies, folder, kit)


def cascode_nodes(corner, temp, length_um, vgs_values, vdd, folder, kit=spice.KIT):
    """The cascode node's voltage above the bulk for each VGS of M1, from the stack's operating point."""
    folder = spice.prepare(folder, kit)
    path = folder / "stack.sp"
    path.write_text(stack_deck(corner, temp, length_um, vgs_values, vdd))
    spice.run(path, kit)
    found = spice.read(folder / "node.raw")
    return [float(spice.vector(found, f"node_{index}", folder / "node.raw")[0].real) for index in range(len(vgs_values))]


def measure_cascode(corner, temp, length_um, vgs_values, frequencies, vdd, folder, kit=spice.KIT):
    """Rows of the cascode table for one length and a few VGS of M1. The stack's operating point
    gives the cascode node, and M2 is then run alone with its source held there, so that its
    admittances have the other terminals at AC ground as in the finger table."""
    folder = Path(folder)
    nodes = cascode_nodes(corner, temp, length_um, vgs_values, vdd, folder / "stack", kit)
    terminals = [(vdd, vdd, node) for node in nodes]
    title = f"* {DEVICE} cascode finger, l = {length_um:g} um, corner {corner}, {temp:g} C, VDD = {vdd:g} V"
    return _rows(corner, temp, length_um, vgs_values, terminals, frequencies, folder / "cascode", kit, title)


def supply(corner, temp, limits=None):
    """VDD of the specification's corners with this MOS corner and temperature, or of all its corners
    when none has them. The corners must agree, since one cascode table serves them all."""
    from sitvane import bias

    path = limits or bias.LIMITS
    corners = bias.read_corners(path)
    matching = [entry for entry in corners if (entry.process, entry.temp) == (corner, temp)] or corners
    values = sorted({entry.vdd for entry in matching})
    if len(values) != 1:
        raise bias.BiasError(f"{path}: the corners of {corner} at {temp:g} C have VDD of "
                             f"{', '.join(f'{value:g}' for value in values)} V, and one cascode table holds one")
    return values[0]


def characterise(corner="tt", temp=27, lengths=LENGTHS_UM, out=None, jobs=None, runs=RUNS, kit=spice.KIT,
                 command="sitvane characterise", cascode_out=None, limits=None):
    """Write the finger table and the cascode table of one corner pair."""
    spice.kit_folder(kit)
    if corner not in CORNERS:
        raise spice.SpiceError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for length in lengths:
        if not SMALLEST_LENGTH_UM - 1e-9 <= length <= LONGEST_LENGTH_UM + 1e-9:
            raise spice.SpiceError(f"l = {length:g} um is outside the model's {SMALLEST_LENGTH_UM:g} to "
                                   f"{LONGEST_LENGTH_UM:g} um")
    vdd = supply(corner, temp, limits)
    if cascode_out is None:
        cascode_out = cascode_beside(out) if out else default_cascode_table(corner, temp)
    out = Path(out or default_table(corner, temp))
    cascode_out = Path(cascode_out)
    jobs = job_count(jobs)
    label = f"{corner}_{temperature_label(temp)}"
    start = time.monotonic()

    # Small decks run far faster than one large one, since every noise run evaluates the
    # noise of every device in its deck.
    parts = [(bias, length, first) for bias in (table.FINGER, table.CASCODE) for length in lengths
             for first in range(0, len(VGS), CHUNK)]
    left = {(bias, length): len(range(0, len(VGS), CHUNK)) for bias, length, _ in parts}
    lock = threading.Lock()

    def one(part):
        bias, length_um, first = part
        folder = Path(runs) / label / f"{bias}_l{length_um:g}_{first}"
        values = VGS[first:first + CHUNK]
        if bias == table.FINGER:
            rows = measure(corner, temp, length_um, values, FREQUENCIES_HZ, VDS, folder, kit)
        else:
            rows = measure_cascode(corner, temp, length_um, values, FREQUENCIES_HZ, vdd, folder, kit)
        with lock:
            left[(bias, length_um)] -= 1
            if not left[(bias, length_um)]:
                print(f"characterise: {label}, {bias}, l = {length_um:g} um done, "
                      f"{time.monotonic() - start:.1f} s", flush=True)
        return bias, rows

    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(one, parts))
    shared = {"kit": kit, "device": DEVICE, "corner": corner, "temp_c": f"{temp:g}",
              "finger_width_um": f"{FINGER_WIDTH_UM:g}", "ng": "1", "rfmode": "1"}
    conditions = {table.FINGER: dict(shared, bias=table.FINGER, vds_v=f"{VDS:g}"),
                  table.CASCODE: dict(shared, bias=table.CASCODE, vdd_v=f"{vdd:g}")}
    for bias, path in ((table.FINGER, out), (table.CASCODE, cascode_out)):
        found = [row for kind, rows in done if kind == bias for row in rows]
        found.sort(key=lambda row: (row["l_um"], row["freq_hz"], row["vgs_v"]))
        table.write(path, found, conditions[bias], command)
    return out, cascode_out, time.monotonic() - start


def all_corners(lengths=LENGTHS_UM, jobs=None, runs=RUNS, kit=spice.KIT, command="sitvane characterise"):
    """Write the finger and cascode tables of every corner pair, one pair after the other."""
    pairs = corner_pairs()
    spice.kit_folder(kit)
    start = time.monotonic()
    for corner, temp in pairs:
        out, cascode_out, seconds = characterise(corner, temp, lengths, None, jobs, runs, kit, command)
        print(f"characterise: wrote {out} and {cascode_out} in {seconds:.1f} s", flush=True)
    return len(pairs), time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sitvane characterise", description=__doc__)
    parser.add_argument("--kit", default=spice.KIT)
    parser.add_argument("--corner", choices=CORNERS, help="MOS corner, tt unless given")
    parser.add_argument("--temp", type=float, help="temperature in C, 27 unless given")
    parser.add_argument("--all-corners", action="store_true",
                        help="write the finger and cascode tables of every corner and temperature in signoff/lna24.limits.toml")
    parser.add_argument("--length", type=float, nargs="+", help="gate lengths in um, all five unless given")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs, one thread each")
    parser.add_argument("--out", type=Path, help="finger table to write")
    parser.add_argument("--cascode-out", type=Path,
                        help="cascode table to write, beside --out as <name>_cascode.csv unless given")
    parser.add_argument("--runs", type=Path, default=RUNS, help="parent of the run folders")
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser.parse_args(argv)
    if options.all_corners:
        given = [name for name in ("corner", "temp", "length", "out", "cascode_out")
                 if getattr(options, name) is not None]
        if given:
            parser.error("--all-corners writes every default table and takes no "
                         + " or ".join(f"--{name.replace('_', '-')}" for name in given))

    from sitvane.bias import BiasError

    command = " ".join(["sitvane characterise", *argv])
    try:
        if options.all_corners:
            count, seconds = all_corners(LENGTHS_UM, options.jobs, options.runs, options.kit, command)
            print(f"characterise: {count} corner pairs in {seconds:.1f} s with {job_count(options.jobs)} jobs")
            return 0
        out, cascode_out, seconds = characterise(options.corner or "tt", 27.0 if options.temp is None else options.temp,
                                                 options.length or LENGTHS_UM, options.out, options.jobs, options.runs,
                                                 options.kit, command=command, cascode_out=options.cascode_out)
    except (spice.SpiceError, table.TableError, BiasError) as error:
        print(f"sitvane characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {out} and {cascode_out} in {seconds:.1f} s")
    return 0
