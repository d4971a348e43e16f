"""Times the whole corner sizing against one ngspice run of the tile at one frequency."""

import argparse
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from sitvane import bench, bias

MAIN = ("--freq", "2.44e9", "--rank", "nf")
REPEATS = 3


def sizing_seconds(folder):
    """Wall time of the main sizing command, from a fresh interpreter, writing into the folder."""
    files = ("--sizing", folder / "lna24.toml", "--netlist", folder / "lna24_sized.sp", "--external",
             folder / "lna24_external.sp")
    start = time.monotonic()
    subprocess.run([sys.executable, "-m", "sitvane", "size", *MAIN, *map(str, files)], check=True,
                   stdout=subprocess.DEVNULL, stdin=subprocess.DEVNULL, cwd=bench.ROOT)
    return time.monotonic() - start


def run_seconds(folder):
    """Wall time of one ngspice run of the committed tile: operating point, AC and noise at one frequency."""
    typical = next(corner for corner in bias.read_corners() if corner.name == bias.TYPICAL)
    start = time.monotonic()
    bench.run(bench.BENCHES / "single.sp", typical, folder)
    return time.monotonic() - start


def ratio(sizing, run):
    if not (sizing > 0 and run > 0):
        raise ValueError(f"times of {sizing:g} s and {run:g} s give no ratio")
    return sizing / run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeats", type=int, default=REPEATS)
    options = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        sizings = [sizing_seconds(scratch / "sizing") for _ in range(options.repeats)]
        runs = [run_seconds(scratch / "run") for _ in range(options.repeats)]
    sizing, run = statistics.median(sizings), statistics.median(runs)
    print(f"sizing {sizing:.2f} s and one ngspice run {run:.2f} s, medians of {options.repeats}: "
          f"the sizing takes {ratio(sizing, run):.1f} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
