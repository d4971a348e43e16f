import math
import re

import numpy as np
import pytest

from conftest import CASES, fourier_tables, load_script, network_deck
from sitvane import bench, spice

SCRIPT = bench.BENCHES / "twotone.py"
DECK = bench.BENCHES / "twotone.sp"
NETWORKS = CASES / "twotone"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")

twotone = load_script(SCRIPT)

LOW, HIGH = twotone.LOW_TONE_HZ, twotone.HIGH_TONE_HZ
LOW_PRODUCT, HIGH_PRODUCT = (twotone.SIDES[side][0] for side in ("low", "high"))
STEPS = 8192
GAIN = 5.0


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        found[match[1]] = match[2]
    return found


# Synthetic runs

def window_plot(level, products, tones=(0.0, 0.0), gain=GAIN):
    """One 50 ns window with both tones of the incident wave the given dB off the level, and each
    product at the given amplitude in volts."""
    time = 6e-9 + twotone.PERIOD_S / STEPS * np.arange(STEPS + 1)
    peak = twotone.incident_peak(level)
    low, high = (peak * 10 ** (offset / 20) for offset in tones)
    wave = lambda frequency, amplitude, phase=0.0: amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return {
        "time": time,
        "level_dbm": np.full(time.size, level),
        "v(out)": 1.2 + wave(LOW, gain * peak, 0.3) + wave(HIGH, gain * peak, 1.1)
                  + wave(LOW_PRODUCT, products[0], 2.0) + wave(HIGH_PRODUCT, products[1], 0.7),
        "v(incident)": wave(LOW, low) + wave(HIGH, high),
    }


def products_for(intercept, slope=3.0, level=-40.0, gain=GAIN):
    """Product amplitudes at -40 and -35 dBm for an intercept at -40 dBm and a slope between the levels."""
    first = gain * twotone.incident_peak(level) * 10 ** (-(intercept - level) / 10)
    return first, first * 10 ** (slope * 5 / 20)


def run_of(low_side, high_side, tones=None):
    """The windows of a run from the (intercept at -40 dBm, slope) of each side."""
    low, high = products_for(*low_side), products_for(*high_side)
    tones = tones or {}
    return [window_plot(level, (low[index], high[index]), tones.get(level, (0.0, 0.0)))
            for index, level in enumerate(twotone.LEVELS_DBM)]


def install(monkeypatch, windows):
    def plots(path):
        assert path.name == twotone.RAW
        return windows

    monkeypatch.setattr(spice, "plots", plots)


def main_of(tmp_path, capsys):
    code = twotone.main(["--folder", str(tmp_path)])
    out, err = capsys.readouterr()
    return code, out, err


# The intercept and its slope

def test_intercept_of_a_synthetic_run(tmp_path, monkeypatch, capsys):
    install(monkeypatch, run_of((-12.0, 3.0), (-11.0, 3.0)))
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    assert printed(out) == {"iip3_dbm": "-12.000", "im3_slope": "3.000", "im3_freq_ghz": "2.4000"}


@pytest.mark.parametrize("slope, passes", [(2.49, False), (2.51, True), (3.49, True), (3.51, False)])
def test_slope_limits(tmp_path, monkeypatch, capsys, slope, passes):
    install(monkeypatch, run_of((-12.0, slope), (-11.0, 3.0)))
    code, out, err = main_of(tmp_path, capsys)
    if passes:
        assert code == 0
        assert printed(out)["im3_slope"] == f"{slope:.3f}"
    else:
        assert (code, out) == (1, "")
        assert f"rises {slope:.3f} dB for each dB of input" in err and "outside 2.5 to 3.5" in err


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_side(tmp_path, monkeypatch, capsys, worse):
    # The sides rise with different slopes, so the printed slope tells which side it came from.
    sides = {"low": (-11.0, 3.2), "high": (-11.0, 2.8)}
    sides[worse] = (-13.5, sides[worse][1])
    install(monkeypatch, run_of(sides["low"], sides["high"]))
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    product = twotone.SIDES[worse][0]
    found = printed(out)
    assert found["im3_freq_ghz"] == f"{product / 1e9:.4f}"
    assert found["im3_slope"] == f"{sides[worse][1]:.3f}"
    # A slope away from 3 moves the intercept at -35 dBm by (3 - slope) x 5 / 2 dB.
    at_second = -13.5 + (3 - sides[worse][1]) * 5 / 2
    assert float(found["iip3_dbm"]) == pytest.approx(min(-13.5, at_second), abs=1.5e-3)


@pytest.mark.parametrize("slope", [3.3, 2.7], ids=["worse at -35 dBm", "worse at -40 dBm"])
def test_worse_level(tmp_path, monkeypatch, slope):
    install(monkeypatch, run_of((-12.0, slope), (-9.0, 3.0)))
    found = twotone.figures(tmp_path)
    intercepts = (-12.0, -12.0 + (3 - slope) * 5 / 2)
    assert found["iip3_dbm"] == pytest.approx(min(intercepts), abs=1e-9)
    assert found["im3_freq_ghz"] == pytest.approx(LOW_PRODUCT / 1e9)


# Damaged runs

@pytest.mark.parametrize("level, tones, passes", [
    (-40.0, (0.011, 0.0), False),
    (-35.0, (0.0, -0.011), False),
    (-40.0, (0.009, -0.009), True),
], ids=["low tone over", "high tone under", "both within"])
def test_source_tone_off_its_level(tmp_path, monkeypatch, capsys, level, tones, passes):
    install(monkeypatch, run_of((-12.0, 3.0), (-11.0, 3.0), {level: tones}))
    code, out, err = main_of(tmp_path, capsys)
    if passes:
        assert code == 0
    else:
        assert (code, out) == (1, "")
        off = tones[0] or tones[1]
        tone = LOW if tones[0] else HIGH
        assert f"the tone at {tone / 1e9:.2f} GHz is {off:+.3f} dB off {level:g} dBm" in err


def damage(case, windows):
    plot = windows[1]
    if case == "missing level":
        del windows[1]
    elif case == "extra level":
        windows.append(window_plot(-30.0, (1e-4, 1e-4)))
    elif case == "level twice":
        windows.append(window_plot(-35.0, (1e-4, 1e-4)))
    elif case == "missing vector":
        del plot["v(incident)"]
    elif case == "nan":
        plot["v(out)"] = plot["v(out)"].copy()
        plot["v(out)"][4000] = np.nan
    elif case == "moved sample":
        plot["time"] = plot["time"].copy()
        plot["time"][4000] += 1e-3 * twotone.PERIOD_S / STEPS
    elif case == "short window":
        for name in plot:
            plot[name] = plot[name][:STEPS // 2 + 1]
    elif case == "level label moves":
        plot["level_dbm"] = plot["level_dbm"] + np.linspace(0, 0.01, plot["time"].size)
    return windows


@pytest.mark.parametrize("case, reason", [
    ("missing level", "windows at -40 dBm, where the bench drives -40 and -35 dBm"),
    ("extra level", "windows at -40, -35, -30 dBm"),
    ("level twice", "two windows at -35 dBm"),
    ("missing vector", "no vector incident"),
    ("nan", "is not finite at sample 4000"),
    ("moved sample", "not uniform and rising"),
    ("short window", "not a whole number"),
    ("level label moves", "level_dbm is not one constant value"),
])
def test_damaged_run_fails(tmp_path, monkeypatch, capsys, case, reason):
    install(monkeypatch, damage(case, run_of((-12.0, 3.0), (-11.0, 3.0))))
    code, out, err = main_of(tmp_path, capsys)
    assert (code, out) == (1, "")
    assert err.startswith("twotone: ") and reason in err


def test_missing_raw_file_fails(tmp_path, capsys):
    code, out, err = main_of(tmp_path / "absent", capsys)
    assert (code, out) == (1, "")
    assert "no such run folder" in err

    code, out, err = main_of(tmp_path, capsys)
    assert (code, out) == (1, "")
    assert f"{twotone.RAW}: ngspice wrote no raw file" in err


# The memoryless cubic

def coefficients(name):
    found = dict(re.findall(r"^\.param (a[13]) = (\S+)$", (NETWORKS / f"{name}.sp").read_text(), re.MULTILINE))
    assert set(found) == {"a1", "a3"}, f"{name}.sp sets no a1 and a3"
    return float(found["a1"]), float(found["a3"])


# ngspice's fourier refuses a window that rounding makes shorter than one period of its
# fundamental, so the fundamental is the 20 MHz grid raised by one part in 1e9.
FOURIER_LINES = ["  set nfreqs = 130", "  set fourgridsize = 8192", "  echo fourier at $level",
                 f"  fourier {twotone.SPACING_HZ * (1 + 1e-9):.12g} v(out)"]


def case_deck(name, folder):
    """A test network with the twotone bench's own control section and ngspice's fourier of each window."""
    lines = DECK.read_text().splitlines()
    control = lines[lines.index(".control"):]
    assert control.count("  linearize") == 1, "the bench no longer linearizes its window"
    at = control.index("  linearize") + 1
    control[at:at] = FOURIER_LINES
    return network_deck(DECK, NETWORKS / f"{name}.sp", folder, control)


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    deck = case_deck("cubic", tmp_path_factory.mktemp("twotone") / "cubic")
    return deck.parent, spice.run(deck)


def test_cubic_against_its_closed_form(cubic_run, figure):
    # Two tones of amplitude A through a1 v + a3 v^3 give products of 3/4 a3 A^3 beside tones of
    # a1 A, so the intercept lies at A^2 = 4/3 |a1 / a3|.
    a1, a3 = coefficients("cubic")
    expected = 10 * math.log10(4 / 3 * abs(a1 / a3) / (2 * twotone.SOURCE_OHM) / 1e-3)
    found = twotone.figures(cubic_run[0])
    figure(f"twotone: cubic with a1 = {a1:g}, a3 = {a3:g} reads IIP3 {found['iip3_dbm']:.3f} dBm with slope "
           f"{found['im3_slope']:.3f}, against {expected:.3f} dBm and 3")
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.3)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_tones_and_products_against_ngspice_fourier(cubic_run, figure):
    folder, log = cubic_run
    tables = {level: table for (level,), table in fourier_tables(log).items()}
    amplitudes = twotone.windows(folder)
    assert sorted(tables) == sorted(amplitudes) == list(twotone.LEVELS_DBM)
    for level, table in tables.items():
        for frequency, found in amplitudes[level].items():
            listed, magnitude = table[round(frequency / twotone.SPACING_HZ)]
            assert listed == pytest.approx(frequency, rel=1e-5)
            difference = 20 * math.log10(found / magnitude)
            figure(f"twotone: cubic at {level:g} dBm, {frequency / 1e9:.2f} GHz reads {found:.6g} V, and ngspice's "
                   f"fourier {magnitude:.6g} V, {difference:+.5f} dB apart")
            assert abs(difference) <= 0.1
