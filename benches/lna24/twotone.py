"""Input third-order intercept of lna24, read from the raw file of the twotone bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sitvane import spectrum, spice

LOW_TONE_HZ = 2.42e9
HIGH_TONE_HZ = 2.44e9
SPACING_HZ = HIGH_TONE_HZ - LOW_TONE_HZ
PERIOD_S = 1 / SPACING_HZ
LEVELS_DBM = (-40.0, -35.0)
SOURCE_OHM = 50.0
SLOPE_RANGE = (2.5, 3.5)
RAW = "twotone_tran.raw"

# Each side of the pair: its third-order product and the tone beside it.
SIDES = {"low": (2 * LOW_TONE_HZ - HIGH_TONE_HZ, LOW_TONE_HZ), "high": (2 * HIGH_TONE_HZ - LOW_TONE_HZ, HIGH_TONE_HZ)}

# The level is written into each plot as a constant vector, and the source is held to the level
# within this many dB.
LABEL_ROUNDING = 1e-6
SOURCE_TOLERANCE_DB = 0.01


class TwotoneError(ValueError):
    pass


def incident_peak(level_dbm):
    """Peak of the incident wave of one tone for its available power in dBm."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def intercept(level_dbm, tone, product):
    """Input intercept in dBm from the amplitudes of a tone and its third-order product at one level."""
    if not tone > 0 or not product > 0:
        raise TwotoneError(f"a tone of {tone:g} V and a product of {product:g} V at {level_dbm:g} dBm have no "
                           f"ratio in dB")
    return level_dbm + 10 * math.log10(tone / product)


def slope(levels, products):
    """dB of product for each dB of input between two levels."""
    (low, high), (first, second) = levels, products
    return 20 * math.log10(second / first) / (high - low)


def windows(folder):
    """The amplitudes of both tones, both products and the incident tones at each level."""
    path = Path(folder) / RAW
    found = {}
    for plot in spice.plots(path):
        if next(iter(plot)) != "time":
            raise TwotoneError(f"{path}: a plot has the scale {next(iter(plot))}, not time")
        labels = spectrum.samples(f"{path.name}: level_dbm", spice.vector(plot, "level_dbm", path))
        if labels.size == 0 or np.any(np.abs(labels - labels[0]) > LABEL_ROUNDING * abs(labels[0])):
            raise TwotoneError(f"{path}: level_dbm is not one constant value over the window")
        level = round(float(labels[0]), 3)
        if level in found:
            raise TwotoneError(f"{path}: two windows at {level:g} dBm")

        time = plot["time"]
        out = spice.vector(plot, "out", path)
        incident = spice.vector(plot, "incident", path)
        for tone in (LOW_TONE_HZ, HIGH_TONE_HZ):
            drive = 20 * math.log10(spectrum.amplitude(time, incident, tone, PERIOD_S) / incident_peak(level))
            if abs(drive) > SOURCE_TOLERANCE_DB:
                raise TwotoneError(f"{path}: the tone at {tone / 1e9:.2f} GHz is {drive:+.3f} dB off {level:g} dBm")
        frequencies = {frequency for pair in SIDES.values() for frequency in pair}
        found[level] = {frequency: spectrum.amplitude(time, out, frequency, PERIOD_S) for frequency in frequencies}
    if tuple(sorted(found)) != LEVELS_DBM:
        raise TwotoneError(f"{path}: windows at {', '.join(f'{level:g}' for level in sorted(found)) or 'no level'} "
                           f"dBm, where the bench drives {' and '.join(f'{level:g}' for level in LEVELS_DBM)} dBm")
    return found


def figures(folder):
    """The least intercept over both sides and both levels, with the slope of that side's product."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TwotoneError(f"{folder}: no such run folder")
    amplitudes = windows(folder)

    worst = None
    for side, (product, tone) in SIDES.items():
        for level in LEVELS_DBM:
            value = intercept(level, amplitudes[level][tone], amplitudes[level][product])
            if worst is None or value < worst[0]:
                worst = (value, side, product)
    value, side, product = worst
    rise = slope(LEVELS_DBM, [amplitudes[level][product] for level in LEVELS_DBM])
    low, high = SLOPE_RANGE
    if not low <= rise <= high:
        raise TwotoneError(f"the product at {product / 1e9:.2f} GHz rises {rise:.3f} dB for each dB of input from "
                           f"{LEVELS_DBM[0]:g} to {LEVELS_DBM[1]:g} dBm, outside {low:g} to {high:g}")
    return {"iip3_dbm": value, "im3_slope": rise, "im3_freq_ghz": product / 1e9}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the input third-order intercept of the twotone bench.")
    parser.add_argument("--folder", help="run folder holding the raw file (default: SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = spice.bench_folder(parser, options.folder)

    try:
        found = figures(folder)
    except (TwotoneError, spectrum.SpectrumError, spice.SpiceError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    # The intercept is rounded down, so that rounding can never lift it to a limit.
    print(f"iip3_dbm = {math.floor(round(found['iip3_dbm'] * 1000, 6)) / 1000 + 0.0:.3f}")
    print(f"im3_slope = {round(found['im3_slope'], 3) + 0.0:.3f}")
    print(f"im3_freq_ghz = {round(found['im3_freq_ghz'], 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
