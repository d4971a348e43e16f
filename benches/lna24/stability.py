"""Least stability factors of lna24 from 0.1 to 20 GHz, read from the raw file of the stability bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sitvane import spice

SWEEP_HZ = (0.1e9, 20e9)
POINTS_PER_DECADE = 3000
RAW = "stability_sweep.raw"
VECTORS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")

# The simulator's frequencies carry rounding, so a point within this fraction of a sweep
# end or a step within it of the coarsest counts as on the end or the grid.
ROUNDING = 1e-9
STEP_ROUNDING = 1e-6


class StabilityError(ValueError):
    pass


def factors(s11, s21, s12, s22):
    """The geometric stability factor mu and Rollet's K at each point."""
    s11, s21, s12, s22 = (np.asarray(value, dtype=complex) for value in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    reflection = 1 - np.abs(s11) ** 2

    zero = np.flatnonzero(loop <= 0)
    if zero.size:
        raise StabilityError(f"|S12 S21| is zero at point {zero[0]}, so the stability factors are undefined")

    mu = reflection / (np.abs(s22 - delta * np.conj(s11)) + loop)
    k = (reflection - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return mu, k


def in_sweep(frequency):
    """The points from 0.1 to 20 GHz, after checking that the grid covers the range finely enough."""
    frequency = spice.frequency_scale(frequency)
    steps = np.diff(np.log10(frequency))

    low, high = SWEEP_HZ
    if frequency[0] > low * (1 + ROUNDING) or frequency[-1] < high * (1 - ROUNDING):
        raise StabilityError(f"the sweep runs from {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz "
                             f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (frequency >= low * (1 - ROUNDING)) & (frequency <= high * (1 + ROUNDING))
    reach = np.flatnonzero(inside)
    around = steps[max(reach[0] - 1, 0):reach[-1] + 1]
    coarsest = 1 / POINTS_PER_DECADE
    if np.any(around > coarsest * (1 + STEP_ROUNDING)):
        raise StabilityError(f"a step of 1/{1 / around.max():.1f} decade is coarser than 1/{POINTS_PER_DECADE} "
                             f"decade")
    return frequency, inside


def least(frequency, values):
    """The least value from 0.1 to 20 GHz and its frequency, the first one on a tie."""
    frequency, inside = in_sweep(frequency)
    values = np.asarray(values)
    if values.shape != frequency.shape:
        raise StabilityError(f"{values.size} values for {frequency.size} frequencies")
    sweep = np.flatnonzero(inside)
    pick = np.argmin(values[sweep])
    return float(values[sweep][pick]), float(frequency[sweep][pick])


def read_parameters(path):
    plot = spice.only_plot(path)
    scale = next(iter(plot))
    if scale != "frequency":
        raise StabilityError(f"{path}: the scale is {scale}, not frequency")

    parameters = []
    for name in VECTORS:
        values = np.asarray(spice.vector(plot, name, path))
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise StabilityError(f"{path.name}: {name} is not finite at point {bad[0]} ({values[bad[0]]})")
        parameters.append(values)
    if len({values.shape for values in parameters}) != 1:
        raise StabilityError(f"{path}: {', '.join(VECTORS)} hold different numbers of points")
    return plot["frequency"], parameters


def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise StabilityError(f"{folder}: no such run folder")
    frequency, parameters = read_parameters(folder / RAW)
    mu, k = factors(*parameters)

    found = {}
    for name, values in (("mu", mu), ("k", k)):
        value, at = least(frequency, values)
        found[f"{name}_min"] = value
        found[f"{name}_freq_ghz"] = at / 1e9
    return found


def printed(value, decimals):
    """The value in fixed decimals, rounded down so that rounding can never lift it to a limit."""
    scale = 10 ** decimals
    return f"{math.floor(round(value * scale, 6)) / scale + 0.0:.{decimals}f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the least mu and K of the stability bench over 0.1 to 20 GHz.")
    parser.add_argument("--folder", help="run folder holding the raw file (default: SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = spice.bench_folder(parser, options.folder)

    try:
        found = figures(folder)
    except (StabilityError, spice.SpiceError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    # Fixed decimals keep every figure out of exponent form.
    for name, value in found.items():
        text = f"{round(value, 4) + 0.0:.4f}" if name.endswith("_freq_ghz") else printed(value, 4)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
