"""Input 1 dB point, expansion, device voltage and driven supply of lna24, read from the raw files of the
compression bench."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from band import printed
from sitvane import spectrum, spice
from sitvane.predict import BAND_HZ

FREQUENCIES_HZ = (BAND_HZ[0], 2.44e9, BAND_HZ[1])
FIRST_LEVEL_DBM = -40.0
STRESS_LEVEL_DBM = -30.0
TOP_LEVEL_DBM = -10.0
LIMIT_DB = 1.0
SOURCE_OHM = 50.0

AC_RAW = "compression_ac.raw"
TRAN_RAW = "compression_tran.raw"

# The deck writes its frequency and level into each plot as constant vectors, and a label within
# this fraction of a value counts as that value.
LABEL_ROUNDING = 1e-6

# ngspice hands the deck's stop time to the transient with six significant digits, so a whole run
# can end up to 5e-6 of its length before the last point of the linearized window. An aborted
# run stops at least one step short, which is a thousandth of the window or more.
REACHED_ROUNDING = 1e-5

# Voltages that the kit's model card limits, and the models of the tile's sg13_lv_nmos with
# rfmode=0 and rfmode=1.
CARD = "sg13g2_moslv_parm.lib"
CARD_MODELS = ("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp_rf")
CARD_LIMITS = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")

# Terminals of M1 and M2 as the bench writes them, drain, gate, source. Both bulks are at VSS.
DEVICES = {"M1": ("cascode", "gate", "source"), "M2": ("out", "supply_node", "cascode")}
WAVES = ("out", "gate", "cascode", "source", "supply_node", "supply")


class CompressionError(ValueError):
    pass


def incident_peak(level_dbm):
    """Peak of the incident wave for an available power in dBm."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def card_limits(path):
    """The six voltage limits of each sg13_lv_nmos model on the kit's card, by model and name."""
    path = Path(path)
    if not path.is_file():
        raise CompressionError(f"{path}: the kit's model card is missing")
    text = path.read_text(errors="replace")
    found = {}
    for model in CARD_MODELS:
        match = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model\s|\Z)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise CompressionError(f"{path}: no model {model}")
        limits = {}
        for name in CARD_LIMITS:
            values = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)(?=\s|$)", match[0])
            if len(values) != 1:
                raise CompressionError(f"{path}: {model} sets {name} {len(values)} times, where one is needed")
            try:
                limits[name] = float(values[0])
            except ValueError:
                raise CompressionError(f"{path}: {model} sets {name} to {values[0]!r}") from None
            if not limits[name] > 0:
                raise CompressionError(f"{path}: {model} sets {name} to {values[0]}, which is no limit")
        found[model] = limits
    return found


def least_limit(path):
    return min(value for limits in card_limits(path).values() for value in limits.values())


def terminal_voltages(waves):
    """The six limited voltages of M1 and M2 at each sample, by device and name, with the bulk at 0 V."""
    found = {}
    for device, (drain, gate, source) in DEVICES.items():
        d, g, s = waves[drain], waves[gate], waves[source]
        found[device] = {"VGS": g - s, "VGD": g - d, "VGB": g, "VDS": d - s, "VDB": d, "VSB": s}
    return found


def stress(waves):
    """The largest magnitude of the six limited voltages of M1 and M2, with its device and name."""
    largest = (-1.0, "", "")
    for device, voltages in terminal_voltages(waves).items():
        for name, values in voltages.items():
            peak = float(np.max(np.abs(values)))
            if peak > largest[0]:
                largest = (peak, device, name)
    return largest


def crossing(levels, deviations, complete):
    """The input level of the first 1 dB change in either direction, interpolated in dB between the
    last level under 1 dB and the first at or over it, and whether the search ended without one.

    complete tells whether the levels run to the end of the deck's list, which they must unless
    the deck stopped past a 1 dB change."""
    levels = np.asarray(levels, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if levels.shape != deviations.shape or levels.size < 2:
        raise CompressionError(f"{levels.size} levels and {deviations.size} gain changes, where two or more pairs "
                               f"are needed")
    if np.any(np.diff(levels) <= 0):
        raise CompressionError("the levels do not rise")
    if levels[0] != FIRST_LEVEL_DBM:
        raise CompressionError(f"the levels start at {levels[0]:g} dBm, not at {FIRST_LEVEL_DBM:g} dBm")
    if complete and levels[-1] != TOP_LEVEL_DBM:
        raise CompressionError(f"the levels end at {levels[-1]:g} dBm, not at {TOP_LEVEL_DBM:g} dBm")
    if abs(deviations[0]) >= LIMIT_DB:
        raise CompressionError(f"the gain is already {deviations[0]:+.3f} dB off the small-signal gain at "
                               f"{levels[0]:g} dBm")

    over = np.flatnonzero(np.abs(deviations) >= LIMIT_DB)
    if not over.size:
        if not complete:
            raise CompressionError(f"the levels stop at {levels[-1]:g} dBm with no 1 dB change")
        return TOP_LEVEL_DBM, True
    after = over[0]
    before = after - 1
    target = math.copysign(LIMIT_DB, deviations[after])
    fraction = (target - deviations[before]) / (deviations[after] - deviations[before])
    return float(levels[before] + fraction * (levels[after] - levels[before])), False


def small_signal_gains(folder):
    """|v(OUT)| over the incident wave at each frequency of the AC analysis."""
    path = Path(folder) / AC_RAW
    plot = spice.only_plot(path)
    if next(iter(plot)) != "frequency":
        raise CompressionError(f"{path}: the scale is {next(iter(plot))}, not frequency")
    frequency = spice.frequency_scale(plot["frequency"])
    gain = np.abs(np.asarray(spice.vector(plot, "gain", path)))
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise CompressionError(f"{path}: the gain is not a finite, positive value at each frequency")
    found = {}
    for wanted in FREQUENCIES_HZ:
        match = np.flatnonzero(np.abs(frequency - wanted) <= LABEL_ROUNDING * wanted)
        if match.size != 1:
            raise CompressionError(f"{path}: no single point at {wanted / 1e9:.2f} GHz")
        found[wanted] = float(gain[match[0]])
    return found


def label(plot, name, path):
    values = spectrum.samples(f"{path.name}: {name}", spice.vector(plot, name, path))
    if values.size == 0 or np.any(np.abs(values - values[0]) > LABEL_ROUNDING * max(abs(values[0]), 1)):
        raise CompressionError(f"{path}: {name} is not one constant value over the window")
    return float(values[0])


def windows(folder):
    """The transient windows of the bench by frequency, each a list of (level, time, waves) in the
    order of the deck's level list, and the length of that list."""
    path = Path(folder) / TRAN_RAW
    found = {}
    counts = set()
    for plot in spice.plots(path):
        if next(iter(plot)) != "time":
            raise CompressionError(f"{path}: a plot has the scale {next(iter(plot))}, not time")
        frequency = label(plot, "frequency_hz", path)
        level = label(plot, "level_dbm", path)
        position = label(plot, "level_index", path)
        counts.add(label(plot, "level_count", path))
        known = [wanted for wanted in FREQUENCIES_HZ if abs(frequency - wanted) <= LABEL_ROUNDING * wanted]
        if not known:
            raise CompressionError(f"{path}: a window at {frequency / 1e9:.6g} GHz, which the bench does not drive")

        # An aborted transient still gives a full grid after linearize, so the time that the run
        # reached is checked against the end of the window.
        time = spectrum.samples(f"{path.name}: time", plot["time"])
        reached = label(plot, "reached", path)
        if time.size == 0 or reached < time[-1] * (1 - REACHED_ROUNDING):
            raise CompressionError(f"{path}: the transient at {frequency / 1e9:.2f} GHz and {level:g} dBm stopped at "
                                   f"{reached * 1e9:.4f} ns, short of the window")

        waves = {name: spectrum.samples(f"{path.name}: {name}", spice.vector(plot, name, path)) for name in WAVES}
        found.setdefault(known[0], []).append((position, level, time, waves))

    if len(counts) != 1:
        raise CompressionError(f"{path}: the windows disagree on the length of the level list")
    count = round(counts.pop())
    for frequency, runs in found.items():
        positions = [position for position, *_ in runs]
        if positions != list(range(len(runs))):
            raise CompressionError(f"{path}: the windows at {frequency / 1e9:.2f} GHz are not the first "
                                   f"{len(runs)} levels of the list in order")
        if len(runs) > count:
            raise CompressionError(f"{path}: {len(runs)} windows at {frequency / 1e9:.2f} GHz for a list of {count}")
        found[frequency] = [(level, time, waves) for _, level, time, waves in runs]
    missing = [frequency for frequency in FREQUENCIES_HZ if frequency not in found]
    if missing:
        raise CompressionError(f"{path}: no window at {missing[0] / 1e9:.2f} GHz")
    return found, count


def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CompressionError(f"{folder}: no such run folder")
    small_signal = small_signal_gains(folder)
    runs, count = windows(folder)

    by_frequency = {}
    for frequency in FREQUENCIES_HZ:
        levels, deviations = [], []
        for level, time, waves in runs[frequency]:
            fundamental = spectrum.amplitude(time, waves["out"], frequency)
            if not fundamental > 0:
                raise CompressionError(f"OUT holds no tone at {frequency / 1e9:.2f} GHz and {level:g} dBm")
            levels.append(level)
            deviations.append(20 * math.log10(fundamental / incident_peak(level) / small_signal[frequency]))
        p1db, bound = crossing(levels, deviations, complete=len(levels) == count)

        stressed = [(time, waves) for level, time, waves in runs[frequency] if level == STRESS_LEVEL_DBM]
        if len(stressed) != 1:
            raise CompressionError(f"no single window at {STRESS_LEVEL_DBM:g} dBm and {frequency / 1e9:.2f} GHz")
        time, waves = stressed[0]
        by_frequency[frequency] = {
            "p1db_dbm": p1db,
            "bound": bound,
            "expansion_db": max(0.0, max(deviations)),
            "vstress": stress(waves),
            "idd_drive_ua": spectrum.mean(time, waves["supply"], 1 / frequency) * 1e6,
        }
    return by_frequency


def worst(by_frequency):
    """Each figure at its worst frequency, with the frequency of the 1 dB point and of the device voltage."""
    p1db_at = min(by_frequency, key=lambda frequency: by_frequency[frequency]["p1db_dbm"])
    stress_at = max(by_frequency, key=lambda frequency: by_frequency[frequency]["vstress"][0])
    return {
        "p1db_dbm": by_frequency[p1db_at]["p1db_dbm"],
        "p1db_freq_ghz": p1db_at / 1e9,
        "expansion_db": max(figures["expansion_db"] for figures in by_frequency.values()),
        "vstress_v": by_frequency[stress_at]["vstress"][0],
        "vstress_freq_ghz": stress_at / 1e9,
        "idd_drive_ua": max(figures["idd_drive_ua"] for figures in by_frequency.values()),
    }


ENDS = {"p1db_dbm": "least", "expansion_db": "greatest", "vstress_v": "greatest", "idd_drive_ua": "greatest",
        "vstress_limit_v": "least"}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the 1 dB point, expansion, device voltage and driven "
                                                 "supply of the compression bench, worst over the band.")
    parser.add_argument("--folder", help="run folder holding the raw files (default: SIGNOFF_DIR)")
    parser.add_argument("--card", help="the kit's model card with the voltage limits (default: the installed kit's)")
    options = parser.parse_args(arguments)
    folder = spice.bench_folder(parser, options.folder)

    try:
        card = options.card or spice.kit_folder() / "libs.tech" / "ngspice" / "models" / CARD
        limit = least_limit(card)
        by_frequency = figures(folder)
    except (CompressionError, spectrum.SpectrumError, spice.SpiceError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    for frequency, found in by_frequency.items():
        _, device, name = found["vstress"]
        print(f"compression: at {frequency / 1e9:.2f} GHz the 1 dB point is "
              f"{'beyond the top level of' if found['bound'] else 'at'} {found['p1db_dbm']:.3f} dBm, "
              f"and the largest device voltage at {STRESS_LEVEL_DBM:g} dBm is {name} of {device}")
    if any(found["bound"] for found in by_frequency.values()):
        print(f"compression: the search found no 1 dB change up to {TOP_LEVEL_DBM:g} dBm at some frequency, "
              f"so a p1db_dbm of {TOP_LEVEL_DBM:g} there is a bound")

    # Fixed decimals keep every figure out of exponent form.
    found = worst(by_frequency)
    found["vstress_limit_v"] = limit
    for name, value in found.items():
        text = f"{round(value, 4) + 0.0:.4f}" if name.endswith("_freq_ghz") else printed(value, 3, ENDS[name])
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
