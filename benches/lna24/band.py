"""Worst figures of lna24 over the band, read from the raw file of the sparam, gain or noise bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sitvane import spice
from sitvane.predict import BAND_HZ

COARSEST_STEP_HZ = 5e6

# The simulator's frequencies carry rounding, so a point within this fraction of a band
# edge or a step within it of the coarsest counts as on the edge or the grid.
ROUNDING = 1e-9


class BandError(ValueError):
    pass


# Figure, vectors, decibels per decade of magnitude, and which end is worst. A figure of two
# vectors takes the worse of them at each frequency.
FIGURES = {
    "sparam": [("s11_port_db", ("s_1_1",), 20, "greatest"), ("s11_use_db", ("s_3_3",), 20, "greatest"),
               ("s11_db", ("s_1_1", "s_3_3"), 20, "greatest"), ("s21_db", ("s_2_1",), 20, "least"),
               ("s12_db", ("s_1_2",), 20, "greatest")],
    "gain": [("gain_db", ("gain",), 20, "least")],
    "noise": [("nf_db", ("factor",), 10, "greatest")],
}


def decibels(name, values, per_decade):
    magnitude = np.abs(np.asarray(values))
    bad = np.flatnonzero(~np.isfinite(magnitude))
    if bad.size:
        raise BandError(f"{name} is not finite at point {bad[0]} ({values[bad[0]]})")
    zero = np.flatnonzero(magnitude <= 0)
    if zero.size:
        raise BandError(f"{name} is zero at point {zero[0]}, which has no value in dB")
    return per_decade * np.log10(magnitude)


def in_band(frequency):
    """The points of the grid within the band, after checking that the grid covers it finely enough."""
    frequency = spice.frequency_scale(frequency)
    steps = np.diff(frequency)

    low, high = BAND_HZ
    slack = ROUNDING * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise BandError(f"the sweep runs from {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz "
                        f"and does not cover {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    reach = np.flatnonzero(inside)
    around = steps[max(reach[0] - 1, 0):reach[-1] + 1]
    if np.any(around > COARSEST_STEP_HZ * (1 + ROUNDING)):
        raise BandError(f"a step of {around.max() / 1e6:.3f} MHz in the band is coarser than "
                        f"{COARSEST_STEP_HZ / 1e6:g} MHz")
    return frequency, inside


def worst(frequency, values, end):
    """The worst value in the band and its frequency, the first one on a tie."""
    frequency, inside = in_band(frequency)
    if values.shape != frequency.shape:
        raise BandError(f"{values.size} values for {frequency.size} frequencies")
    band = np.flatnonzero(inside)
    pick = np.argmax(values[band]) if end == "greatest" else np.argmin(values[band])
    return float(values[band][pick]), float(frequency[band][pick])


def figure_values(plot, path, vectors, per_decade, end):
    """A figure in dB at each frequency, the worse of its vectors where it has more than one."""
    values = [decibels(f"{Path(path).name}: {vector}", spice.vector(plot, vector, path), per_decade)
              for vector in vectors]
    if len({value.shape for value in values}) != 1:
        raise BandError(f"{path}: {' and '.join(vectors)} hold different numbers of points")
    return np.max(values, axis=0) if end == "greatest" else np.min(values, axis=0)


def figures(bench, folder):
    if bench not in FIGURES:
        raise BandError(f"no bench {bench}; the benches are {', '.join(FIGURES)}")
    folder = Path(folder)
    if not folder.is_dir():
        raise BandError(f"{folder}: no such run folder")
    path = folder / f"{bench}_band.raw"
    plot = spice.only_plot(path)
    scale = next(iter(plot))
    if scale != "frequency":
        raise BandError(f"{path}: the scale is {scale}, not frequency")

    found = {}
    for name, vectors, per_decade, end in FIGURES[bench]:
        value, frequency = worst(plot["frequency"], figure_values(plot, path, vectors, per_decade, end), end)
        found[name] = value
        found[name.replace("_db", "_freq_ghz")] = frequency / 1e9
    return found


def printed(value, decimals, end):
    """The value in fixed decimals, rounded toward the worse end so that rounding can never bring it
    within a limit."""
    scale = 10 ** decimals
    step = math.ceil if end == "greatest" else math.floor
    return f"{step(round(value * scale, 6)) / scale + 0.0:.{decimals}f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the worst figures of a bench over 2.40 to 2.48 GHz.")
    parser.add_argument("bench", help="sparam, gain or noise")
    parser.add_argument("--folder", help="run folder holding the raw file (default: SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = spice.bench_folder(parser, options.folder)

    try:
        found = figures(options.bench, folder)
    except (BandError, spice.SpiceError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1

    # Fixed decimals keep every figure out of exponent form.
    ends = {name: end for name, _, _, end in FIGURES[options.bench]}
    for name, value in found.items():
        text = f"{round(value, 4) + 0.0:.4f}" if name.endswith("_freq_ghz") else printed(value, 3, ends[name])
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
