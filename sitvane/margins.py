"""The design margins of the corner sizing, against the binding rows of the limits file."""

import dataclasses
import math
from pathlib import Path

from sitvane import bias, sizing
from sitvane.sizing import ROOT

MARGINS = ROOT / "sizing" / "margins.toml"

# Binding rows that the sizer predicts, with the sense of their worst over the band and the corners
ROWS = {"current": "max", "gain": "min", "nf": "max", "s11": "max"}
UNITS = {"current": "uA", "gain": "dB", "nf": "dB", "s11": "dB"}


class MarginsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Target:
    """One binding row with its design target. Currents are in ampere here and uA in the limits file."""
    row: str
    sense: str
    limit: float
    target: float
    margin: str

    def slack(self, value):
        """How far a worst value stays inside the target, negative when it misses."""
        return self.target - value if self.sense == "max" else value - self.target

    def shortfall_db(self, value):
        """How far a worst value misses the target, in dB, zero when it holds. A current counts as
        the power that it draws."""
        if not math.isfinite(value):
            return math.inf
        if self.row == "current":
            return max(0.0, 10 * math.log10(value / self.target))
        return max(0.0, -self.slack(value))


@dataclasses.dataclass(frozen=True)
class Margins:
    targets: dict
    sigma: float
    samples: int
    re_zin_ohm: float
    path: Path


def _number(data, section, key, path, least=0.0):
    value = data.get(section, {}).get(key) if isinstance(data.get(section), dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise MarginsError(f"{path}: [{section}] {key} must be a number of {least:g} or more")
    return float(value)


def read_limits(path=bias.LIMITS):
    """The plain binding rows that the sizer predicts, with no samples and no corner list of their own."""
    path = Path(path)
    found = {}
    for entry in sizing.load(path, MarginsError, "limits file").get("spec", []):
        name = entry.get("name")
        if name not in ROWS or entry.get("stretch") or "samples" in entry or "corners" in entry:
            continue
        sense = ROWS[name]
        other = "min" if sense == "max" else "max"
        if other in entry:
            raise MarginsError(f"{path}: the {name} row must be a {sense}, as the specification writes it, "
                               f"not a {other}")
        value = entry.get(sense)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginsError(f"{path}: the {name} row needs a {sense} of the specification's sense")
        unit = entry.get("unit")
        if unit != UNITS[name]:
            given = " but gives no unit" if unit is None else f", not {unit}"
            raise MarginsError(f"{path}: the {name} row must be in {UNITS[name]}{given}")
        found[name] = float(value) * (1e-6 if name == "current" else 1.0)
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise MarginsError(f"{path}: no binding row {', '.join(missing)}")
    return found


def read(path=MARGINS, limits=bias.LIMITS, mismatch=bias.MISMATCH_TABLE):
    path = Path(path)
    data = sizing.load(path, MarginsError, "margins file")
    known = {"current": {"proof_window", "sigmas"}, "gain": {"margin_db"}, "nf": {"margin_db"},
             "s11": {"margin_db"}, "centring": {"re_zin_ohm"}}
    for section, keys in data.items():
        if section not in known or not isinstance(keys, dict) or set(keys) - known[section]:
            raise MarginsError(f"{path}: unknown entry [{section}]" + (f" {', '.join(sorted(set(keys) - known[section]))}"
                                                                       if section in known and isinstance(keys, dict)
                                                                       else ""))
    window = _number(data, "current", "proof_window", path, 1.0)
    sigmas = _number(data, "current", "sigmas", path)
    try:
        sigma, samples = bias.read_sigma(mismatch)
    except bias.BiasError as error:
        raise MarginsError(str(error)) from None
    limit = read_limits(limits)
    factor = window * (1 + sigmas * sigma)
    targets = {"current": Target("current", "max", limit["current"], limit["current"] / factor,
                                 f"{window:g} x (1 + {sigmas:g} x {sigma * 100:.2f} percent)")}
    for name in ("gain", "nf", "s11"):
        margin = _number(data, name, "margin_db", path)
        shift = margin if ROWS[name] == "min" else -margin
        targets[name] = Target(name, ROWS[name], limit[name], limit[name] + shift, f"{margin:g} dB")
    return Margins(targets, sigma, samples, _number(data, "centring", "re_zin_ohm", path), path)
