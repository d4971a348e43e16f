import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sitvane import characterise, inductor, sizer, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

FIGURES = []
PENDING = ROOT / "signoff" / "pending"

# The README's main sizing
MAIN_FREQUENCY = 2.44e9
MAIN_POWER_CAP = 0.46e-3
MAIN_VOLTAGE_GAIN_DB = 22.0


def copy_project(folder, paths):
    """The package and the named files and folders, in a folder of their own."""
    shutil.copytree(ROOT / "sitvane", folder / "sitvane", ignore=shutil.ignore_patterns("__pycache__"))
    for path in paths:
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / path).is_dir():
            shutil.copytree(ROOT / path, target)
        else:
            shutil.copy(ROOT / path, target)
    return folder


def network_deck(bench, network, folder, control=None):
    """A test network followed by a bench's own control section, or by the control lines given, in a fresh run
    folder."""
    if control is None:
        lines = Path(bench).read_text().splitlines()
        control = lines[lines.index(".control"):]
    folder = spice.prepare(folder)
    deck = folder / f"{Path(network).stem}.sp"
    deck.write_text(Path(network).read_text() + "\n".join(control) + "\n")
    return deck


def fourier_tables(log):
    """ngspice's fourier magnitudes after each 'fourier at ...' line of a log, by the numbers of that line and
    the harmonic."""
    tables, current, reading = {}, None, False
    for line in log.splitlines():
        marker = re.match(r"^fourier at (.+)$", line)
        if marker:
            key = tuple(float(word) for word in marker[1].split())
            assert key not in tables, f"two fourier tables at {key}"
            current, reading = tables.setdefault(key, {}), False
        elif line.startswith("Harmonic ") and current is not None:
            reading = True
        elif reading and not line.strip():
            reading = False
        elif reading and not line.startswith("--"):
            harmonic, frequency, magnitude = line.split()[:3]
            current[int(harmonic)] = (float(frequency), float(magnitude))
    return tables


def load_script(path):
    """A script of the project as a module, with its own folder on the path for its sibling imports."""
    path = Path(path)
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def raw_table(raw):
    """The header of a binary raw file, its vector names and its values, one row a point.

    A complex raw file holds the real and imaginary parts of each vector side by side."""
    head, marker, body = raw.partition(b"Binary:\n")
    names = [name.decode() for name in re.findall(rb"^\t\d+\t(\S+)\t", head, re.MULTILINE)]
    assert marker and names, "not a binary raw file"
    width = 2 if b"Flags: complex" in head else 1
    return head + marker, names, np.frombuffer(body, dtype="<f8").reshape(-1, width * len(names)).copy()


def deck_at_corner(deck, corner, cells):
    """A bench deck for plain ngspice at one corner, with the corner's models and the given cells."""
    title, rest = Path(deck).read_text().replace("{vdd}", f"{corner.vdd:g}").split("\n", 1)
    header = [
        title,
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        *(f".include {path}" for path in cells),
    ]
    rest = rest.replace(".include models/", f".include {ROOT}/models/").replace(".include sizing/",
                                                                                  f".include {ROOT}/sizing/")
    return "\n".join(header) + "\n" + rest


def apply_patch(copy, patch):
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def run_in_copy(copy, script, *arguments):
    """Run a script in a fresh interpreter that imports from the copy.

    The project is installed in editable mode, so the script must put the copy first on
    its path and check where its modules came from."""
    result = subprocess.run([sys.executable, "-c", script, str(copy), *map(str, arguments)], cwd=copy,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture
def figure():
    """Keeps a line for the summary at the end of the run."""
    return FIGURES.append


@pytest.fixture(scope="session")
def table():
    return characterise.load()


@pytest.fixture(scope="session")
def network():
    return sizer.read_network()


@pytest.fixture(scope="session")
def bias():
    return sizer.read_bias()


@pytest.fixture(scope="session")
def model():
    return inductor.read()


@pytest.fixture(scope="session")
def main_design(table, network, bias, model):
    return sizer.size(MAIN_FREQUENCY, MAIN_POWER_CAP, MAIN_VOLTAGE_GAIN_DB, table, network, bias, model)


def listed_misses(path=PENDING):
    """Test cases that fail and stay in, as miss:NAME rows of the pending list, with their reasons."""
    found = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("miss:"):
            found[key[len("miss:"):]] = reason.strip()
    return found


def pytest_collection_modifyitems(config, items):
    # A listed miss must still fail: once it passes, strict xfail fails the run until its row is removed
    misses = listed_misses()
    for item in items:
        if item.name in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[item.name]}"))


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("figures")
        for line in FIGURES:
            terminalreporter.write_line(line)
