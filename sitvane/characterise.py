"""Characterisation of one sg13_lv_nmos finger for the sizer."""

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


def finger(index, length_um):
    return (f"X{index} d{index} g{index} s{index} 0 {DEVICE} "
            f"w={FINGER_WIDTH_UM:g}u l={length_um:g}u ng=1 rfmode=1")


def drive(count, terminal, magnitude):
    return [f"alter @V{terminal}{index}[acmag]={magnitude}" for index in range(count)]


def deck(corner, temp, length_um, vgs_values, frequencies, vds):
    lines = [
        f"* {DEVICE} finger, l = {length_um:g} um, corner {corner}, {temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        "",
    ]
    for index, vgs in enumerate(vgs_values):
        lines += [
            f"* VGS = {vgs:.3f} V",
            f"Vg{index} g{index} 0 dc {vgs:.4f} ac 0",
            f"Vd{index} d{index} 0 dc {vds:.4f} ac 0",
            f"Vs{index} s{index} 0 dc 0 ac 0",
            finger(index, length_um),
            f"Hsense{index} sense{index} 0 Vd{index} 1",
        ]
    count = len(vgs_values)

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


def measure(corner, temp, length_um, vgs_values, frequencies, vds, folder, kit=spice.KIT):
    """Rows of the table for one length and a few bias points, run in the given folder."""
    folder = spice.prepare(folder, kit)
    path = folder / "finger.sp"
    path.write_text(deck(corner, temp, length_um, vgs_values, frequencies, vds))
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
        for index, vgs in enumerate(vgs_values):
            row = {"l_um": length_um, "vgs_v": vgs, "freq_hz": frequency,
                   "id_a": value(f"drain_{index}").real, "gm_s": value(f"gm_{index}").real,
                   "gds_s": value(f"gds_{index}").real, "sid_a2hz": value(f"sid_{index}_{number}").real}
            for name in table.ADMITTANCES:
                row[name] = value(f"{name}_{index}_{number}")
            rows.append(row)
    return rows


def characterise(corner="tt", temp=27, lengths=LENGTHS_UM, out=None, jobs=None, runs=RUNS, kit=spice.KIT,
                 command="sitvane characterise"):
    spice.kit_folder(kit)
    if corner not in CORNERS:
        raise spice.SpiceError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for length in lengths:
        if not SMALLEST_LENGTH_UM - 1e-9 <= length <= LONGEST_LENGTH_UM + 1e-9:
            raise spice.SpiceError(f"l = {length:g} um is outside the model's {SMALLEST_LENGTH_UM:g} to "
                                   f"{LONGEST_LENGTH_UM:g} um")
    out = Path(out or default_table(corner, temp))
    jobs = job_count(jobs)
    label = f"{corner}_{temperature_label(temp)}"
    start = time.monotonic()

    # Small decks run far faster than one large one, since every noise run evaluates the
    # noise of every device in its deck.
    parts = [(length, first) for length in lengths for first in range(0, len(VGS), CHUNK)]
    left = {length: len(range(0, len(VGS), CHUNK)) for length in lengths}
    lock = threading.Lock()

    def one(part):
        length_um, first = part
        folder = Path(runs) / label / f"l{length_um:g}_{first}"
        rows = measure(corner, temp, length_um, VGS[first:first + CHUNK], FREQUENCIES_HZ, VDS, folder, kit)
        with lock:
            left[length_um] -= 1
            if not left[length_um]:
                print(f"characterise: {label}, l = {length_um:g} um done, {time.monotonic() - start:.1f} s",
                      flush=True)
        return rows

    with ThreadPoolExecutor(jobs) as pool:
        found = [row for part in pool.map(one, parts) for row in part]
    found.sort(key=lambda row: (row["l_um"], row["freq_hz"], row["vgs_v"]))
    conditions = {"kit": kit, "device": DEVICE, "corner": corner, "temp_c": f"{temp:g}", "vds_v": f"{VDS:g}",
                  "finger_width_um": f"{FINGER_WIDTH_UM:g}", "ng": "1", "rfmode": "1"}
    table.write(out, found, conditions, command)
    return out, time.monotonic() - start


def all_corners(lengths=LENGTHS_UM, jobs=None, runs=RUNS, kit=spice.KIT, command="sitvane characterise"):
    """Write the default table of every corner pair, one table after the other."""
    pairs = corner_pairs()
    spice.kit_folder(kit)
    start = time.monotonic()
    for corner, temp in pairs:
        out, seconds = characterise(corner, temp, lengths, None, jobs, runs, kit, command)
        print(f"characterise: wrote {out} in {seconds:.1f} s", flush=True)
    return len(pairs), time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sitvane characterise", description=__doc__)
    parser.add_argument("--kit", default=spice.KIT)
    parser.add_argument("--corner", choices=CORNERS, help="MOS corner, tt unless given")
    parser.add_argument("--temp", type=float, help="temperature in C, 27 unless given")
    parser.add_argument("--all-corners", action="store_true",
                        help="write the default table of every corner and temperature in signoff/lna24.limits.toml")
    parser.add_argument("--length", type=float, nargs="+", help="gate lengths in um, all five unless given")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs, one thread each")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--runs", type=Path, default=RUNS, help="parent of the run folders")
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser.parse_args(argv)
    if options.all_corners:
        given = [name for name in ("corner", "temp", "length", "out") if getattr(options, name) is not None]
        if given:
            parser.error("--all-corners writes every default table and takes no "
                         + " or ".join(f"--{name}" for name in given))

    from sitvane.bias import BiasError

    command = " ".join(["sitvane characterise", *argv])
    try:
        if options.all_corners:
            count, seconds = all_corners(LENGTHS_UM, options.jobs, options.runs, options.kit, command)
            print(f"characterise: {count} tables in {seconds:.1f} s with {job_count(options.jobs)} jobs")
            return 0
        out, seconds = characterise(options.corner or "tt", 27.0 if options.temp is None else options.temp,
                                    options.length or LENGTHS_UM, options.out, options.jobs, options.runs, options.kit,
                                    command=command)
    except (spice.SpiceError, table.TableError, BiasError) as error:
        print(f"sitvane characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {out} in {seconds:.1f} s")
    return 0
