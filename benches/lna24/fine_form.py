"""The compression and twotone benches at one corner as signoff runs them and again with half the time
step, twice the settling time and twice the window, with the difference of their figures."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sitvane import bench, bias, spectrum, spice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compression  # noqa: E402
import twotone  # noqa: E402

# Lines of each deck and their fine form. Each must occur exactly once.
FINE = {
    "compression": [
        ("let step = 1 / (64 * $frequency)", "let step = 1 / (128 * $frequency)"),
        ("let start = 6n", "let start = 12n"),
        ("let stop = start + 4 / $frequency", "let stop = start + 8 / $frequency"),
    ],
    "twotone": [
        ("tran 3.0517578125p 62n 12n 3.0517578125p", "tran 1.52587890625p 124n 24n 1.52587890625p"),
    ],
}
TOLERANCE_DB = 0.3
COMPARED = {"compression": "p1db_dbm", "twotone": "iip3_dbm"}


class FineFormError(ValueError):
    pass


def fine_text(text, bench_name):
    """The deck with its time step halved and its settling time and window doubled."""
    for short, fine in FINE[bench_name]:
        count = text.count(short)
        if count != 1:
            raise FineFormError(f"the {bench_name} deck holds {count} lines '{short}', where one is expected")
        text = text.replace(short, fine)
    return text


def figures(bench_name, folder):
    if bench_name == "compression":
        return compression.worst(compression.figures(folder))
    return twotone.figures(folder)


def run(job):
    bench_name, form, corner, folder = job
    deck = bench.BENCHES / f"{bench_name}.sp"
    if form == "fine":
        folder.mkdir(parents=True, exist_ok=True)
        fine = folder.parent / f"{bench_name}_fine.sp"
        fine.write_text(fine_text(deck.read_text(), bench_name))
        deck = fine
    start = time.monotonic()
    bench.run(deck, corner, folder)
    return figures(bench_name, folder), time.monotonic() - start


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the compression and twotone benches in their short and fine "
                                                 "forms at one corner and compare their figures.")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--out", default=str(bench.ROOT / "build" / "fine_form"))
    options = parser.parse_args(arguments)

    corners = {corner.name: corner for corner in bias.read_corners()}
    if options.corner not in corners:
        parser.error(f"no corner {options.corner}; the corners are {', '.join(corners)}")
    out = Path(options.out)
    jobs = [(name, form, corners[options.corner], out / f"{name}_{form}") for name in FINE for form in ("short", "fine")]

    try:
        with ThreadPoolExecutor(len(jobs)) as pool:
            results = dict(zip([(name, form) for name, form, *_ in jobs], pool.map(run, jobs)))
    except (FineFormError, bench.BenchError, spice.SpiceError, spectrum.SpectrumError, compression.CompressionError,
            twotone.TwotoneError) as error:
        print(f"fine form: {error}", file=sys.stderr)
        return 1

    failed = False
    print(f"Short and fine forms at {options.corner}, run {len(jobs)} at a time")
    for (name, form), (_, seconds) in results.items():
        print(f"{name} {form} form: {seconds:.0f} s")
    print(f"{'Figure':<16} {'Short':>10} {'Fine':>10} {'Change':>8}")
    for name in FINE:
        short, fine = results[(name, "short")][0], results[(name, "fine")][0]
        for figure in short:
            if figure.endswith("_freq_ghz"):
                continue
            change = fine[figure] - short[figure]
            print(f"{figure:<16} {short[figure]:>10.3f} {fine[figure]:>10.3f} {change:>+8.3f}")
            if figure == COMPARED[name] and abs(change) > TOLERANCE_DB:
                failed = True
    if failed:
        print(f"fine form: a compared figure moved by more than {TOLERANCE_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
