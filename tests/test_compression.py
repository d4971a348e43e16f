import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np
import pytest

from conftest import CASES, ROOT, apply_patch, copy_project, fourier_tables, load_script, network_deck
from sitvane import bench, bias, spice

SCRIPT = bench.BENCHES / "compression.py"
DECK = bench.BENCHES / "compression.sp"
NETWORKS = CASES / "compression"
CARD = NETWORKS / "card.lib"
FLOOR_PATCH = NETWORKS / "p1db_floor.patch"
TYPICAL = next(corner for corner in bias.read_corners() if corner.name == "tt_27")
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")

compression = load_script(SCRIPT)

FREQUENCIES = compression.FREQUENCIES_HZ
STEPS_PER_PERIOD = 64
GAIN = 2.0
SUPPLY = 400e-6


def deck_levels(text):
    """The levels of the deck's compose line in dBm, in the order of the list."""
    lines = re.findall(r"^\s*compose levels values (.+)$", text, re.MULTILINE)
    assert len(lines) == 1, f"the deck composes its level list {len(lines)} times"
    tokens = lines[0].split()
    assert tokens and all(re.fullmatch(r"\(-?\d+(?:\.\d+)?\)", token) for token in tokens), \
        f"unparsed level list {lines[0]!r}"
    return tuple(float(token[1:-1]) for token in tokens)


def deck_stop(text):
    """The gain change in dB past which the deck stops raising the level, and the least level where it may stop."""
    found = re.findall(r"^\s*if mag\(change\) > (\S+) & const\.level >= (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, "the deck holds no single stop on the gain change"
    return tuple(float(value) for value in found[0])


LEVELS = deck_levels(DECK.read_text())
STOP_DB, STOP_FROM_DBM = deck_stop(DECK.read_text())


def levels_run(change):
    """The levels that the deck runs at one frequency, for a gain change in dB given as a function of the level."""
    found = []
    for level in LEVELS:
        found.append(level)
        if abs(change(level)) > STOP_DB and level >= STOP_FROM_DBM:
            break
    return found


def p1db_row():
    rows = tomllib.loads((ROOT / "signoff" / "lna24.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "p1db")
    assert row["figure"] == "compression.p1db_dbm"
    return row


def printed(stdout):
    """The figures that the script prints, after its lines of explanation."""
    found = {}
    for line in stdout.splitlines():
        if line.startswith("compression: "):
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        found[match[1]] = match[2]
    return found


# Synthetic runs

def window_plot(frequency, level, position, change_db=0.0, supply_node=1.2, supply=SUPPLY):
    """One window of the bench at the given position of the level list, four periods on the
    linearize grid, with the fundamental of OUT the given dB off the small-signal gain."""
    step = 1 / (STEPS_PER_PERIOD * frequency)
    time = 6e-9 + step * np.arange(4 * STEPS_PER_PERIOD + 1)
    phase = 2 * np.pi * frequency * (time - time[0])
    swing = compression.incident_peak(level) * GAIN * 10 ** (change_db / 20)
    return {
        "time": time,
        "frequency_hz": np.full(time.size, frequency),
        "level_dbm": np.full(time.size, level),
        "level_index": np.full(time.size, float(position)),
        "level_count": np.full(time.size, float(len(LEVELS))),
        "reached": np.full(time.size, time[-1]),
        "v(out)": 0.6 + swing * np.cos(phase),
        "v(gate)": 0.5 + 0.1 * np.cos(phase),
        "v(cascode)": 0.3 + 0.05 * np.cos(phase),
        "v(source)": 0.03 + 0.01 * np.cos(phase),
        "v(supply_node)": np.full(time.size, supply_node),
        "i(supply)": np.full(time.size, supply),
    }


def bench_plots(changes=None, supply_nodes=None, supplies=None):
    """The small-signal plot and the windows of a whole run, each frequency stopping where the deck would.

    changes maps each frequency to a function of the level giving the change of gain in dB."""
    changes = changes or {}
    supply_nodes = supply_nodes or {}
    supplies = supplies or {}
    ac = {"frequency": np.asarray(FREQUENCIES) + 0j, "gain": np.full(len(FREQUENCIES), GAIN + 0j)}
    windows = []
    for frequency in FREQUENCIES:
        change = changes.get(frequency, lambda level: 0.0)
        for position, level in enumerate(levels_run(change)):
            windows.append(window_plot(frequency, level, position, change(level), supply_nodes.get(frequency, 1.2),
                                       supplies.get(frequency, SUPPLY)))
    return ac, windows


def index_of(windows, frequency, level):
    found = [index for index, plot in enumerate(windows)
             if plot["frequency_hz"][0] == frequency and plot["level_dbm"][0] == level]
    assert len(found) == 1, f"no single window at {frequency / 1e9:.2f} GHz and {level:g} dBm"
    return found[0]


def levels_of(windows, frequency):
    return [float(plot["level_dbm"][0]) for plot in windows if plot["frequency_hz"][0] == frequency]


def install(monkeypatch, ac, windows):
    def plots(path):
        assert path.name == compression.TRAN_RAW
        return windows

    def only_plot(path):
        assert path.name == compression.AC_RAW
        return ac

    monkeypatch.setattr(spice, "plots", plots)
    monkeypatch.setattr(spice, "only_plot", only_plot)


def main_of(tmp_path, capsys, card=CARD):
    code = compression.main(["--folder", str(tmp_path), "--card", str(card)])
    out, err = capsys.readouterr()
    return code, out, err


def ramp(points):
    """A change of gain in dB that runs straight between the given (level, dB) points, flat beyond them."""
    levels, values = zip(*points)
    return lambda level: float(np.interp(level, levels, values))


def falls_through(level, expansion=0.0):
    """A change that holds the given expansion to 5 dB below the level and falls through -1 dB at it."""
    return ramp([(level - 5, expansion), (level, -1.0), (level + 5, -1.0 - (1.0 + expansion))])


# The 1 dB point

@pytest.mark.parametrize("sign", [1, -1], ids=["expansion", "compression"])
def test_last_level_just_under_one_db_is_a_bound(tmp_path, monkeypatch, capsys, sign):
    change = ramp([(-15, sign * 0.5), (-10, sign * 0.999)])
    install(monkeypatch, *bench_plots({frequency: change for frequency in FREQUENCIES}))
    found = compression.figures(tmp_path)
    assert all(figures["bound"] and figures["p1db_dbm"] == -10.0 for figures in found.values())

    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    assert printed(out)["p1db_dbm"] == "-10.000"
    assert "no 1 dB change up to -10 dBm" in out and "is a bound" in out


@pytest.mark.parametrize("sign", [1, -1], ids=["expansion", "compression"])
def test_last_level_just_over_one_db_is_a_crossing(tmp_path, monkeypatch, capsys, sign):
    change = ramp([(-15, sign * 0.5), (-10, sign * 1.001)])
    install(monkeypatch, *bench_plots({frequency: change for frequency in FREQUENCIES}))
    found = compression.figures(tmp_path)
    expected = -15 + 5 * 0.5 / 0.501
    for figures in found.values():
        assert not figures["bound"]
        assert figures["p1db_dbm"] == pytest.approx(expected, abs=1e-6)

    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    assert printed(out)["p1db_dbm"] == "-10.010"
    assert "is a bound" not in out


@pytest.mark.parametrize("sign", [1, -1], ids=["expansion", "compression"])
def test_crossing_between_grid_levels_is_interpolated(tmp_path, monkeypatch, capsys, sign):
    # +0.9 dB at -32.5 and +1.2 dB at -30 cross 1 dB a third of the way, at -31.667 dBm.
    change = ramp([(-35, 0.0), (-32.5, sign * 0.9), (-30, sign * 1.2)])
    install(monkeypatch, *bench_plots({frequency: change for frequency in FREQUENCIES}))
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    found = float(printed(out)["p1db_dbm"])
    assert found == pytest.approx(-32.5 + 2.5 / 3, abs=1e-3)

    # The grid level at or over 1 dB, -30 dBm, would pass the row.
    assert found < p1db_row()["min"] == -30


@pytest.mark.parametrize("change_db, passes", [(1.0001, False), (-1.0001, False), (0.999, True), (-0.999, True)])
def test_first_level_already_off(tmp_path, monkeypatch, capsys, change_db, passes):
    change = ramp([(-40, change_db), (-35, 1.5 * change_db)])
    changes = {FREQUENCIES[0]: lambda level: 0.0, FREQUENCIES[1]: change, FREQUENCIES[2]: lambda level: 0.0}
    install(monkeypatch, *bench_plots(changes))
    code, out, err = main_of(tmp_path, capsys)
    if passes:
        assert code == 0
        assert -40 < float(printed(out)["p1db_dbm"]) < -35
    else:
        assert code == 1
        assert out == ""
        assert f"already {change_db:+.3f} dB off the small-signal gain at -40 dBm" in err


def test_no_crossing_prints_the_top_level_as_a_bound(tmp_path, monkeypatch, capsys):
    install(monkeypatch, *bench_plots())
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    figures = printed(out)
    assert figures["p1db_dbm"] == "-10.000"
    assert figures["expansion_db"] == "0.000"
    assert "is a bound" in out


def test_crossing_after_a_rise_keeps_the_largest_rise(tmp_path, monkeypatch, capsys):
    # A rise of 0.8 dB that turns into compression: the 1 dB point is the fall, and the
    # expansion is the rise.
    change = ramp([(-35, 0.0), (-30, 0.8), (-25, 0.0), (-20, -3.0)])
    install(monkeypatch, *bench_plots({frequency: change for frequency in FREQUENCIES}))
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    figures = printed(out)
    assert float(figures["p1db_dbm"]) == pytest.approx(-25 + 2.5 * 1.0 / 1.5, abs=1e-3)
    assert figures["expansion_db"] == "0.800"


# The worst over the band

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_frequency_of_each_figure(tmp_path, monkeypatch, capsys, order):
    frequencies = FREQUENCIES if order == "ascending" else FREQUENCIES[::-1]
    points = dict(zip(frequencies, (-27.3, -21.1, -16.4)))
    expansions = dict(zip(frequencies, (0.05, 0.25, 0.6)))
    supply_nodes = dict(zip(frequencies, (1.45, 1.35, 1.25)))
    supplies = dict(zip(frequencies, (380e-6, 395e-6, 420e-6)))
    changes = {frequency: falls_through(points[frequency], expansions[frequency]) for frequency in FREQUENCIES}
    install(monkeypatch, *bench_plots(changes, supply_nodes, supplies))

    found = compression.worst(compression.figures(tmp_path))
    assert found["p1db_dbm"] == pytest.approx(-27.3, abs=1e-9)
    assert found["p1db_freq_ghz"] == pytest.approx(frequencies[0] / 1e9)
    assert found["expansion_db"] == pytest.approx(0.6, abs=1e-9)
    assert found["vstress_v"] == pytest.approx(1.45, abs=1e-12)
    assert found["vstress_freq_ghz"] == pytest.approx(frequencies[0] / 1e9)
    assert found["idd_drive_ua"] == pytest.approx(420.0, abs=1e-9)

    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    assert printed(out) == {
        "p1db_dbm": "-27.300",
        "p1db_freq_ghz": f"{frequencies[0] / 1e9:.4f}",
        "expansion_db": "0.600",
        "vstress_v": "1.450",
        "vstress_freq_ghz": f"{frequencies[0] / 1e9:.4f}",
        "idd_drive_ua": "420.000",
        "vstress_limit_v": "1.600",
    }


# Device voltages

def waves_with(peaks):
    """Quiet waves with each (wave, sample, value) of peaks set."""
    waves = {"out": 1.2, "gate": 0.5, "cascode": 0.3, "source": 0.05, "supply_node": 1.2, "supply": SUPPLY}
    waves = {name: np.full(9, value) for name, value in waves.items()}
    for name, sample, value in peaks:
        waves[name][sample] = value
    return waves


@pytest.mark.parametrize("peaks, expected", [
    # Either device over the other
    ([("gate", 2, 1.5), ("out", 3, 1.4)], (1.5, "M1", "VGB")),
    ([("gate", 2, 1.4), ("out", 3, 1.5)], (1.5, "M2", "VDB")),
    # Either voltage of one device over the other
    ([("source", 2, -0.4), ("gate", 3, 1.3)], (1.3, "M1", "VGB")),
    ([("source", 4, -0.4), ("gate", 4, 1.1)], (1.5, "M1", "VGS")),
    # A negative voltage counts by its magnitude
    ([("cascode", 2, 1.45), ("gate", 2, -0.3)], (1.75, "M1", "VGD")),
    ([("cascode", 6, -0.45), ("out", 6, 1.0)], (1.65, "M2", "VGS")),
])
def test_stress_picks_the_largest_magnitude(peaks, expected):
    value, device, name = compression.stress(waves_with(peaks))
    assert (device, name) == expected[1:]
    assert value == pytest.approx(expected[0], abs=1e-12)


@pytest.mark.parametrize("device", ["M1", "M2"])
def test_stress_over_the_minus_30_dbm_window_only(tmp_path, monkeypatch, capsys, device):
    ac, windows = bench_plots()
    for plot in windows:
        level = plot["level_dbm"][0]
        if level in (-30.0, -27.5):
            wave = "v(gate)" if device == "M1" else "v(out)"
            plot[wave] = plot[wave].copy()
            plot[wave][40] = 1.55 if level == -30.0 else 1.9
    install(monkeypatch, ac, windows)
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    assert printed(out)["vstress_v"] == "1.550"
    assert f"is {'VGB' if device == 'M1' else 'VDB'} of {device}" in out


# Runs that stop short of the top level

@pytest.mark.parametrize("sign", [1, -1], ids=["expansion", "compression"])
def test_levels_stopping_after_a_crossing_are_interpolated(tmp_path, monkeypatch, capsys, sign):
    # 1.3 dB at -25 dBm is past the deck's stop, so each frequency ends there, four levels short
    # of the list, and the crossing lies four sevenths of the way from -27.5 dBm.
    change = ramp([(-30, 0.0), (-27.5, sign * 0.6), (-25, sign * 1.3)])
    ac, windows = bench_plots({frequency: change for frequency in FREQUENCIES})
    for frequency in FREQUENCIES:
        assert levels_of(windows, frequency) == [level for level in LEVELS if level <= -25]
    install(monkeypatch, ac, windows)

    for figures in compression.figures(tmp_path).values():
        assert not figures["bound"]
        assert figures["p1db_dbm"] == pytest.approx(-27.5 + 2.5 * 0.4 / 0.7, abs=1e-6)
    code, out, _ = main_of(tmp_path, capsys)
    assert code == 0
    assert printed(out)["p1db_dbm"] == "-26.072"
    assert "is a bound" not in out


@pytest.mark.parametrize("last", [-30.0, -20.0])
def test_levels_stopping_without_a_crossing_fail(tmp_path, monkeypatch, capsys, last):
    ac, windows = bench_plots({frequency: ramp([(-40, 0.0), (-10, 0.9)]) for frequency in FREQUENCIES})
    windows = [plot for plot in windows if plot["level_dbm"][0] <= last]
    install(monkeypatch, ac, windows)
    code, out, err = main_of(tmp_path, capsys)
    assert (code, out) == (1, "")
    assert f"compression: the levels stop at {last:g} dBm with no 1 dB change" in err


def test_run_stopping_before_minus_30_dbm_fails(tmp_path, monkeypatch, capsys):
    # A run that ends at -32.5 dBm past its crossing still lacks the window of the device voltage.
    changes = {frequency: ramp([(-35, 0.0), (-32.5, -1.5)]) for frequency in FREQUENCIES}
    ac, windows = bench_plots(changes)
    del windows[index_of(windows, FREQUENCIES[1], -30.0)]
    assert levels_of(windows, FREQUENCIES[1]) == [-40.0, -35.0, -32.5]
    install(monkeypatch, ac, windows)
    code, out, err = main_of(tmp_path, capsys)
    assert (code, out) == (1, "")
    assert "no single window at -30 dBm and 2.44 GHz" in err


@pytest.mark.parametrize("levels, deviations, complete, expected, bound", [
    ((-40, -35, -30), (0.0, 0.2, 1.2), False, -31.0, False),
    ((-40, -35, -30), (0.0, -0.2, -1.2), False, -31.0, False),
    ((-40, -35, -10), (0.0, 0.2, 0.9), True, -10.0, True),
    ((-40, -35, -10), (0.0, 0.2, 1.2), True, -15.0, False),
])
def test_crossing_of_a_complete_and_a_stopped_search(levels, deviations, complete, expected, bound):
    assert compression.crossing(levels, deviations, complete) == (pytest.approx(expected, abs=1e-9), bound)


@pytest.mark.parametrize("levels, deviations, complete, reason", [
    ((-40, -35, -30), (0.0, 0.2, 0.999), False, "the levels stop at -30 dBm with no 1 dB change"),
    ((-40, -35, -15), (0.0, 0.2, 0.4), True, "the levels end at -15 dBm, not at -10 dBm"),
    ((-40, -35, -15), (0.0, 0.2, 1.4), True, "the levels end at -15 dBm, not at -10 dBm"),
    ((-35, -30, -10), (0.0, 0.2, 0.4), True, "the levels start at -35 dBm, not at -40 dBm"),
    ((-40, -30, -35, -10), (0.0, 0.1, 0.2, 0.4), True, "the levels do not rise"),
    ((-40,), (0.0,), False, "1 levels and 1 gain changes"),
])
def test_crossing_refuses_a_search_it_cannot_judge(levels, deviations, complete, reason):
    with pytest.raises(compression.CompressionError, match=re.escape(reason)):
        compression.crossing(levels, deviations, complete)


# Damaged runs

def damage(case, ac, windows):
    at = index_of(windows, FREQUENCIES[1], -25.0)
    plot = windows[at]
    if case == "missing vector":
        del plot["v(cascode)"]
    elif case == "nan":
        plot["v(out)"] = plot["v(out)"].copy()
        plot["v(out)"][17] = np.nan
    elif case == "moved sample":
        plot["time"] = plot["time"].copy()
        plot["time"][60] += 1e-3 * (plot["time"][1] - plot["time"][0])
    elif case == "part of a period":
        # A whole run that ended off the period, so reached is at the last sample
        for name in plot:
            plot[name] = plot[name][:-STEPS_PER_PERIOD // 2]
        plot["reached"] = np.full(plot["time"].size, plot["time"][-1])
    elif case == "aborted transient":
        plot["reached"] = plot["reached"] - 10e-12
    elif case == "no tone":
        plot["v(out)"] = np.full(plot["time"].size, 1.2)
    elif case == "no -30 dBm window":
        windows[:] = [window for window in windows if window["level_dbm"][0] != -30.0]
    elif case == "no -40 dBm window":
        del windows[index_of(windows, FREQUENCIES[1], -40.0)]
    elif case == "no -10 dBm window":
        windows[:] = [window for window in windows if window["level_dbm"][0] != -10.0]
    elif case == "window twice":
        windows.append(plot)
    elif case == "windows swapped":
        windows[at], windows[at + 1] = windows[at + 1], windows[at]
    elif case == "position repeated":
        windows[at + 1]["level_index"] = plot["level_index"]
    elif case == "more windows than the list":
        windows.insert(at + 6, window_plot(FREQUENCIES[1], -5.0, len(LEVELS)))
    elif case == "list length differs":
        plot["level_count"] = plot["level_count"] + 1
    elif case == "no 2.48 GHz window":
        windows[:] = [window for window in windows if window["frequency_hz"][0] != FREQUENCIES[2]]
    elif case == "no reached":
        del plot["reached"]
    elif case == "unknown frequency":
        plot["frequency_hz"] = np.full(plot["time"].size, 2.46e9)
    elif case == "level label moves":
        plot["level_dbm"] = plot["level_dbm"] + np.linspace(0, 0.01, plot["time"].size)
    elif case == "position label moves":
        plot["level_index"] = plot["level_index"] + np.linspace(0, 0.01, plot["time"].size)
    elif case == "frequency scale":
        windows[0] = {"frequency": windows[0].pop("time"), **windows[0]}
    elif case == "ac point missing":
        ac["frequency"], ac["gain"] = ac["frequency"][:2], ac["gain"][:2]
    elif case == "ac gain nan":
        ac["gain"] = np.array([GAIN, np.nan, GAIN]) + 0j
    return ac, windows


@pytest.mark.parametrize("case, reason", [
    ("missing vector", "no vector cascode"),
    ("nan", "out is not finite at sample 17"),
    ("moved sample", "not uniform and rising"),
    ("part of a period", "not a whole number"),
    ("aborted transient", "the transient at 2.44 GHz and -25 dBm stopped at 7.6293 ns, short of the window"),
    ("no tone", "OUT holds no tone at 2.44 GHz and -25 dBm"),
    ("no -30 dBm window", "the windows at 2.40 GHz are not the first 10 levels of the list in order"),
    ("no -40 dBm window", "the windows at 2.44 GHz are not the first 10 levels of the list in order"),
    ("no -10 dBm window", "the levels stop at -15 dBm with no 1 dB change"),
    ("window twice", "the windows at 2.44 GHz are not the first 12 levels of the list in order"),
    ("windows swapped", "the windows at 2.44 GHz are not the first 11 levels of the list in order"),
    ("position repeated", "the windows at 2.44 GHz are not the first 11 levels of the list in order"),
    ("more windows than the list", "12 windows at 2.44 GHz for a list of 11"),
    ("list length differs", "the windows disagree on the length of the level list"),
    ("no 2.48 GHz window", "no window at 2.48 GHz"),
    ("no reached", "no vector reached"),
    ("unknown frequency", "a window at 2.46 GHz, which the bench does not drive"),
    ("level label moves", "level_dbm is not one constant value"),
    ("position label moves", "level_index is not one constant value"),
    ("frequency scale", "the scale frequency, not time"),
    ("ac point missing", "no single point at 2.48 GHz"),
    ("ac gain nan", "not a finite, positive value"),
])
def test_damaged_run_fails(tmp_path, monkeypatch, capsys, case, reason):
    install(monkeypatch, *damage(case, *bench_plots()))
    code, out, err = main_of(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("compression: ") and reason in err
    assert "Traceback" not in err


@pytest.mark.parametrize("short, passes", [(0.5e-5, True), (2e-5, False)])
def test_reached_time_within_rounding(tmp_path, monkeypatch, capsys, short, passes):
    ac, windows = bench_plots()
    plot = windows[index_of(windows, FREQUENCIES[2], -17.5)]
    plot["reached"] = plot["reached"] * (1 - short)
    install(monkeypatch, ac, windows)
    code, out, err = main_of(tmp_path, capsys)
    if passes:
        assert (code, err) == (0, "")
        assert printed(out)["p1db_dbm"] == "-10.000"
    else:
        assert (code, out) == (1, "")
        assert "the transient at 2.48 GHz and -17.5 dBm stopped at" in err


def test_window_missing_between_the_end_levels_fails(tmp_path, monkeypatch, capsys):
    # Without the -25 dBm window the 1 dB point between -27.5 and -22.5 dBm would be interpolated
    # over one step of 5 dB in place of two of 2.5 dB, so a run short of any level of the deck
    # must fail as one short of -30 dBm does.
    ac, windows = bench_plots({frequency: ramp([(-27.5, 0.0), (-25, -0.2), (-22.5, -3.0)])
                               for frequency in FREQUENCIES})
    del windows[index_of(windows, FREQUENCIES[1], -25.0)]
    install(monkeypatch, ac, windows)
    code, out, err = main_of(tmp_path, capsys)
    assert (code, out) == (1, "")
    assert "the windows at 2.44 GHz are not the first 6 levels of the list in order" in err


def test_missing_raw_files_fail(tmp_path, capsys):
    code, out, err = main_of(tmp_path / "absent", capsys)
    assert (code, out) == (1, "")
    assert "no such run folder" in err

    code, out, err = main_of(tmp_path, capsys)
    assert (code, out) == (1, "")
    assert f"{compression.AC_RAW}: ngspice wrote no raw file" in err


# The kit's card

def card_with(tmp_path, old, new):
    text = CARD.read_text()
    assert old in text
    path = tmp_path / "card.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("model", ["first", "second"])
def test_least_limit_of_both_models(tmp_path, model):
    # The pmos model's 1.2 V limits lie outside the two models and must not count.
    old = "+ VDS_MAX = 1.6 VDB_MAX = 1.6"
    text = CARD.read_text()
    first = text.index(old)
    where = first if model == "first" else text.index(old, first + 1)
    path = tmp_path / "card.lib"
    path.write_text(text[:where] + "+ VDS_MAX = 1.6 VDB_MAX = 1.55" + text[where + len(old):])
    assert compression.least_limit(path) == 1.55
    assert compression.least_limit(CARD) == 1.6


@pytest.mark.parametrize("old, new, reason", [
    ("VDB_MAX = 1.6 ", "", "sets VDB_MAX 0 times"),
    ("VSB_MAX = 1.6", "VSB_MAX = 1..6", "sets VSB_MAX to '1..6'"),
    ("VGS_MAX = 1.6", "VGS_MAX = 1.6V", "sets VGS_MAX 0 times"),
    ("VGD_MAX = 1.6", "VGD_MAX = 0", "sets VGD_MAX to 0, which is no limit"),
    ("VGB_MAX = 1.6", "VGB_MAX = 1.6 VGB_MAX = 1.7", "sets VGB_MAX 2 times"),
    (".model sg13g2_lv_nmos_psp_rf", ".model sg13g2_lv_nmos_rf", "no model sg13g2_lv_nmos_psp_rf"),
])
def test_garbled_card_fails(tmp_path, monkeypatch, capsys, old, new, reason):
    install(monkeypatch, *bench_plots())
    code, out, err = main_of(tmp_path, capsys, card_with(tmp_path, old, new))
    assert (code, out) == (1, "")
    assert reason in err


def test_missing_card_fails(tmp_path, monkeypatch, capsys):
    install(monkeypatch, *bench_plots())
    code, out, err = main_of(tmp_path, capsys, tmp_path / "sg13g2_moslv_parm.lib")
    assert (code, out) == (1, "")
    assert "the kit's model card is missing" in err


def installed_card():
    return spice.kit_folder() / "libs.tech" / "ngspice" / "models" / compression.CARD


def test_vstress_row_holds_the_least_limit_of_the_installed_card():
    rows = tomllib.loads((ROOT / "signoff" / "lna24.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "vstress")
    assert row["figure"] == "compression.vstress_v"
    assert row["max"] == compression.least_limit(installed_card())


# The bench deck

def test_deck_level_list():
    text = DECK.read_text()
    levels = deck_levels(text)
    assert levels[0] == compression.FIRST_LEVEL_DBM == -40
    assert compression.STRESS_LEVEL_DBM in levels and compression.STRESS_LEVEL_DBM == -30
    assert levels[-1] == compression.TOP_LEVEL_DBM == -10
    assert all(np.diff(levels) > 0)

    # A run that stops early must hold a 1 dB change and the -30 dBm window.
    stop_db, stop_from_dbm = deck_stop(text)
    assert stop_db > compression.LIMIT_DB
    assert stop_from_dbm == compression.STRESS_LEVEL_DBM


# Simulations, started together on first use

def cut_deck(folder, levels, model_checks=False):
    """The bench at the given levels, with ngspice's own fourier of each window.

    ngspice's fourier refuses a window that rounding makes shorter than one period of its
    fundamental, and $& hands it only six significant digits of the fundamental. The fundamental
    is therefore a quarter of the tone raised by one part in 1e5, which six digits still hold. Its
    fourth harmonic is then the tone, over all but 1e-5 of the four periods that the script reads."""
    assert len(levels) > 1, "a list of one level is a scalar in ngspice"
    text = DECK.read_text()
    listed = f"compose levels values {' '.join(f'({level:g})' for level in LEVELS)}\n"
    edits = [
        (listed, f"compose levels values {' '.join(f'({level:g})' for level in levels)}\n"),
        ("    linearize\n", "    linearize\n    set nfreqs = 6\n    set fourgridsize = 256\n"
                          "    let fundamental = $frequency / 4 * (1 + 1e-5)\n"
                          "    echo fourier at $frequency $&const.level\n    fourier $&fundamental v(out)\n"),
    ]
    if model_checks:
        edits.append(("\n.control\n", "\n.param SWSOA=1\n\n.control\n"))
    for old, new in edits:
        assert text.count(old) == 1, f"the bench no longer holds {old.strip()!r}"
        text = text.replace(old, new)
    folder.mkdir(parents=True)
    deck = folder / "compression.sp"
    deck.write_text(text)
    return deck


def case_deck(name, folder):
    """A test network with the compression bench's own control section."""
    return network_deck(DECK, NETWORKS / f"{name}.sp", folder)


def run_tile(folder, levels, model_checks=False):
    deck = cut_deck(folder, levels, model_checks)
    run = bench.run(deck, TYPICAL, folder / "run")
    return run, (run / f"compression_{TYPICAL.name}.log").read_text(errors="replace")


def run_cubics(folder):
    runs = {}
    for name in ("cubic", "expanding", "steep"):
        deck = case_deck(name, folder / name)
        spice.run(deck)
        runs[name] = deck.parent
    return runs


def run_floor(folder):
    copy = copy_project(folder / "project", ["cells", "sizing"])
    apply_patch(copy, FLOOR_PATCH)
    cell = folder / "lna24.spice"
    written = subprocess.run([sys.executable, copy / "cells" / "lna24.py", "--out", cell], cwd=copy,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    started = monotonic()
    run = bench.run(DECK, TYPICAL, folder / "run", cells=(*bench.CELLS[:2], cell))
    return cell, run, monotonic() - started


# ngspice keeps a list of one level as a scalar, which the deck cannot index, so each
# run of the model checks holds two levels.
QUIET_LEVELS = (-35.0, -30.0)
LOUD_LEVELS = (-20.0, -17.5)

# The floor case runs the whole bench and takes longest, so it starts first.
RUNS = {
    "floor_run": run_floor,
    "tile_run": lambda folder: run_tile(folder, (-30, -17.5)),
    "checked_quiet_run": lambda folder: run_tile(folder, QUIET_LEVELS, model_checks=True),
    "checked_loud_run": lambda folder: run_tile(folder, LOUD_LEVELS, model_checks=True),
    "cubic_runs": run_cubics,
}


@pytest.fixture(scope="module")
def simulations(request, tmp_path_factory):
    """The runs that the selected tests of this module use, three ngspice processes at a time."""
    wanted = {name for item in request.session.items if item.module is request.module
              for name in item.fixturenames if name in RUNS}
    folder = tmp_path_factory.mktemp("compression")
    with ThreadPoolExecutor(3) as pool:
        yield {name: pool.submit(RUNS[name], folder / name) for name in RUNS if name in wanted}


@pytest.fixture(scope="module")
def floor_run(simulations):
    return simulations["floor_run"].result()


@pytest.fixture(scope="module")
def tile_run(simulations):
    return simulations["tile_run"].result()


@pytest.fixture(scope="module")
def checked_quiet_run(simulations):
    return simulations["checked_quiet_run"].result()


@pytest.fixture(scope="module")
def checked_loud_run(simulations):
    return simulations["checked_loud_run"].result()


@pytest.fixture(scope="module")
def cubic_runs(simulations):
    return simulations["cubic_runs"].result()


# The memoryless cubic

def coefficients(name):
    text = (NETWORKS / f"{name}.sp").read_text()
    found = dict(re.findall(r"^\.param (a[13]) = (\S+)$", text, re.MULTILINE))
    assert set(found) == {"a1", "a3"}, f"{name}.sp sets no a1 and a3"
    return float(found["a1"]), float(found["a3"])


def available_dbm(peak_squared):
    return 10 * math.log10(peak_squared / (2 * compression.SOURCE_OHM) / 1e-3)


def cubic_change(a1, a3):
    """The gain change in dB of the cubic's fundamental, as a function of the level."""
    return lambda level: 20 * math.log10(abs(1 + 0.75 * a3 / a1 * compression.incident_peak(level) ** 2))


@pytest.mark.parametrize("name", ["cubic", "expanding", "steep"])
def test_cubic_against_its_closed_form(cubic_runs, figure, name):
    # The fundamental of a1 v + a3 v^3 for v = A cos is (a1 + 3/4 a3 A^2) A, so its gain is 1 dB
    # off at A^2 = (10^(+-1/20) - 1) / (3/4) |a1 / a3|, 0.145 |a1/a3| falling and 0.163 rising.
    a1, a3 = coefficients(name)
    ratio = abs(a1 / a3)
    expected = available_dbm(abs(10 ** (math.copysign(1, a3) / 20) - 1) / 0.75 * ratio)
    assert min(abs(expected - level) for level in LEVELS) > 0.5, "the case must fall between grid levels"

    # Each frequency stops at the first level from -30 dBm up whose gain change passes the deck's stop.
    change = cubic_change(a1, a3)
    stop = levels_run(change)
    assert len(stop) < len(LEVELS), "the case must stop short of the top level"
    if name == "steep":
        assert abs(change(-32.5)) > STOP_DB and stop[-1] == -30, "the steep case must run on to -30 dBm"
    runs, count = compression.windows(cubic_runs[name])
    assert count == len(LEVELS)
    assert {frequency: [level for level, *_ in run] for frequency, run in runs.items()} == \
        dict.fromkeys(FREQUENCIES, stop)

    found = compression.figures(cubic_runs[name])
    assert compression.small_signal_gains(cubic_runs[name]) == pytest.approx(dict.fromkeys(FREQUENCIES, a1),
                                                                             rel=1e-9)
    for frequency, figures in found.items():
        figure(f"compression: {name} with a1 = {a1:g}, a3 = {a3:g} reads p1db {figures['p1db_dbm']:.3f} dBm at "
               f"{frequency / 1e9:.2f} GHz, against {expected:.3f} dBm, with its levels stopped at {stop[-1]:g} dBm")
        assert not figures["bound"]
        assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.3)
        assert figures["idd_drive_ua"] == pytest.approx(1.2 / 3e3 * 1e6, rel=1e-6)

    # The largest rise is at the last level run
    rise = max(0.0, change(stop[-1]))
    assert compression.worst(found)["expansion_db"] == pytest.approx(rise, abs=0.05)


def test_cubic_stress_is_the_output_peak(cubic_runs):
    # OUT swings about VDD by a1 A + a3 A^3 at -30 dBm, and is the largest voltage of M2.
    a1, a3 = coefficients("cubic")
    peak = compression.incident_peak(-30.0)
    for figures in compression.figures(cubic_runs["cubic"]).values():
        assert figures["vstress"][0] == pytest.approx(1.2 + a1 * peak + a3 * peak ** 3, abs=1e-3)


# The tile at tt_27

def raw_windows(path):
    """Each plot of a binary raw file of real vectors, read without spicelib, by its vector names."""
    data = path.read_bytes()
    found = []
    while data:
        head, marker, data = data.partition(b"Binary:\n")
        assert marker, f"{path.name}: a plot without binary data"
        assert re.search(rb"^Flags: real$", head, re.MULTILINE)
        names = [name.decode() for name in re.findall(rb"^\t\d+\t(\S+)\t", head, re.MULTILINE)]
        points = int(re.search(rb"^No. Points:\s+(\d+)$", head, re.MULTILINE)[1])
        size = 8 * points * len(names)
        values = np.frombuffer(data[:size], dtype="<f8").reshape(points, len(names))
        data = data[size:]
        found.append(dict(zip(names, values.T)))
    return found


def by_hand(plot):
    """The largest magnitude of the six limited voltages of M1 and M2, with the bulks at 0 V."""
    gate, cascode, source = plot["v(gate)"], plot["v(cascode)"], plot["v(source)"]
    out, supply = plot["v(out)"], plot["v(supply_node)"]
    voltages = {
        ("M1", "VGS"): gate - source, ("M1", "VGD"): gate - cascode, ("M1", "VGB"): gate,
        ("M1", "VDS"): cascode - source, ("M1", "VDB"): cascode, ("M1", "VSB"): source,
        ("M2", "VGS"): supply - cascode, ("M2", "VGD"): supply - out, ("M2", "VGB"): supply,
        ("M2", "VDS"): out - cascode, ("M2", "VDB"): out, ("M2", "VSB"): cascode,
    }
    peaks = {key: float(np.max(np.abs(values))) for key, values in voltages.items()}
    largest = max(peaks, key=peaks.get)
    return peaks[largest], *largest


def tile_frequency(value):
    """The bench frequency that a label of the raw file names."""
    found = min(FREQUENCIES, key=lambda frequency: abs(frequency - value))
    assert abs(found - value) <= 1e-6 * found, f"a window at {value / 1e9:.6g} GHz"
    return found


def waves_at(run, frequency, level):
    """The time and waves of one window, as the script reads them."""
    found, _ = compression.windows(run)
    matches = [(time, waves) for at, time, waves in found[frequency] if at == level]
    assert len(matches) == 1, f"no single window at {frequency / 1e9:.2f} GHz and {level:g} dBm"
    return matches[0]


def test_stress_against_the_raw_file(tile_run, figure):
    run, _ = tile_run
    plots = {(tile_frequency(plot["frequency_hz"][0]), float(plot["level_dbm"][0])): plot
             for plot in raw_windows(run / compression.TRAN_RAW)}
    assert sorted(plots) == sorted((frequency, level) for frequency in FREQUENCIES for level in (-30.0, -17.5))
    for (frequency, level), plot in sorted(plots.items()):
        value, device, name = by_hand(plot)
        found = compression.stress(waves_at(run, frequency, level)[1])
        figure(f"compression: at tt_27, {frequency / 1e9:.2f} GHz and {level:g} dBm the raw file gives {name} of "
               f"{device} {value:.4f} V by hand and the script {found[2]} of {found[1]} {found[0]:.4f} V")
        assert found == (pytest.approx(value, abs=1e-9), device, name)
    assert by_hand(plots[(FREQUENCIES[0], -30.0)])[0] < 1.6 < by_hand(plots[(FREQUENCIES[0], -17.5)])[0]


def fourier_by_window(log):
    """ngspice's fourier magnitudes by band frequency and level."""
    return {(tile_frequency(frequency), level): table for (frequency, level), table in fourier_tables(log).items()}


def test_fundamental_against_ngspice_fourier(tile_run, figure):
    run, log = tile_run
    tables = fourier_by_window(log)
    assert sorted(tables) == sorted((frequency, level) for frequency in FREQUENCIES for level in (-30.0, -17.5))
    for (frequency, level), table in sorted(tables.items()):
        harmonic, magnitude = table[4]
        assert harmonic == pytest.approx(frequency, rel=2e-5)
        time, waves = waves_at(run, frequency, level)
        found = compression.spectrum.amplitude(time, waves["out"], frequency)
        difference = 20 * math.log10(found / magnitude)
        figure(f"compression: at tt_27, {frequency / 1e9:.2f} GHz and {level:g} dBm the fundamental of OUT is "
               f"{found:.6f} V, and ngspice's fourier gives {magnitude:.6g} V, {difference:+.5f} dB apart")
        assert abs(difference) <= 0.1


def breaches(log):
    return re.findall(r"PSP\w*103VA: (\w+)=(\S+) has exceeded (\w+)=(\S+)", log)


def test_model_checks_agree_with_the_stress(checked_quiet_run, checked_loud_run, figure):
    # With SWSOA set the kit's model prints each breach of its limits.
    quiet, quiet_log = checked_quiet_run
    loud, loud_log = checked_loud_run
    calm = max(compression.stress(waves_at(quiet, frequency, level)[1])
               for frequency in FREQUENCIES for level in QUIET_LEVELS)
    strained = compression.stress(waves_at(loud, FREQUENCIES[0], LOUD_LEVELS[-1])[1])

    assert breaches(quiet_log) == []
    assert calm[0] < 1.6
    assert strained[0] > 1.6 and strained[1:] == ("M2", "VDB")
    drains = [float(value) for name, value, limit, _ in breaches(loud_log) if (name, limit) == ("Vdb", "Vdb_max")]
    assert drains, "the model reports no Vdb breach at -20 and -17.5 dBm"
    figure(f"compression: with SWSOA=1 at tt_27, -35 and -30 dBm give at most {calm[0]:.3f} V over the band and "
           f"draw no breach, and -20 and -17.5 dBm, where 2.40 GHz reads {strained[0]:.3f} V at -17.5 dBm, draw "
           f"{len(drains)} lines of Vdb breach over the band, up to {max(drains):.3f} V")


# The 1 dB floor

def test_floor_tile_fails_the_p1db_row(floor_run, capsys, figure):
    cell, run, seconds = floor_run
    drawn = (ROOT / "cells" / "lna24.spice").read_text().splitlines()
    assert [line for line in drawn if line not in cell.read_text().splitlines()] == \
        [line for line in drawn if line.startswith("XRLOAD ")]

    assert compression.main(["--folder", str(run)]) == 0
    out = capsys.readouterr().out
    p1db = float(printed(out)["p1db_dbm"])
    row = p1db_row()
    runs, _ = compression.windows(run)
    stops = ", ".join(f"{runs[frequency][-1][0]:g}" for frequency in FREQUENCIES)
    figure(f"compression: {FLOOR_PATCH.name} at tt_27 prints p1db_dbm = {p1db:.3f}, against the row's min of "
           f"{row['min']:g}, with the levels stopped at {stops} dBm over the band, in {seconds:.0f} s")
    assert p1db < -30
    assert p1db < row["min"]
