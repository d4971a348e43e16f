import math
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, load_script, raw_table
from sitvane import bench, bias, sizing, spice

SCRIPT = bench.BENCHES / "band.py"
NETWORKS = CASES / "band"
TILE_BLOCK = "* Tile and its external parts"
CORNERS = {corner.name: corner for corner in bias.read_corners()}
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")

SOURCE_OHM = 50.0
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15
DESIGN_HZ = 2.44e9

# Power loss of the attenuator in tests/cases/band/attenuator.sp
LOSS = 2.0


band = load_script(SCRIPT)


# Test decks

def with_network(deck, network):
    """The bench deck with its tile block, up to the next blank line, replaced by a test network."""
    lines = deck.read_text().splitlines()
    assert TILE_BLOCK in lines, f"{deck.name} has no '{TILE_BLOCK}' block to replace"
    start = lines.index(TILE_BLOCK)
    end = next((index for index in range(start, len(lines)) if not lines[index].strip()), None)
    assert end is not None, f"the tile block of {deck.name} runs to the end of the deck without a blank line"
    lines[start:end] = network.read_text().splitlines()
    return "\n".join(lines) + "\n"


def with_control(deck, control):
    """The deck with its .control block replaced."""
    lines = deck.read_text().splitlines()
    assert ".control" in lines and ".endc" in lines, f"{deck.name} has no .control block"
    start, end = lines.index(".control"), lines.index(".endc")
    lines[start:end + 1] = control.splitlines()
    return "\n".join(lines) + "\n"


def run_network(name, network, folder, corner="tt_27", sweep=None):
    """Run a bench with a test network in place of the tile, without the tile's cells."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(with_network(bench.BENCHES / f"{name}.sp", NETWORKS / f"{network}.sp"))
    return bench.run(deck, CORNERS[corner], folder / corner, sweep, cells=())


def part(network, name):
    """The value of one part of a test network."""
    for line in (NETWORKS / f"{network}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return float(fields[3])
    raise AssertionError(f"{network}.sp has no part {name}")


def test_bench_without_the_tile_block_refused():
    with pytest.raises(AssertionError, match=re.escape(f"startup.sp has no '{TILE_BLOCK}' block")):
        with_network(bench.BENCHES / "startup.sp", NETWORKS / "matched_load.sp")


# Noise figure

def test_attenuator_is_a_matched_tee():
    k = math.sqrt(LOSS)
    series = SOURCE_OHM * (k - 1) / (k + 1)
    shunt = 2 * SOURCE_OHM * k / (k ** 2 - 1)
    assert part("attenuator", "Rseries_in") == pytest.approx(series, rel=1e-12), "input arm is not 50 (K - 1) / (K + 1)"
    assert part("attenuator", "Rseries_out") == pytest.approx(series, rel=1e-12), "output arm is not 50 (K - 1) / (K + 1)"
    assert part("attenuator", "Rshunt") == pytest.approx(shunt, rel=1e-12), "shunt arm is not 100 K / (K^2 - 1)"


@pytest.mark.parametrize("corner", ["tt_27", "tt_85"])
def test_attenuator_noise_figure(tmp_path, figure, corner):
    celsius = CORNERS[corner].temp
    expected = 10 * math.log10(1 + (LOSS - 1) * (celsius + ZERO_CELSIUS) / REFERENCE_KELVIN)
    found = band.figures("noise", run_network("noise", "attenuator", tmp_path, corner))
    figure(f"band: attenuator of loss {LOSS:g} at {corner} reads NF {found['nf_db']:.4f} dB, "
           f"10 log10(1 + (L - 1) T / 290 K) = {expected:.4f} dB")
    assert found["nf_db"] == pytest.approx(expected, abs=0.02), \
        f"NF {found['nf_db']:.4f} dB at {celsius:g} C, where the attenuator at that temperature gives {expected:.4f} dB"


def test_source_held_at_290_kelvin(tmp_path, figure):
    # A source at the circuit temperature of 85 C would read 10 log10(358.15 / 290) = 0.92 dB here.
    corner = CORNERS["tt_85"]
    unheld = 10 * math.log10((corner.temp + ZERO_CELSIUS) / REFERENCE_KELVIN)
    found = band.figures("noise", run_network("noise", "matched_load", tmp_path, corner.name))
    figure(f"band: noiseless matched load at {corner.name} reads NF {found['nf_db']:.4f} dB, "
           f"an unheld source would read {unheld:.2f} dB")
    assert abs(found["nf_db"]) <= 0.02, \
        f"a noiseless load reads NF {found['nf_db']:.3f} dB at {corner.temp:g} C, not 0 dB, so the source is not held at 290 K"


# Worst point in the band

# 5 MHz grid from 2.39 to 2.49 GHz, two steps either side of the band
GRID_HZ = np.linspace(2.39e9, 2.49e9, 21)
RISING = np.linspace(-2.0, 3.0, 21)


@pytest.mark.parametrize("values, end, expected_hz", [
    (RISING, "greatest", 2.48e9), (RISING, "least", 2.40e9),
    (RISING[::-1], "greatest", 2.40e9), (RISING[::-1], "least", 2.48e9),
], ids=["rising greatest", "rising least", "falling greatest", "falling least"])
def test_worst_on_arrays(values, end, expected_hz):
    value, frequency = band.worst(GRID_HZ, values, end)
    index = int(np.argmin(np.abs(GRID_HZ - expected_hz)))
    assert frequency == pytest.approx(expected_hz, abs=1.0), \
        f"the {end} value is picked at {frequency / 1e9:.4f} GHz, not at the band edge {expected_hz / 1e9:.2f} GHz"
    assert value == values[index], f"picked {value}, where the value at {expected_hz / 1e9:.2f} GHz is {values[index]}"


def series_impedance(network, frequency):
    omega = 2 * math.pi * frequency
    if network == "high_pass":
        return 1 / (1j * omega * part(network, "Cseries"))
    if network == "low_pass":
        return 1j * omega * part(network, "Lseries")
    raise AssertionError(f"no hand formula for {network}")


def divider_gain_db(network, frequency):
    """Gain to the incident wave of a series part into a shunt resistor, driven from 50 ohm."""
    shunt = part(network, "Rshunt")
    return 20 * math.log10(abs(2 * shunt / (SOURCE_OHM + series_impedance(network, frequency) + shunt)))


@pytest.mark.parametrize("network, edge_hz", [("high_pass", 2.40e9), ("low_pass", 2.48e9)])
def test_least_gain_at_the_falling_edge(tmp_path, figure, network, edge_hz):
    found = band.figures("gain", run_network("gain", network, tmp_path))
    expected = divider_gain_db(network, edge_hz)
    figure(f"band: {network} reads least gain {found['gain_db']:.4f} dB at {found['gain_freq_ghz']:.4f} GHz, "
           f"hand formula {expected:.4f} dB at {edge_hz / 1e9:.2f} GHz")
    assert found["gain_freq_ghz"] == pytest.approx(edge_hz / 1e9, abs=1e-6), \
        f"the least gain of the {network} is picked at {found['gain_freq_ghz']:.4f} GHz, not {edge_hz / 1e9:.2f} GHz"
    assert found["gain_db"] == pytest.approx(expected, abs=0.01), \
        f"the {network} reads {found['gain_db']:.4f} dB, where the hand formula gives {expected:.4f} dB"


# Printed figures

# A figure just inside its limit must stay inside when printed, and one just outside must stay
# outside, so rounding goes toward the worse end: up for S11, S12 and NF, down for gain and S21.
@pytest.mark.parametrize("value, end, expected", [
    (-8.9996, "greatest", "-8.999"),
    (-9.0004, "greatest", "-9.000"),
    (11.9996, "least", "11.999"),
    (12.0004, "least", "12.000"),
    (-25.0, "greatest", "-25.000"),
    (0.0001, "least", "0.000"),
])
def test_rounding_toward_the_worse_end(value, end, expected):
    assert band.printed(value, 3, end) == expected


# Refused inputs

@pytest.fixture(scope="module")
def matched_gain(tmp_path_factory):
    """A gain run of the matched load, whose gain is 1 over the bench's own sweep."""
    return run_network("gain", "matched_load", tmp_path_factory.mktemp("matched"))



def damage(folder, case):
    raw = folder / "gain_band.raw"
    if case == "missing folder":
        shutil.rmtree(folder)
        return
    if case == "missing raw file":
        raw.unlink()
        return

    head, names, values = raw_table(raw.read_bytes())
    real = 2 * names.index("gain")
    if case == "no gain vector":
        head = head.replace(b"\tgain\t", b"\tspare\t")
    elif case == "nan in the gain":
        values[8, real] = math.nan
    elif case == "zero gain":
        values[8, real:real + 2] = 0.0
    else:
        raise AssertionError(case)
    raw.write_bytes(head + values.tobytes())


@pytest.mark.parametrize("case, reason", [
    ("missing folder", "no such run folder"),
    ("missing raw file", "gain_band.raw: ngspice wrote no raw file"),
    ("no gain vector", "gain_band.raw: no vector gain"),
    ("nan in the gain", "gain_band.raw: gain is not finite at point 8"),
    ("zero gain", "gain_band.raw: gain is zero at point 8"),
])
def test_damaged_input_refused(matched_gain, tmp_path, capsys, case, reason):
    folder = shutil.copytree(matched_gain, tmp_path / "run")
    damage(folder, case)
    assert band.main(["gain", "--folder", str(folder)]) == 1, f"band.py passed a run with {case}"
    out, err = capsys.readouterr()
    assert out == "", f"band.py printed figures for a run with {case}"
    assert err.startswith("band: ") and reason in err, f"for {case} band.py said {err.strip()!r}, not {reason!r}"


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


# Sweeps of 17 points. The short ones start or stop 10 kHz inside the band edge, at the
# finest value that the bench's six significant digits can write.
@pytest.mark.parametrize("start_hz, stop_hz, reason", [
    (2.40e9, 2.48e9, None),
    (2.40e9, 2.48016e9, "a step of 5.010 MHz in the band is coarser than 5 MHz"),
    (2.40e9, 2.47999e9, "does not cover 2.40 to 2.48 GHz"),
    (2.40001e9, 2.48e9, "does not cover 2.40 to 2.48 GHz"),
], ids=["5 MHz to the edge", "5.01 MHz steps", "10 kHz short of the high edge", "10 kHz past the low edge"])
def test_sweep_through_the_command_line(tmp_path, start_hz, stop_hz, reason):
    folder = run_network("gain", "matched_load", tmp_path, sweep=(17, start_hz, stop_hz))
    result = subprocess.run([sys.executable, str(SCRIPT), "gain", "--folder", str(folder)], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if reason is None:
        assert result.returncode == 0, f"band.py refused a 5 MHz sweep that ends on the band edge: {result.stderr}"
        assert printed(result.stdout) == {"gain_db": 0.0, "gain_freq_ghz": 2.4}, \
            f"the matched load printed {result.stdout!r}, not 0 dB at 2.4 GHz"
    else:
        assert result.returncode == 1, f"band.py exited with {result.returncode} for a sweep from {start_hz / 1e9:g} to {stop_hz / 1e9:g} GHz"
        assert result.stdout == "", f"band.py printed {result.stdout!r} for a sweep from {start_hz / 1e9:g} to {stop_hz / 1e9:g} GHz"
        assert result.stderr.startswith("band: ") and reason in result.stderr, \
            f"band.py said {result.stderr.strip()!r}, not {reason!r}"


# The tile against a second simulation

# In ngspice 45 the port source of an ac analysis is its EMF behind its own z0, and its
# current is positive into the source from PORT, so the tile draws -i(Vport1).
PORT_CONTROL = f"""\
.control
ac lin 1 {DESIGN_HZ:g} {DESIGN_HZ:g}
write port_impedance.raw v(PORT) i(Vport1)
.endc"""


def db(value):
    return 20 * math.log10(abs(value))


def test_s11_against_the_input_impedance(tmp_path, figure):
    corner = CORNERS["tt_27"]
    sparam = bench.run(bench.BENCHES / "sparam.sp", corner, tmp_path / "sparam", sweep=(1, DESIGN_HZ, DESIGN_HZ))
    path = sparam / "sparam_band.raw"
    s11 = spice.vector(spice.only_plot(path), "s_1_1", path)[0]

    deck = tmp_path / "sparam_ac.sp"
    deck.write_text(with_control(bench.BENCHES / "sparam.sp", PORT_CONTROL))
    path = bench.run(deck, corner, tmp_path / "ac") / "port_impedance.raw"
    plot = spice.only_plot(path)
    voltage = spice.vector(plot, "v(port)", path)[0]
    current = spice.vector(plot, "i(vport1)", path)[0]
    assert abs(voltage - SOURCE_OHM * current - 1) < 1e-9, \
        f"v(PORT) = {voltage:.6f} V and i(Vport1) = {current:.6e} A are not a 1 V source behind {SOURCE_OHM:g} ohm"

    impedance = voltage / -current
    reflection = (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)
    difference = db(s11) - db(reflection)
    figure(f"band: S11 at {DESIGN_HZ / 1e9:g} GHz, {corner.name}, is {db(s11):.3f} dB from sp and {db(reflection):.3f} dB "
           f"from Zin = {impedance.real:.2f}{impedance.imag:+.2f}j ohm, difference {difference:+.4f} dB")
    assert abs(difference) <= 0.1, \
        f"S11 {db(s11):.3f} dB from sp against {db(reflection):.3f} dB from the ac input impedance"


def test_gain_against_the_sizer(tmp_path, figure):
    corner = CORNERS["tt_27"]
    predicted = tomllib.loads(sizing.DEFAULT.read_text())["prediction"]["voltage_gain_db"]
    path = bench.run(bench.BENCHES / "gain.sp", corner, tmp_path / "gain", sweep=(1, DESIGN_HZ, DESIGN_HZ)) / "gain_band.raw"
    found = db(spice.vector(spice.only_plot(path), "gain", path)[0])
    figure(f"band: gain at {DESIGN_HZ / 1e9:g} GHz, {corner.name}, is {found:.3f} dB against the sizer's "
           f"{predicted:.3f} dB, difference {found - predicted:+.3f} dB")
    assert abs(found - predicted) <= 1.0, f"the gain bench reads {found:.3f} dB, the sizer predicts {predicted:.3f} dB"


# S11 under both loads of OUT

def sparam_plot(port, use):
    """A sparam run on GRID_HZ with the given S11 in dB under the port and in use."""
    flat = np.full(GRID_HZ.size, 0.1 + 0j)
    return {"frequency": GRID_HZ + 0j, "s_1_1": 10 ** (np.asarray(port, dtype=float) / 20) + 0j, "s_2_1": flat,
            "s_1_2": flat, "s_3_3": 10 ** (np.asarray(use, dtype=float) / 20) + 0j}


@pytest.mark.parametrize("swap", [False, True], ids=["use worse", "port worse"])
def test_s11_is_the_worse_load(tmp_path, monkeypatch, swap):
    # In the band the port reading is worst at the high edge, -12.2 dB, and the in-use one at the
    # low edge, 0.4 dB worse
    port = np.linspace(-14.0, -12.0, GRID_HZ.size)
    use = port[::-1] + 0.4
    worse, better = "s11_use", "s11_port"
    if swap:
        port, use = use, port
        worse, better = better, worse
    monkeypatch.setattr(spice, "only_plot", lambda path: sparam_plot(port, use))
    found = band.figures("sparam", tmp_path)
    assert found["s11_db"] == pytest.approx(-11.8, abs=1e-9)
    assert found["s11_freq_ghz"] == pytest.approx(2.40, abs=1e-6)
    assert found[f"{worse}_db"] == found["s11_db"]
    assert found[f"{better}_db"] == pytest.approx(-12.2, abs=1e-9)
    assert found[f"{better}_freq_ghz"] == pytest.approx(2.48, abs=1e-6)


def test_s11_takes_the_worse_load_at_each_frequency(tmp_path, monkeypatch):
    # Each load is worse at one frequency only, where the other stays low
    port = np.full(GRID_HZ.size, -20.0)
    use = np.full(GRID_HZ.size, -20.0)
    port[5], use[12] = -11.0, -11.5
    for first, second in ((port, use), (use, port)):
        monkeypatch.setattr(spice, "only_plot", lambda path: sparam_plot(first, second))
        found = band.figures("sparam", tmp_path)
        assert found["s11_db"] == pytest.approx(-11.0, abs=1e-9)
        assert found["s11_freq_ghz"] == pytest.approx(GRID_HZ[5] / 1e9, abs=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("no in-use vector", "no vector s_3_3"),
    ("short in-use vector", "20 values for 21 frequencies"),
])
def test_damaged_sparam_run_refused(tmp_path, monkeypatch, case, reason):
    plot = sparam_plot(np.full(GRID_HZ.size, -15.0), np.full(GRID_HZ.size, -15.0))
    if case == "no in-use vector":
        del plot["s_3_3"]
    else:
        plot["s_3_3"] = plot["s_3_3"][:-1]
    monkeypatch.setattr(spice, "only_plot", lambda path: plot)
    with pytest.raises((band.BandError, spice.SpiceError), match=reason):
        band.figures("sparam", tmp_path)


def test_loads_of_unequal_length_refused():
    plot = sparam_plot(np.full(GRID_HZ.size, -15.0), np.full(GRID_HZ.size, -15.0))
    plot["s_3_3"] = plot["s_3_3"][:-1]
    with pytest.raises(band.BandError, match="s_1_1 and s_3_3 hold different numbers of points"):
        band.figure_values(plot, "sparam_band.raw", ("s_1_1", "s_3_3"), 20, "greatest")


USE_CONTROL = """.control
ac lin 1 2.44g 2.44g
let port_voltage = v(PORT)
write use_impedance.raw port_voltage
.endc"""


def use_reflection(folder, corner, keep_load=True):
    """S11 in use at 2.44 GHz from the input impedance of an AC run of the gain bench, whose 1 V
    EMF drives the port through 50 ohm, with the 100 fF load left out when asked."""
    text = (bench.BENCHES / "gain.sp").read_text()
    assert "Rsource EMF PORT 50\n" in text, "the gain bench no longer drives the port from EMF through 50 ohm"
    if not keep_load:
        assert "Cload OUT 0 100f\n" in text
        text = text.replace("Cload OUT 0 100f\n", "")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "use.sp"
    deck.write_text(text)
    deck.write_text(with_control(deck, USE_CONTROL))
    run = bench.run(deck, corner, folder / "run")
    voltage = complex(spice.vector(spice.only_plot(run / "use_impedance.raw"), "port_voltage", run)[0])
    zin = SOURCE_OHM * voltage / (1 - voltage)
    return zin, (zin - SOURCE_OHM) / (zin + SOURCE_OHM)


def test_use_reflection_against_the_input_impedance(tmp_path, figure):
    corner = CORNERS["tt_27"]
    run = bench.run(bench.BENCHES / "sparam.sp", corner, tmp_path / "sparam")
    plot = spice.only_plot(run / "sparam_band.raw")
    index = int(np.argmin(np.abs(np.real(plot["frequency"]) - DESIGN_HZ)))
    use, port = complex(plot["s_3_3"][index]), complex(plot["s_1_1"][index])
    zin, expected = use_reflection(tmp_path / "ac", corner)
    _, unloaded = use_reflection(tmp_path / "ac_unloaded", corner, keep_load=False)
    figure(f"band: S11 in use at 2.44 GHz and tt_27 is {use:.4f} from the sparam bench and {expected:.4f} from "
           f"Zin = {zin:.2f} ohm of an AC run; the port reads {port:.4f}, and without the 100 fF load "
           f"{unloaded:.4f}")

    # A swapped port or a missing load would each move the reflection by many times the tolerance
    tolerance = 1e-3
    assert abs(use - expected) < tolerance
    assert abs(port - expected) > 10 * tolerance
    assert abs(unloaded - expected) > 10 * tolerance
