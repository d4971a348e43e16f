import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from sitvane import characterise, cli, spice
from sitvane.bias import BiasError
from sitvane.table import ADMITTANCES, CASCODE, Table, differences

BOLTZMANN = 1.380649e-23
DECKS = CASES / "characterise"
VGS = 0.5
LENGTH = 0.13
FREQUENCY = 2.44e9
BAND_EDGES = (2.40e9, 2.48e9)
FREQUENCIES = (2.40e9, 2.44e9, 2.48e9, 5.8e9)
LENGTHS = (0.13, 0.18, 0.25, 0.5, 1.0)
CORNER_PAIRS = [("tt", 27), ("tt", -40), ("tt", 85), ("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85),
                ("sf", -40), ("sf", 85), ("fs", -40), ("fs", 85)]


@pytest.fixture(scope="module")
def table():
    return characterise.load()


@pytest.fixture(scope="module")
def point(table):
    return table.at(VGS, LENGTH, FREQUENCY)


def simulate(deck, folder):
    folder = spice.prepare(folder)
    shutil.copy(DECKS / deck, folder / deck)
    spice.run(folder / deck)
    return folder


def test_repeated_fingers_add_up(point, tmp_path, figure):
    folder = simulate("repeated_fingers.sp", tmp_path / "run")
    vectors = {**spice.read(folder / "gate_step.raw"), **spice.read(folder / "admittance.raw")}
    drain = vectors["i(drain_repeated)"].real
    gm = (drain[2] - drain[0]) / 0.01
    y11 = complex(vectors["i(y11_repeated)"][0])
    single = complex(vectors["i(y11_single)"][0])

    whole = point.times(24)
    assert gm == pytest.approx(whole.gm, rel=0.02)
    assert y11.real == pytest.approx(whole.y11.real, rel=0.02)
    assert y11.imag == pytest.approx(whole.y11.imag, rel=0.02)

    # One ng=24 instance keeps the gate resistance of a single finger
    assert (1 / single).real > 3 * (1 / y11).real
    figure(f"characterise: 24 fingers give Re(1/Y11) = {(1 / y11).real:.2f} ohm against {whole.rin:.2f} ohm "
           f"from the table, one ng=24 instance {(1 / single).real:.1f} ohm; gm {gm * 1e3:.3f} mS against "
           f"{whole.gm * 1e3:.3f} mS")


def test_ft_against_current_gain(point, tmp_path, figure):
    folder = simulate("second_simulation.sp", tmp_path / "run")
    sweep = spice.plots(folder / "current_gain.raw")[0]
    frequency = sweep["frequency"].real
    gain = sweep["h21"].real
    below = int(np.argmax(gain < 1))
    assert below > 0 and gain[below] < 1, "the current gain never falls to one in the sweep"
    crossing = math.exp(np.interp(0, [math.log(gain[below]), math.log(gain[below - 1])],
                                  [math.log(frequency[below]), math.log(frequency[below - 1])]))

    assert point.ft == pytest.approx(crossing, rel=0.10)
    figure(f"characterise: fT from the table {point.ft / 1e9:.2f} GHz, |h21| = 1 at {crossing / 1e9:.2f} GHz "
           f"({100 * (point.ft / crossing - 1):+.1f} percent)")


def test_small_signal_against_second_simulation(point, tmp_path):
    folder = simulate("second_simulation.sp", tmp_path / "run")
    vectors = {**spice.read(folder / "gate_step.raw"), **spice.read(folder / "drain_step.raw"),
               **spice.read(folder / "admittance.raw")}
    by_gate = vectors["i(drain_vgs)"].real
    by_drain = vectors["i(drain_vds)"].real
    assert by_gate[1] == pytest.approx(point.id, rel=0.001)
    assert (by_gate[2] - by_gate[0]) / 0.01 == pytest.approx(point.gm, rel=0.02)
    assert (by_drain[2] - by_drain[0]) / 0.01 == pytest.approx(point.gds, rel=0.02)

    # A 5 kohm load brings Y12 in through the two-port relation, so a wrong sign or
    # scale of Y12, Y21 or Y22 moves the loaded input admittance well past 2 percent.
    load = 1 / 5e3
    loaded = point.y11 - point.y12 * point.y21 / (point.y22 + load)
    measured = complex(vectors["i(input_loaded)"][0])
    assert measured.real == pytest.approx(loaded.real, rel=0.02)
    assert measured.imag == pytest.approx(loaded.imag, rel=0.02)
    assert point.cgd > 0 and point.cgs > 0

    # Current drive of the drain and the source gives their admittances as voltages
    drain = 1 / complex(vectors["v(drain_impedance)"][0])
    source = 1 / complex(vectors["v(source_impedance)"][0])
    assert point.cdd == pytest.approx(drain.imag / point.omega, rel=0.02)
    assert point.y22.real == pytest.approx(drain.real, rel=0.02)
    assert point.css == pytest.approx(source.imag / point.omega, rel=0.02)
    assert point.yss.real == pytest.approx(source.real, rel=0.02)

    # The same current drives give the cross terms as current over terminal voltage
    gate = 1 / complex(vectors["v(gate_impedance)"][0])
    drain_voltage = complex(vectors["v(drain_voltage)"][0])
    for found, current, voltage in ((point.ygs, "gate_from_source", 1 / source),
                                    (point.yds, "drain_from_source", 1 / source),
                                    (point.ysg, "source_from_gate", 1 / gate),
                                    (point.ysd, "source_from_drain", drain_voltage)):
        measured = complex(vectors[f"i({current})"][0]) / voltage
        assert abs(found - measured) <= 0.02 * abs(measured), current


def test_cascode_table_against_the_stack(tmp_path, figure):
    folder = simulate("cascode_stack.sp", tmp_path / "run")
    operating = spice.read(folder / "stack_op.raw")
    signal = spice.read(folder / "stack_ac.raw")
    node = float(spice.vector(operating, "node", folder)[0].real)
    gds = float(spice.vector(operating, "gds", folder)[0].real)
    drain = float(spice.vector(operating, "drain", folder)[0].real)
    voltage = complex(spice.vector(signal, "node_voltage", folder)[0])
    source = complex(spice.vector(signal, "source_current", folder)[0]) / voltage
    transfer = complex(spice.vector(signal, "drain_current", folder)[0]) / voltage

    row = characterise.load().cascode.at(VGS, LENGTH, FREQUENCY)
    assert 0.5 <= node <= 0.8
    assert row.id == pytest.approx(drain, rel=0.01)
    assert row.gds == pytest.approx(gds, rel=0.01)
    assert abs(row.yss - source) <= 0.01 * abs(source)
    assert abs(row.yds - transfer) <= 0.01 * abs(transfer)
    figure(f"characterise: in the stack at VGS = {VGS} V the cascode node sits at {node:.3f} V, and M2 has gds "
           f"{gds * 1e6:.2f} uS and Yss {source.real * 1e6:.1f}{source.imag * 1e6:+.1f}j uS against {row.gds * 1e6:.2f} "
           f"and {row.yss.real * 1e6:.1f}{row.yss.imag * 1e6:+.1f}j uS in the cascode table")


def test_channel_noise_at_zero_drain_voltage(tmp_path, figure):
    row, = characterise.measure("tt", 27, LENGTH, [VGS], [FREQUENCY], 0.0, tmp_path / "run")
    thermal = 4 * BOLTZMANN * (27 + 273.15) * row["gds_s"]
    assert row["sid_a2hz"] == pytest.approx(thermal, rel=0.10)
    figure(f"characterise: Sid at VDS = 0 is {row['sid_a2hz']:.4e} A2/Hz against 4 k T gds = {thermal:.4e} A2/Hz "
           f"({100 * (row['sid_a2hz'] / thermal - 1):+.1f} percent)")


def test_interpolation_against_direct_run(table, tmp_path, figure):
    vgs = 0.505
    worst = 0
    for row in characterise.measure("tt", 27, LENGTH, [vgs], characterise.FREQUENCIES_HZ, characterise.VDS,
                                    tmp_path / "run"):
        point = table.at(vgs, LENGTH, row["freq_hz"])
        pairs = [(point.id, row["id_a"]), (point.gm, row["gm_s"]), (point.gds, row["gds_s"]),
                 (point.sid, row["sid_a2hz"])]
        pairs += [(getattr(point, name), row[name]) for name in ADMITTANCES]
        for interpolated, direct in pairs:
            assert abs(interpolated - direct) <= 0.02 * abs(direct)
            worst = max(worst, abs(interpolated - direct) / abs(direct))
    figure(f"characterise: interpolation at VGS = {vgs} V is within {100 * worst:.1e} percent of a direct run")


@pytest.mark.parametrize("vgs, length, frequency, words", [
    (0.2999, LENGTH, FREQUENCY, "VGS = 0.2999 V is outside"),
    (0.9001, LENGTH, FREQUENCY, "VGS = 0.9001 V is outside"),
    (VGS, 0.15, FREQUENCY, "l = 0.15 um is not characterised"),
    (VGS, 0.12, FREQUENCY, "l = 0.12 um is not characterised"),
    (VGS, 2.0, FREQUENCY, "l = 2 um is not characterised"),
    (VGS, LENGTH, 2.42e9, "2.42e+09 Hz is not characterised"),
    (VGS, LENGTH, 1e10, "1e+10 Hz is not characterised"),
])
def test_request_outside_the_grid_fails(table, vgs, length, frequency, words):
    with pytest.raises(ValueError, match=words.replace("+", r"\+")):
        table.at(vgs, length, frequency)


@pytest.mark.parametrize("vgs, length, frequency", [
    (0.30, LENGTH, FREQUENCY), (0.90, 1.0, 5.8e9),
    (VGS, LENGTH + 0.9e-6, FREQUENCY), (VGS, LENGTH, FREQUENCY * (1 + 0.9e-9)),
    (VGS, LENGTH, BAND_EDGES[0] * (1 - 0.9e-9)), (VGS, LENGTH, BAND_EDGES[1] * (1 + 0.9e-9)),
])
def test_request_at_the_grid_edge_is_answered(table, vgs, length, frequency):
    assert table.at(vgs, length, frequency).id > 0


@pytest.mark.parametrize("length, frequency", [
    (LENGTH + 1.1e-6, FREQUENCY), (LENGTH, FREQUENCY * (1 + 1.1e-9)),
    (LENGTH, BAND_EDGES[0] * (1 - 1.1e-9)), (LENGTH, BAND_EDGES[1] * (1 + 1.1e-9)),
])
def test_request_just_off_the_grid_fails(table, length, frequency):
    with pytest.raises(ValueError, match="is not characterised"):
        table.at(VGS, length, frequency)


def command(tmp_path, *arguments, environment=None):
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, "-m", "sitvane", "characterise", *arguments, "--out", out,
                           "--runs", tmp_path / "runs"], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, **(environment or {})})
    return done, out


def test_committed_table_is_current(table, tmp_path):
    done, out = command(tmp_path, "--length", str(LENGTH))
    assert done.returncode == 0, done.stderr
    assert "tt_27, finger, l = 0.13 um done" in done.stdout and "tt_27, cascode, l = 0.13 um done" in done.stdout
    fresh = Table(out)
    assert table.frequencies == characterise.FREQUENCIES_HZ == FREQUENCIES
    assert fresh.lengths == (LENGTH,) and fresh.frequencies == table.frequencies
    assert differences(fresh, table) == []

    cascode = Table(characterise.cascode_beside(out), CASCODE)
    assert cascode.path == tmp_path / "table_cascode.csv"
    assert cascode.lengths == (LENGTH,) and cascode.frequencies == table.frequencies
    assert differences(cascode, table.cascode) == []


@pytest.mark.parametrize("arguments, environment, words", [
    (["--kit", "nokit", "--length", "0.13"], {}, "'nokit' is not supported"),
    (["--length", "0.13"], {"PDK_ROOT": "empty"}, "is missing under PDK_ROOT"),
    (["--length", "0.13"], {"PATH": "nothing"}, "ngspice is not on PATH"),
    (["--length", "0.1299"], {}, "outside the model's 0.13 to 10 um"),
    (["--length", "10.001"], {}, "outside the model's 0.13 to 10 um"),
])
def test_refused_run_writes_nothing(tmp_path, arguments, environment, words):
    done, out = command(tmp_path, *arguments,
                        environment={key: str(tmp_path / value) for key, value in environment.items()})
    assert done.returncode == 1
    assert words in done.stderr
    assert not out.exists() and not characterise.cascode_beside(out).exists()


def test_longest_length_is_characterised(tmp_path):
    done, out = command(tmp_path, "--length", "10")
    assert done.returncode == 0, done.stderr
    assert Table(out).lengths == (10.0,)


@pytest.mark.parametrize("arguments", [[], ["characterize"]])
def test_unknown_command_is_refused(arguments):
    done = subprocess.run([sys.executable, "-m", "sitvane", *arguments], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "characterise" in cli.COMMANDS
    assert f"usage: sitvane {{{','.join(cli.COMMANDS)}}}" in done.stderr


def test_unknown_corner_is_refused(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sitvane", "characterise", "--corner", "xx"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "sitvane characterise: error: argument --corner: invalid choice: 'xx'" in done.stderr, done.stderr


# Corner tables
def limits(folder, *corners):
    path = folder / "limits.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = 1.2\ntemp = {temp}\n\n'
                            for name, process, temp in corners))
    return path


def test_corner_pairs_of_the_limits_file():
    assert characterise.corner_pairs() == CORNER_PAIRS
    assert characterise.default_table("ss", -40.0).name == "sg13_lv_nmos_ss_m40.csv"


def test_repeated_pair_gives_one_table(tmp_path):
    path = limits(tmp_path, ("ss_wcs_m40", "ss", -40), ("tt_27", "tt", 27), ("ss_bcs_m40", "ss", -40.0))
    assert characterise.corner_pairs(path) == [("ss", -40), ("tt", 27)]


@pytest.mark.parametrize("text, words", [
    (None, "no such limits file"),
    ("[[corner]\nname = ", "limits.toml: "),
    ('[[spec]]\nname = "gain"\n', "no [[corner]] entries"),
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.2\n', "lacks its name, process, vdd or temp"),
    ('[[corner]]\nname = "xx_27"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\n', "corner xx_27 has process 'xx'"),
])
def test_bad_limits_file_is_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BiasError, match=re.escape(words)):
        characterise.corner_pairs(path)


@pytest.mark.parametrize("process, temp", CORNER_PAIRS)
def test_corner_table_is_committed(process, temp):
    path = characterise.default_table(process, temp)
    found = Table(path)
    corner, label = path.stem.removeprefix(f"{characterise.DEVICE}_").split("_")
    assert (corner, label) == (process, characterise.temperature_label(temp))
    assert found.conditions["corner"] == corner
    assert characterise.temperature_label(float(found.conditions["temp_c"])) == label
    assert found.frequencies == FREQUENCIES
    assert found.lengths == LENGTHS
    assert path.stat().st_size < 1_000_000


@pytest.mark.parametrize("process, temp", CORNER_PAIRS)
def test_cascode_table_is_committed(process, temp):
    path = characterise.default_cascode_table(process, temp)
    assert path.name == f"sg13_lv_nmos_cascode_{process}_{characterise.temperature_label(temp)}.csv"
    found = characterise.load(process, temp)
    assert found.cascode.path == path
    assert found.cascode.conditions["vdd_v"] == "1.2"
    assert path.read_text().startswith("# Generated by sitvane characterise (sitvane/characterise.py): "
                                       "sitvane characterise --all-corners\n")
    assert path.stat().st_size < 1_000_000


def test_supply_of_the_corners(tmp_path):
    assert characterise.supply("tt", 27) == 1.2
    assert characterise.supply("tt", 50) == 1.2
    path = limits(tmp_path, ("ss_wcs_m40", "ss", -40), ("tt_27", "tt", 27))
    path.write_text(path.read_text() + '[[corner]]\nname = "ss_low_m40"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n')
    assert characterise.supply("tt", 27, path) == 1.2
    with pytest.raises(BiasError, match="the corners of ss at -40 C have VDD of 1.08, 1.2 V"):
        characterise.supply("ss", -40, path)
    with pytest.raises(BiasError, match="the corners of tt at 85 C have VDD of 1.08, 1.2 V"):
        characterise.supply("tt", 85, path)


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "ss"], "takes no --corner"),
    (["--temp", "85"], "takes no --temp"),
    (["--out", "table.csv"], "takes no --out"),
    (["--length", "0.13"], "takes no --length"),
    (["--cascode-out", "cascode.csv"], "takes no --cascode-out"),
])
def test_all_corners_refuses_one_table_options(tmp_path, arguments, words):
    tables = [characterise.default_table(*pair) for pair in CORNER_PAIRS]
    tables += [characterise.default_cascode_table(*pair) for pair in CORNER_PAIRS]
    before = [(path.stat().st_mtime_ns, path.stat().st_size) for path in tables]
    done = subprocess.run([sys.executable, "-m", "sitvane", "characterise", "--all-corners", *arguments,
                           "--runs", tmp_path / "runs"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert words in done.stderr
    assert list(tmp_path.iterdir()) == []
    assert [(path.stat().st_mtime_ns, path.stat().st_size) for path in tables] == before
