import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, apply_patch, copy_project, deck_at_corner, load_script, raw_table
from sitvane import bias, spice

SCRIPT = ROOT / "benches" / "lna24" / "settling.py"
DECK = CASES / "settling" / "rc_startup.sp"
STARTUP = ROOT / "benches" / "lna24" / "startup.sp"
CELLS = ROOT / "cells"
PD_PATCH = ROOT / "tests" / "faults" / "pd_tied_off.patch"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")

SUPPLY_OP = 480e-6
TAU = 1e-6
EDGE = 100e-9
RAMP = 1e-9
STEP = 2e-9
WINDOW = 10e-6

# The RC deck: 10k and 100p, PD falling from 100 ns to 101 ns, run to 10.2 us
DECK_TAU = 10e3 * 100e-12
DECK_EDGE = 100.5e-9
DECK_STOP = 10.2e-6
DECK_SUPPLY = 1.2


settling = load_script(SCRIPT)


def waveform(current, edge=EDGE, window=WINDOW):
    """Time, supply and enable of a run whose PD falls over 1 ns centred on the edge.

    The current is a function of the time after the edge. The samples bracket the ramp
    as ngspice's breakpoints do, so the interpolated edge falls on the given instant."""
    before = np.linspace(0, edge - RAMP / 2, round((edge - RAMP / 2) / STEP) + 1)
    after = np.linspace(edge + RAMP / 2, edge + window, round((window - RAMP / 2) / STEP) + 1)
    time = np.concatenate([before, after])
    enable = np.where(time < edge, 1.2, 0.0)
    supply = np.where(time < edge, 0.0, current(np.clip(time - edge, 0, None)))
    return time, supply, enable


def approach(offset, amplitude):
    """A current that decays with TAU towards SUPPLY_OP times (1 + offset)."""
    return lambda after: SUPPLY_OP * (1 + offset + amplitude * np.exp(-after / TAU))


def settle_time(offset, amplitude):
    """When approach(offset, amplitude) enters the band for good."""
    return TAU * math.log(abs(amplitude) / (settling.BAND - abs(offset)))


# Hand calculation

def test_exponential_settle(figure):
    expected = TAU * math.log(1 / 0.02)
    found = settling.t_on(*waveform(approach(0, -1)), SUPPLY_OP)
    figure(f"settling: tau {TAU * 1e6:g} us gives t_on {found * 1e9:.2f} ns, "
           f"tau ln(1/0.02) = {expected * 1e9:.2f} ns")
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("amplitude", [-0.7, 0.5], ids=["rises from below", "overshoots from above"])
def test_both_senses_of_the_band(amplitude):
    found = settling.t_on(*waveform(approach(0, amplitude)), SUPPLY_OP)
    assert found == pytest.approx(settle_time(0, amplitude), rel=1e-3)


def test_late_excursion_counts():
    def current(after):
        return approach(0, -1)(after) + np.where((after >= 5e-6) & (after <= 6e-6), 0.05 * SUPPLY_OP, 0.0)

    found = settling.t_on(*waveform(current), SUPPLY_OP)
    assert found == pytest.approx(6e-6, abs=STEP)


def test_inside_the_band_from_the_edge_is_zero():
    assert settling.t_on(*waveform(approach(0.01, 0)), SUPPLY_OP) == 0.0


@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_just_inside_the_band_at_the_end(offset):
    found = settling.t_on(*waveform(approach(offset, math.copysign(0.5, offset))), SUPPLY_OP)
    assert found == pytest.approx(settle_time(offset, 0.5), rel=1e-3)


@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_just_outside_the_band_at_the_end(offset):
    with pytest.raises(settling.SettlingError, match="did not settle"):
        settling.t_on(*waveform(approach(offset, math.copysign(0.5, offset))), SUPPLY_OP)


def test_measured_against_the_operating_point():
    time, supply, enable = waveform(approach(0.03, -1.03))
    assert settling.t_on(time, supply, enable, supply[-1]) == pytest.approx(TAU * math.log(1 / 0.02), rel=0.01)
    with pytest.raises(settling.SettlingError, match="did not settle"):
        settling.t_on(time, supply, enable, SUPPLY_OP)


@pytest.mark.parametrize("edge", [EDGE, 1.3e-6, 4.7e-6])
def test_t_on_counts_from_the_edge(edge):
    found = settling.t_on(*waveform(approach(0, -1), edge=edge), SUPPLY_OP)
    assert found == pytest.approx(TAU * math.log(1 / 0.02), rel=1e-3)


def test_window_of_ten_us_passes():
    assert settling.t_on(*waveform(approach(0, -1), window=10e-6), SUPPLY_OP) > 0


def test_window_of_nine_point_nine_us_fails():
    with pytest.raises(settling.SettlingError, match="short of the 10 us"):
        settling.t_on(*waveform(approach(0, -1), window=9.9e-6), SUPPLY_OP)


# Refused waveforms

def broken(case):
    time, supply, enable = waveform(approach(0, -1))
    supply_op = SUPPLY_OP
    if case == "no edge":
        enable = np.full_like(enable, 1.2)
    elif case == "enable starts low":
        enable = np.zeros_like(enable)
    elif case == "nan in the current":
        supply[len(supply) // 2] = math.nan
    elif case == "inf in the time":
        time[-1] = math.inf
    elif case == "time runs back":
        time[100], time[101] = time[101], time[100]
    elif case == "zero operating point":
        supply_op = 0.0
    elif case == "negative operating point":
        supply_op = -SUPPLY_OP
    elif case == "nan operating point":
        supply_op = math.nan
    return time, supply, enable, supply_op


@pytest.mark.parametrize("case, words", [
    ("no edge", "enable never falls below half of its starting 1.2 V"),
    ("enable starts low", "enable starts at 0 V, so PD has no falling edge"),
    ("nan in the current", r"supply is not finite at sample \d+ \(nan\)"),
    ("inf in the time", r"time is not finite at sample \d+ \(inf\)"),
    ("time runs back", "time does not increase after sample 100"),
    ("zero operating point", "supply_op is 0 A, but the operating point must draw current"),
    ("negative operating point", "supply_op is -0.00048 A, but the operating point must draw current"),
    ("nan operating point", r"supply_op is not finite at sample 0 \(nan\)"),
])
def test_broken_waveform_refused(case, words):
    with pytest.raises(settling.SettlingError, match=words):
        settling.t_on(*broken(case))


# Power-down before the edge

def powered_down(level, samples=slice(None)):
    """The exponential run with a current of level times SUPPLY_OP on the given samples before the edge."""
    time, supply, enable = waveform(approach(0, -1))
    before = np.flatnonzero(time < EDGE)[samples]
    supply[before] = level * SUPPLY_OP
    return time, supply, enable


@pytest.mark.parametrize("level", [0.0099, -0.0099])
def test_power_down_just_below_the_ratio(level):
    found = settling.t_on(*powered_down(level), SUPPLY_OP)
    assert found == pytest.approx(TAU * math.log(1 / 0.02), rel=0.01)


@pytest.mark.parametrize("level", [0.0101, -0.0101], ids=["drawn", "returned"])
def test_power_down_just_above_the_ratio(level):
    with pytest.raises(settling.SettlingError, match="not below 1 percent of the operating 480.000 uA"):
        settling.t_on(*powered_down(level), SUPPLY_OP)


@pytest.mark.parametrize("sample", [0, -1], ids=["first sample", "last sample before the edge"])
def test_one_sample_of_current_with_pd_high_fails(sample):
    with pytest.raises(settling.SettlingError, match="with PD high the supply draws 9.600 uA"):
        settling.t_on(*powered_down(0.02, slice(sample, None if sample == -1 else sample + 1)), SUPPLY_OP)


def ramp_sample(enable_fraction, level):
    """The exponential run with one sample inside the PD ramp, at a share of the PD start and a current.

    The sample moves the interpolated edge by part of the ramp, so the run is one ramp longer."""
    time, supply, enable = waveform(approach(0, -1), window=WINDOW + RAMP)
    inside = EDGE - RAMP / 4
    index = np.searchsorted(time, inside)
    time = np.insert(time, index, inside)
    supply = np.insert(supply, index, level * SUPPLY_OP)
    enable = np.insert(enable, index, enable_fraction * 1.2)
    return time, supply, enable


# The sample at 0.75 of the start keeps the interpolated edge where it was, 0.6 V being a third of the way down.
def test_current_once_pd_begins_to_fall_passes():
    found = settling.t_on(*ramp_sample(0.75, 0.5), SUPPLY_OP)
    assert found == pytest.approx(TAU * math.log(1 / 0.02), rel=0.01)


@pytest.mark.parametrize("moved, judged", [(1.1e-6, False), (0.9e-6, True)])
def test_ramp_sample_is_judged_only_while_pd_is_steady(moved, judged):
    run = ramp_sample(1 - moved, 0.5)
    if judged:
        with pytest.raises(settling.SettlingError, match="with PD high the supply draws 240.000 uA"):
            settling.t_on(*run, SUPPLY_OP)
    else:
        assert settling.t_on(*run, SUPPLY_OP) > 0


# End to end through ngspice

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("settling") / "run")
    shutil.copy(DECK, folder / DECK.name)
    spice.run(folder / DECK.name)
    return folder


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def test_end_to_end(bench, figure):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(bench)], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert list(found) == ["t_on_ns", "gate_end_v", "gate_op_v", "gate_error_mv"]

    expected = DECK_TAU * math.log(1 / 0.02) * 1e9
    gate_error = -DECK_SUPPLY * math.exp(-(DECK_STOP - DECK_EDGE) / DECK_TAU) * 1e3
    figure(f"settling: RC deck gives t_on {found['t_on_ns']:.3f} ns, tau ln(1/0.02) = {expected:.3f} ns; "
           f"gate error {found['gate_error_mv']:.3f} mV, expected {gate_error:.4f} mV")
    assert found["t_on_ns"] == pytest.approx(expected, rel=0.02)
    assert found["gate_op_v"] == pytest.approx(DECK_SUPPLY, abs=1e-6)
    assert found["gate_error_mv"] == pytest.approx(gate_error, abs=0.002)


def test_folder_from_the_environment(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    assert settling.main([]) == 0
    assert "t_on_ns" in printed(capsys.readouterr().out)


# Damaged inputs


def damage(folder, case):
    transient = folder / settling.TRANSIENT
    if case == "missing operating point":
        (folder / settling.OPERATING_POINT).unlink()
    elif case == "missing transient":
        transient.unlink()
    elif case == "empty transient":
        transient.write_bytes(b"")
    elif case == "text in place of the raw file":
        transient.write_text("t_on_ns = 3912\n")
    elif case == "no supply vector":
        head, _, values = raw_table(transient.read_bytes())
        transient.write_bytes(head.replace(b"\ti(supply)\t", b"\ti(spare)\t") + values.tobytes())
    elif case == "nan in the current":
        head, names, values = raw_table(transient.read_bytes())
        values[len(values) // 2, names.index("i(supply)")] = math.nan
        transient.write_bytes(head + values.tobytes())
    else:
        raise AssertionError(case)


@pytest.mark.parametrize("case, reason", [
    ("missing operating point", "startup_op.raw: ngspice wrote no raw file"),
    ("missing transient", "startup_tran.raw: ngspice wrote no raw file"),
    ("empty transient", "startup_tran.raw: the raw file holds no plot"),
    ("text in place of the raw file", "startup_tran.raw: the raw file holds no plot"),
    ("no supply vector", "startup_tran.raw: no vector supply"),
    ("nan in the current", "startup_tran.raw: supply is not finite"),
])
def test_damaged_input_refused(bench, tmp_path, capsys, case, reason):
    folder = shutil.copytree(bench, tmp_path / "run")
    damage(folder, case)
    assert settling.main(["--folder", str(folder)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("settling: ") and reason in err


def test_missing_folder_fails_the_process(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path / "absent")], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such run folder" in result.stderr


# A tile that ignores PD

def startup_run(folder, bias_cell):
    """The start-up bench of the tile at tt_27 in plain ngspice, with the given bias cell."""
    typical = next(corner for corner in bias.read_corners() if corner.name == "tt_27")
    folder = spice.prepare(folder)
    (folder / "startup.sp").write_text(deck_at_corner(STARTUP, typical, [CELLS / "lna24_core.spice", bias_cell,
                                                                          CELLS / "lna24.spice"]))
    spice.run(folder / "startup.sp")
    return folder


# signoff cannot fail its startup row, which has no limit, when the post script fails, so this
# run of the planted fault stands in for the fault run.
def test_tile_with_pd_tied_off_is_refused(tmp_path, capsys, figure):
    copy = copy_project(tmp_path / "project", ["cells", "sizing"])
    apply_patch(copy, PD_PATCH)
    patched_cell = tmp_path / "lna24_bias.spice"
    written = subprocess.run([sys.executable, copy / "cells" / "lna24_bias.py", "--out", patched_cell],
                             cwd=copy, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr

    # Drawn tile
    drawn = startup_run(tmp_path / "drawn", CELLS / "lna24_bias.spice")
    assert settling.main(["--folder", str(drawn)]) == 0
    assert "t_on_ns" in printed(capsys.readouterr().out)

    # Planted fault
    patched = startup_run(tmp_path / "patched", patched_cell)
    assert settling.main(["--folder", str(patched)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "with PD high the supply draws" in err and "does not start from power-down" in err
    figure(f"settling: {PD_PATCH.name} at tt_27 is refused, {err.strip()}")
