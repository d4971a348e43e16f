"""Corner proof of the sizer: the schematic benches of the sized tile against its corner prediction."""

import dataclasses
import math
import re
from pathlib import Path

from conftest import ROOT, load_script
from proof import GAIN_WINDOW_DB as GAIN_DB
from proof import NOISE_WINDOW_DB as NF_DB
from sitvane import bench, bias, spice

band = load_script(ROOT / "benches" / "lna24" / "band.py")

TYPICAL = "tt_27"
CORNERS = ("ss_wcs_85", "ff_bcs_85", "ss_wcs_m40")

# Windows beside the whole-circuit proof's gain and NF
SUPPLY = 0.05
S11_DB = 2.0
S11_FLOOR_DB = -20.0
GAIN_CHANGE_DB = 0.3
NF_CHANGE_DB = 0.2
OTHER_WIDTH_SUPPLY = 0.03

# Gain error window, tighter than the absolute gain window and judged apart from it
GAIN_ERROR_DB = 0.1


class CornerProofError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Figures:
    """Worst figures over the band at one corner, and the supply current."""
    supply: float
    gain_db: float
    nf_db: float
    s11_db: float


def predicted(prediction):
    return Figures(prediction.supply, prediction.gain.value, prediction.nf.value, prediction.s11.value)


def supply_current(corner, folder, cells=bench.CELLS):
    """The supply current from the supply bench's printed idd_ua."""
    folder = spice.prepare(folder)
    deck = folder / f"supply_{corner.name}.sp"
    deck.write_text(bench.deck_text(bench.BENCHES / "supply.sp", corner, cells=cells))
    found = re.findall(r"(?m)^idd_ua = (\S+)\s*$", spice.run(deck))
    if len(found) != 1:
        raise CornerProofError(f"{deck}: the supply bench printed {len(found)} idd_ua lines")
    try:
        value = float(found[0]) * 1e-6
    except ValueError:
        raise CornerProofError(f"{deck}: idd_ua = {found[0]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise CornerProofError(f"{deck}: idd_ua = {found[0]} is not a positive current")
    return value


def simulate(corner, folder, cells=bench.CELLS):
    """The gain, noise, sparam and supply benches at one corner, each in a folder of its own."""
    folder = Path(folder)
    found = {}
    for name in ("gain", "noise", "sparam"):
        run = bench.run(bench.BENCHES / f"{name}.sp", corner, folder / name, cells=cells)
        found.update(band.figures(name, run))
    return Figures(supply_current(corner, folder / "supply", cells), found["gain_db"], found["nf_db"],
                   found["s11_db"])


def corners(names):
    known = {corner.name: corner for corner in bias.read_corners()}
    return [known[name] for name in names]


def misses(prediction, simulation):
    """The absolute windows that a corner misses, each with its numbers."""
    found = []
    gain = prediction.gain_db - simulation.gain_db
    if not abs(gain) <= GAIN_DB:
        found.append(f"gain {prediction.gain_db:.3f} dB predicted against {simulation.gain_db:.3f} dB simulated")
    noise = prediction.nf_db - simulation.nf_db
    if not abs(noise) <= NF_DB:
        found.append(f"NF {prediction.nf_db:.3f} dB predicted against {simulation.nf_db:.3f} dB simulated")
    if not abs(prediction.supply / simulation.supply - 1) <= SUPPLY:
        found.append(f"supply {prediction.supply * 1e6:.1f} uA predicted against {simulation.supply * 1e6:.1f} uA "
                     f"simulated")
    if max(prediction.s11_db, simulation.s11_db) > S11_FLOOR_DB and not abs(
            prediction.s11_db - simulation.s11_db) <= S11_DB:
        found.append(f"S11 {prediction.s11_db:.3f} dB predicted against {simulation.s11_db:.3f} dB simulated")
    return found


def change_errors(prediction, simulation, typical_prediction, typical_simulation):
    """Predicted less simulated change from tt_27, for gain and NF in dB."""
    return {
        "gain": (prediction.gain_db - typical_prediction.gain_db) - (simulation.gain_db - typical_simulation.gain_db),
        "nf": (prediction.nf_db - typical_prediction.nf_db) - (simulation.nf_db - typical_simulation.nf_db),
    }


CHANGE_WINDOWS = {"gain": GAIN_CHANGE_DB, "nf": NF_CHANGE_DB}


def change_misses(errors):
    return [name for name, error in errors.items() if not abs(error) <= CHANGE_WINDOWS[name]]


def gain_error(prediction, simulation):
    """Predicted less simulated least gain in the band, in dB."""
    return prediction.gain_db - simulation.gain_db


def gain_error_holds(error):
    return abs(error) <= GAIN_ERROR_DB


def catches(shift, error, window):
    """Whether a corner can catch a patch that moves its predicted change by the shift."""
    return abs(shift) >= window + abs(error)
