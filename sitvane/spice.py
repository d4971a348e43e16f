"""ngspice runs on the IHP SG13G2 kit, in run folders of their own."""

import os
import re
import shutil
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    pass


def kit_folder(kit=KIT):
    if kit != KIT:
        raise SpiceError(f"kit {kit!r} is not supported: sitvane simulates on {KIT} only")
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (folder / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(f"{folder}: the {kit} kit or its ngspice set-up is missing under PDK_ROOT")
    return folder


def prepare(folder, kit=KIT):
    """Make an empty run folder with the kit's .spiceinit beside the deck."""
    source = kit_folder(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source, folder / ".spiceinit")
    return folder


def run(deck, kit=KIT):
    """Run one deck in batch in its own folder and return its log."""
    deck = Path(deck)
    kit_folder(kit)

    # In batch mode ngspice ends by writing an operating point over the deck's own raw
    # file, so a deck must write its results under other names.
    if re.search(rf"^\s*write\s+{re.escape(deck.stem)}\.raw\b", deck.read_text(), re.MULTILINE | re.IGNORECASE):
        raise SpiceError(f"{deck}: results written to {deck.stem}.raw would be overwritten by ngspice")

    # spicelib starts ngspice with this process's environment and no compatibility
    # mode, because the kit's .spiceinit reads PDK and the kit's models are plain SPICE.
    os.environ["PDK"] = kit
    os.environ["PDK_ROOT"] = os.environ.get("PDK_ROOT", "/opt/pdk")
    os.environ["OMP_NUM_THREADS"] = "1"
    NGspiceSimulator.set_compatibility_mode(None)

    # spicelib looks in fixed folders before PATH, so the ngspice on PATH is named here.
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise SpiceError("ngspice is not on PATH")
    NGspiceSimulator.spice_exe = [simulator]
    code = NGspiceSimulator.run(deck.resolve(), cwd=deck.parent, exe_log=True)

    log = deck.with_suffix(".log")
    console = deck.with_suffix(".exe.log")
    text = log.read_text(errors="replace") if log.exists() else ""
    text += console.read_text(errors="replace") if console.exists() else ""
    if code != 0:
        raise SpiceError(f"{deck}: ngspice exited with {code}\n{tail(text)}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if errors:
        raise SpiceError(f"{deck}: ngspice reported {errors[0].strip()}")
    return text


def tail(text, lines=12):
    return "\n".join(text.splitlines()[-lines:])


def plots(path):
    """Each plot of a raw file as a mapping of its vectors, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = [{name.lower(): plot.get_trace(name).get_wave() for name in plot.get_trace_names()}
                 for plot in raw.plots]
    except Exception as error:
        raise SpiceError(f"{path}: unreadable raw file ({error})") from None
    if not found:
        raise SpiceError(f"{path}: the raw file holds no plot")
    return found


def read(path):
    """The vectors of every plot in a raw file, without their scales, as one mapping."""
    vectors = {}
    for plot in plots(path):
        for name in list(plot)[1:]:
            if name in vectors:
                raise SpiceError(f"{path}: the vector {name} is written twice")
            vectors[name] = plot[name]
    return vectors


def only_plot(path):
    """The one plot of a raw file that a bench writes with a single analysis."""
    found = plots(path)
    if len(found) != 1:
        raise SpiceError(f"{path}: {len(found)} plots, where the bench writes one")
    return found[0]


def vector(plot, name, path):
    """One vector of a plot, under its own name or as i(name) or v(name)."""
    found = [key for key in (name, f"i({name})", f"v({name})") if key in plot]
    if not found:
        raise SpiceError(f"{path}: no vector {name}")
    if len(found) > 1:
        raise SpiceError(f"{path}: the vector {name} is written as both {found[0]} and {found[1]}")
    return plot[found[0]]


def frequency_scale(frequency):
    """The frequency scale of a sweep as real values, after checking that it is finite, positive and rising."""
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise SpiceError("the frequency scale has an imaginary part")
        frequency = frequency.real
    if frequency.ndim != 1 or frequency.size < 2:
        raise SpiceError(f"the sweep holds {frequency.size} points, too few for a sweep")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise SpiceError("the frequency scale is not finite and positive")
    falling = np.flatnonzero(np.diff(frequency) <= 0)
    if falling.size:
        raise SpiceError(f"the frequency does not increase after point {falling[0]}")
    return frequency


def bench_folder(parser, folder):
    """The run folder given on the command line, or else the one that sign-off names."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")
    return folder
