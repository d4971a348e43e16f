"""Start-up time of lna24 from power-down, read from the raw files of the startup bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from sitvane import spice

BAND = 0.02
SHORTEST_WINDOW_S = 10e-6

# A start-up counts only from power-down, which must hold the supply below this share of the
# operating current while PD is high.
OFF_RATIO = 0.01

# PD counts as high only until it has moved by this share of its starting value. As soon as the
# edge begins, the gate charge of the header and the switch draws a few uA from VDD, and that is
# part of the start-up rather than leakage in power-down.
PD_STEADY = 1e-6

# The simulator's time values carry rounding, so a window short of the limit by less than
# this fraction still counts as the full window.
ROUNDING = 1e-9

OPERATING_POINT = "startup_op.raw"
TRANSIENT = "startup_tran.raw"


class SettlingError(ValueError):
    pass


def finite(name, values):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise SettlingError(f"{name} is complex, not a real waveform")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise SettlingError(f"{name} is not finite at sample {bad[0]} ({values.flat[bad[0]]})")
    return values.astype(float)


def falling_edge(time, enable):
    """The instant at which enable first falls through half of its starting value."""
    start = enable[0]
    if start <= 0:
        raise SettlingError(f"enable starts at {start:g} V, so PD has no falling edge")
    half = start / 2
    below = np.flatnonzero(enable < half)
    if not below.size:
        raise SettlingError(f"enable never falls below half of its starting {start:g} V")
    after = below[0]
    before = after - 1
    fraction = (half - enable[before]) / (enable[after] - enable[before])
    return time[before] + fraction * (time[after] - time[before])


def t_on(time, supply, enable, supply_op):
    """Seconds from the PD falling edge until the supply current stays in the band about supply_op."""
    time = finite("time", time)
    supply = finite("supply", supply)
    enable = finite("enable", enable)
    supply_op = float(finite("supply_op", supply_op))

    # Shape of the run
    if time.ndim != 1 or time.size < 2:
        raise SettlingError(f"the run holds {time.size} time samples, too few for a transient")
    if supply.shape != time.shape or enable.shape != time.shape:
        raise SettlingError(f"time, supply and enable hold {time.size}, {supply.size} and {enable.size} samples")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        raise SettlingError(f"time does not increase after sample {steps[0]} ({time[steps[0]]:g} s)")
    if supply_op <= 0:
        raise SettlingError(f"supply_op is {supply_op:g} A, but the operating point must draw current")

    # Power-down before the edge
    edge = falling_edge(time, enable)
    off = (time < edge) & (enable >= (1 - PD_STEADY) * enable[0])
    largest = float(np.max(np.abs(supply[off])))
    if not largest < OFF_RATIO * supply_op:
        raise SettlingError(f"with PD high the supply draws {largest * 1e6:.3f} uA, not below {OFF_RATIO * 100:g} "
                            f"percent of the operating {supply_op * 1e6:.3f} uA, so the run does not start "
                            f"from power-down")

    # Window after the edge
    window = time[-1] - edge
    if window < SHORTEST_WINDOW_S * (1 - ROUNDING):
        raise SettlingError(f"the run ends {window * 1e6:.4f} us after the PD edge, short of the "
                            f"{SHORTEST_WINDOW_S * 1e6:g} us needed")

    # Band about the operating point
    tolerance = BAND * supply_op
    deviation = supply - supply_op
    outside = np.abs(deviation) > tolerance
    if outside[-1]:
        raise SettlingError(f"the supply current did not settle: it ends at {supply[-1] * 1e6:.3f} uA, "
                            f"{deviation[-1] / supply_op * 100:+.2f} percent from the operating point of "
                            f"{supply_op * 1e6:.3f} uA, outside the {BAND * 100:g} percent band")
    late = np.flatnonzero(outside & (time >= edge))
    if not late.size:
        return 0.0

    # Crossing of the band edge after the last sample outside
    last = late[-1]
    limit = supply_op + np.copysign(tolerance, deviation[last])
    fraction = (limit - supply[last]) / (supply[last + 1] - supply[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def read_operating_point(folder):
    path = Path(folder) / OPERATING_POINT
    plot = spice.only_plot(path)
    values = []
    for name in ("supply_op", "gate_op"):
        value = finite(f"{path.name}: {name}", spice.vector(plot, name, path))
        if value.size != 1:
            raise SettlingError(f"{path}: {name} holds {value.size} values, not one operating point")
        values.append(float(value[0]))
    return values


def read_transient(folder):
    path = Path(folder) / TRANSIENT
    plot = spice.only_plot(path)
    scale = next(iter(plot))
    if scale != "time":
        raise SettlingError(f"{path}: the scale is {scale}, not time")
    run = {"time": plot["time"], **{name: spice.vector(plot, name, path) for name in ("supply", "gate", "enable")}}
    return {name: finite(f"{path.name}: {name}", values) for name, values in run.items()}


def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise SettlingError(f"{folder}: no such run folder")
    supply_op, gate_op = read_operating_point(folder)
    run = read_transient(folder)
    settled = t_on(run["time"], run["supply"], run["enable"], supply_op)
    gate_end = float(run["gate"][-1])
    return {
        "t_on_ns": settled * 1e9,
        "gate_end_v": gate_end,
        "gate_op_v": gate_op,
        "gate_error_mv": (gate_end - gate_op) * 1e3,
    }


# Print fixed decimals so that no figure appears in exponent form, and add zero after
# rounding so that a tiny negative error prints as 0.000 rather than -0.000.
DECIMALS = {"t_on_ns": 3, "gate_end_v": 6, "gate_op_v": 6, "gate_error_mv": 3}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure the start-up time of lna24 from the startup bench's run.")
    parser.add_argument("--folder", help="run folder holding the raw files (default: SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = spice.bench_folder(parser, options.folder)

    try:
        found = figures(folder)
    except (SettlingError, spice.SpiceError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {round(value, DECIMALS[name]) + 0.0:.{DECIMALS[name]}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
