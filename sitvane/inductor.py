"""The external inductor model that the sizer and every bench share."""

import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np

from sitvane.sizing import ROOT

MODEL = ROOT / "models" / "inductor.lib"
SUBCIRCUIT = "external_inductor"
PARAMETERS = ("inductor_q0", "inductor_k", "inductor_shunt")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class InductorError(ValueError):
    pass


def spice_number(text):
    """A SPICE number such as 50f, 0.5e9 or 2.2meg, with nothing after its scale."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    return value * SCALES[match.group(2).lower()] if match.group(2) else value


@dataclasses.dataclass(frozen=True)
class Model:
    q0: float
    k: float
    shunt: float

    def q(self, inductance):
        return self.q0 - self.k * inductance

    def largest(self):
        """The element value at which Q(L) reaches zero."""
        return self.q0 / self.k if self.k > 0 else math.inf

    def resistance(self, inductance, design_hz):
        q = self.q(inductance)
        if np.any(q <= 0):
            raise InductorError(f"Q(L) is not positive at {np.max(inductance) * 1e9:.3g} nH")
        return 2 * np.pi * design_hz * inductance / q

    def impedance(self, inductance, design_hz, freq_hz=None):
        """Impedance of the whole model, with R set at the design frequency."""
        omega = 2 * np.pi * (design_hz if freq_hz is None else freq_hz)
        series = self.resistance(inductance, design_hz) + 1j * omega * inductance
        return series / (1 + 1j * omega * self.shunt * series)

    def effective(self, inductance, design_hz):
        """Effective inductance and series resistance, Z = j w Leff + R, at the design frequency."""
        impedance = self.impedance(inductance, design_hz)
        return impedance.imag / (2 * math.pi * design_hz), impedance.real

    @functools.lru_cache(maxsize=16)
    def solver(self, design_hz, points=20000):
        """Element value for a wanted reactance at the design frequency, on a dense grid of
        the model below its self-resonance and below the value where Q(L) reaches zero."""
        omega = 2 * math.pi * design_hz
        resonance = 1 / (omega ** 2 * self.shunt) if self.shunt > 0 else math.inf
        top = min(self.largest(), resonance)
        values = np.geomspace(1e-12, top * (1 - 1e-6), points)
        reactance = self.impedance(values, design_hz).imag
        rising = np.flatnonzero(np.diff(reactance) <= 0)
        if len(rising):
            values, reactance = values[:rising[0] + 1], reactance[:rising[0] + 1]
        return Solver(self, design_hz, values, reactance, self.largest() <= resonance)


@dataclasses.dataclass(frozen=True)
class Solver:
    model: Model
    design_hz: float
    values: np.ndarray
    reactance: np.ndarray
    bound_by_q: bool

    def value(self, reactance):
        """Element values for wanted reactances, NaN where the model cannot reach them."""
        reactance = np.asarray(reactance, dtype=float)
        found = np.interp(reactance, self.reactance, self.values)
        return np.where((reactance >= self.reactance[0]) & (reactance <= self.reactance[-1]), found, np.nan)


def read(path=MODEL):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InductorError(f"{path}: no such inductor model") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            if name in PARAMETERS:
                try:
                    found[name] = spice_number(value)
                except ValueError as error:
                    raise InductorError(f"{path}, line {number}: {error}") from None
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise InductorError(f"{path}: no .param for {', '.join(missing)}")
    if f".subckt {SUBCIRCUIT} " not in text.lower():
        raise InductorError(f"{path}: no subcircuit {SUBCIRCUIT}")
    model = Model(found["inductor_q0"], found["inductor_k"], found["inductor_shunt"])
    if model.q0 <= 0 or model.k < 0 or model.shunt < 0:
        raise InductorError(f"{path}: Q0 must be positive and k and the shunt must not be negative")
    return model
