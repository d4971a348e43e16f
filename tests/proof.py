"""Whole-circuit proof of the sizer: each sized stage in ngspice with its output matched to 50 ohm."""

import contextlib
import dataclasses
import io
import json
import math
import shutil
import sys
import time
from pathlib import Path

from conftest import MAIN_FREQUENCY, MAIN_POWER_CAP
from sitvane import inductor, size, sizing, spice
from sitvane.sizer import BOLTZMANN, REFERENCE_KELVIN

SOURCE_OHM = 50.0
DECKS = Path(__file__).resolve().parent / "cases" / "proof"

# Windows
GAIN_WINDOW_DB = 1.5
NOISE_WINDOW_DB = 0.7


class ProofError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    freq_hz: float
    power_cap: float | None
    reference_rule: bool = False

    def arguments(self):
        words = [f"--freq={self.freq_hz:.6g}", "--typical-only"]
        if self.power_cap is not None:
            words.append(f"--power-cap={self.power_cap:.6g}")
        if self.reference_rule:
            words.append("--reference-rule")
        return words


CASES = (
    Case("circuit_2g44", MAIN_FREQUENCY, MAIN_POWER_CAP),
    Case("circuit_5g8", 5.8e9, MAIN_POWER_CAP),
    Case("circuit_5g8_miller", 5.8e9, None, reference_rule=True),
)


@dataclasses.dataclass(frozen=True)
class Sized:
    """What the sizer wrote for one case."""
    fingers: int
    vgs: float
    cex: float
    cascode_ratio: float
    lg: float
    ls: float
    core_current: float
    gain_db: float
    noise_figure_db: float
    zin_real: float


@dataclasses.dataclass(frozen=True)
class Measured:
    """What the benches gave for one case."""
    gain_db: float
    noise_figure_db: float
    zin_real: float
    zin_imag: float
    s11_db: float
    s12_db: float
    current: float
    m1_drain: float
    response_gain_db: float
    response_zin_real: float
    response_zin_imag: float


@dataclasses.dataclass(frozen=True)
class Result:
    case: str
    freq_hz: float
    power_cap: float | None
    sized: Sized
    measured: Measured

    @property
    def gain_error_db(self):
        return self.measured.gain_db - self.sized.gain_db

    @property
    def noise_error_db(self):
        return self.measured.noise_figure_db - self.sized.noise_figure_db

    @property
    def inside(self):
        return inside(self.gain_error_db, self.noise_error_db)

    def to_json(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_json(cls, data):
        return cls(data["case"], data["freq_hz"], data["power_cap"], Sized(**data["sized"]),
                   Measured(**data["measured"]))


def inside(gain_error_db, noise_error_db):
    return abs(gain_error_db) <= GAIN_WINDOW_DB and abs(noise_error_db) <= NOISE_WINDOW_DB


def catches(shift_db, unpatched_error_db):
    """Whether a case can catch a patch that moves its gain prediction by the shift."""
    return abs(shift_db) >= GAIN_WINDOW_DB + abs(unpatched_error_db)


def db(value):
    return 10 * math.log10(value)


def noise_figure_db(input_noise):
    """NF from the input noise density referred to the EMF of a 50 ohm source at 290 K."""
    return db(abs(input_noise) ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM))


def impedance(reflection):
    return SOURCE_OHM * (1 + reflection) / (1 - reflection)


def number(data, section, key, path):
    return sizing.number(data, section, key, path, ProofError)


def read_sizing(path):
    data = sizing.load(path, ProofError)
    fingers = data.get("core", {}).get("m1", {}).get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ProofError(f"{path}: [core.m1] fingers must be a whole number")
    return Sized(
        fingers=fingers,
        vgs=number(data, "core", "vgs_v", path),
        cex=number(data, "input", "cex_f", path),
        cascode_ratio=number(data, "core", "cascode_node_ratio", path),
        lg=number(data, "input", "lg_h", path),
        ls=number(data, "input", "ls_h", path),
        core_current=number(data, "bias", "core_current_a", path),
        gain_db=number(data, "prediction", "gain_db", path),
        noise_figure_db=number(data, "prediction", "nf_db", path),
        zin_real=number(data, "prediction", "zin_re_ohm", path),
    )


def size_case(case, folder):
    """Run the sizer's command for a case into the folder, and read what it wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    files = ["--sizing", str(folder / "lna24.toml"), "--netlist", str(folder / "lna24_sized.sp"),
             "--external", str(folder / "lna24_external.sp")]
    printed, complaints = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(complaints):
        code = size.main(case.arguments() + files)
    (folder / "size.txt").write_text(printed.getvalue() + complaints.getvalue())
    if code != 0:
        raise ProofError(f"{case.name}: sitvane size exited with {code}: {complaints.getvalue().strip()}")
    return read_sizing(folder / "lna24.toml")


def vector(vectors, name, path):
    if name not in vectors:
        raise ProofError(f"{path}: no vector {name}")
    values = vectors[name]
    if len(values) != 1:
        raise ProofError(f"{path}: {name} holds {len(values)} points, not one")
    value = complex(values[0])
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ProofError(f"{path}: {name} is {value}")
    return value


def measure(sparam_folder, noise_folder):
    """The figures of one case from the raw files of its two benches."""
    raws = {raw: (folder / raw, spice.read(folder / raw)) for folder, raw in (
        (sparam_folder, "supply.raw"), (sparam_folder, "sparameters.raw"), (noise_folder, "response.raw"),
        (noise_folder, "input_noise.raw"))}

    def get(raw, name):
        path, vectors = raws[raw]
        return vector(vectors, name, path)

    current = get("supply.raw", "i(supply)").real
    m1_drain = get("supply.raw", "v(m1_drain)").real
    s11 = get("sparameters.raw", "s11")
    s21 = get("sparameters.raw", "s21")
    s12 = get("sparameters.raw", "s12")
    port = get("response.raw", "v(port_voltage)")
    load = get("response.raw", "v(load_voltage)")
    input_noise = get("input_noise.raw", "input_noise")
    if min(abs(s11), abs(s21), abs(s12), abs(load), abs(input_noise)) == 0 or port == 1:
        raise ProofError(f"{sparam_folder.parent}: a bench gave a zero response")

    # The second bench drives the port from a 1 V EMF behind 50 ohm into 25 ohm, so S21 is 2 v(load)
    # and Zin follows from the divider at the port
    zin = impedance(s11)
    response_zin = SOURCE_OHM * port / (1 - port)
    return Measured(
        gain_db=20 * math.log10(abs(s21)),
        noise_figure_db=noise_figure_db(input_noise.real),
        zin_real=zin.real,
        zin_imag=zin.imag,
        s11_db=20 * math.log10(abs(s11)),
        s12_db=20 * math.log10(abs(s12)),
        current=current,
        m1_drain=m1_drain,
        response_gain_db=20 * math.log10(abs(2 * load)),
        response_zin_real=response_zin.real,
        response_zin_imag=response_zin.imag,
    )


def design_include(sized, freq_hz):
    return f".param vgs = {sized.vgs:.6e}\n.csparam frequency = {freq_hz:.9e}\n"


def simulate(folder, netlist, include):
    """Run both benches, each in a run folder of its own."""
    folders = {}
    for deck in ("sparam.sp", "noise.sp"):
        run = spice.prepare(folder / deck.removesuffix(".sp"))
        shutil.copy(DECKS / deck, run / deck)
        shutil.copy(inductor.MODEL, run / inductor.MODEL.name)
        shutil.copy(netlist, run / "lna24_sized.sp")
        (run / "design.inc").write_text(include)
        spice.run(run / deck)
        folders[deck] = run
    return folders["sparam.sp"], folders["noise.sp"]


def run_case(case, folder):
    folder = Path(folder) / case.name
    sized = size_case(case, folder / "sizing")
    sparam, noise = simulate(folder, folder / "sizing" / "lna24_sized.sp", design_include(sized, case.freq_hz))
    return Result(case.name, case.freq_hz, case.power_cap, sized, measure(sparam, noise))


def run(folder, cases=CASES):
    """Every case, with the wall time of the whole proof."""
    start = time.monotonic()
    results = [run_case(case, folder) for case in cases]
    return results, time.monotonic() - start


def main(argv):
    if len(argv) != 2:
        print("usage: proof.py RUN_FOLDER RESULT_JSON", file=sys.stderr)
        return 2
    results, seconds = run(Path(argv[0]))
    Path(argv[1]).write_text(json.dumps({"seconds": seconds, "results": [result.to_json() for result in results]}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
