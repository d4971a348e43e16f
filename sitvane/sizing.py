"""The sizing file that the schematic writer and the layout generators share."""

import dataclasses
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "sizing" / "lna24.toml"

# Grid and limits of sg13_lv_nmos
GRID_UM = 0.005
SMALLEST_LENGTH_UM = 0.13
SMALLEST_WIDTH_UM = 0.15


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    fingers: int
    finger_width_um: float
    length_um: float

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


@dataclasses.dataclass(frozen=True)
class Core:
    m1: Transistor
    m2: Transistor


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {key} must be a number")
    return value


def _transistor(table, shared, where):
    if not isinstance(table, dict):
        raise SizingError(f"{where}: missing table")
    fingers = table.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{where}: fingers must be a whole number of at least 1")
    width = _number(table, "finger_width_um", where) if "finger_width_um" in table else _number(shared, "finger_width_um", where)
    length = _number(table, "length_um", where) if "length_um" in table else _number(shared, "length_um", where)
    if length < SMALLEST_LENGTH_UM - 1e-9 or width < SMALLEST_WIDTH_UM - 1e-9:
        raise SizingError(f"{where}: {width} um by {length} um is below the kit's smallest finger")
    if not (_on_grid(width) and _on_grid(length)):
        raise SizingError(f"{where}: sizes must lie on the {GRID_UM} um grid")
    return Transistor(fingers, float(width), float(length))


def load(path, error=SizingError, what="sizing file"):
    """A TOML file as a mapping, with its name in every complaint."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def number(data, section, key, path, error=SizingError):
    """A finite number of a sizing file, found by its dotted section and key."""
    table = data
    for part in section.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{path}: [{section}] {key} must be a number")
    return value


def source_name(path):
    """A sizing file's name as a generated netlist gives it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def read(path=DEFAULT):
    path = Path(path)
    data = load(path)
    core = data.get("core")
    if not isinstance(core, dict):
        raise SizingError(f"{path}: no [core] table")
    return Core(_transistor(core.get("m1"), core, f"{path} [core.m1]"), _transistor(core.get("m2"), core, f"{path} [core.m2]"))
