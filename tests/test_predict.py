import dataclasses
import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from sitvane import bias as study
from sitvane import characterise, passives, predict, sizing
from sitvane.predict import Figure, Point, PredictError, Prediction

BAND = predict.FREQUENCIES_HZ
LOW, MIDDLE, HIGH = BAND
DATA = ROOT / "sitvane" / "data"
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sitvane", "predict", *map(str, arguments)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def corner_names(limits=study.LIMITS):
    return [corner.name for corner in study.read_corners(limits)]


def edited(source, target, pattern, replacement):
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matches {count} times in {source}"
    target.write_text(text)
    return target


def copied_tables(tmp_path):
    folder = tmp_path / "data"
    folder.mkdir()
    for path in DATA.glob("*.csv"):
        shutil.copy(path, folder)
    return folder


# Worst over the band

@pytest.mark.parametrize("values, sense, value, index", [
    ((20.5, 21.0, 19.5), "least", 19.5, 2),
    ((20.5, 21.0, 19.5), "greatest", 21.0, 1),
    ((3.1, 2.9, 2.7), "greatest", 3.1, 0),
    ((3.1, 2.9, 2.7), "least", 2.7, 2),
    ((-12.0, -9.5, -14.0), "greatest", -9.5, 1),
    ((-12.0, -9.5, -14.0), "least", -14.0, 2),
])
def test_worst_in_both_orders(values, sense, value, index):
    assert predict.worst(BAND, values, sense) == Figure(value, BAND[index])
    assert predict.worst(BAND, values[::-1], sense) == Figure(value, BAND[len(BAND) - 1 - index])


@pytest.mark.parametrize("values, sense, index", [
    ((2.0, 2.0, 1.0), "greatest", 0),
    ((1.0, 2.0, 2.0), "greatest", 1),
    ((1.0, 1.0, 2.0), "least", 0),
    ((2.0, 1.0, 1.0), "least", 1),
    ((2.5, 2.5, 2.5), "greatest", 0),
    ((2.5, 2.5, 2.5), "least", 0),
])
def test_worst_tie_goes_to_the_first_frequency(values, sense, index):
    assert predict.worst(BAND, values, sense) == Figure(values[index], BAND[index])


@pytest.mark.parametrize("frequencies, values", [
    pytest.param(BAND, None, id="no values"),
    pytest.param(None, (1.0, 2.0, 3.0), id="no frequencies"),
    pytest.param(BAND, (1.0, None, 3.0), id="missing value"),
    pytest.param(BAND, (), id="empty values"),
    pytest.param((), (), id="empty band"),
    pytest.param(BAND, (1.0, math.nan, 3.0), id="nan"),
    pytest.param(BAND, (1.0, 2.0), id="short values"),
    pytest.param(BAND, (1.0, 2.0, 3.0, 4.0), id="long values"),
    pytest.param(BAND[:2], (1.0, 2.0, 3.0), id="short band"),
])
@pytest.mark.parametrize("sense", ("greatest", "least"))
def test_worst_refuses(frequencies, values, sense):
    with pytest.raises(PredictError):
        predict.worst(frequencies, values, sense)


# Worst of a prediction

def point(freq_hz, gain_db, nf_db, s11_db):
    return Point(freq_hz, gain_db, nf_db, s11_db, s11_db, complex(SOURCE_OHM, 0.0), complex(SOURCE_OHM, 0.0))


# Each figure is worst at another frequency, and the best of each is unequal to its worst.
POINTS = (point(LOW, 21.0, 3.0, -12.0), point(MIDDLE, 22.0, 2.5, -10.0), point(HIGH, 20.0, 2.0, -14.0))


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]], ids=["rising", "falling"])
def test_prediction_picks_the_worst(points):
    prediction = Prediction("tt_27", 400e-6, 330e-6, 0.52, points)
    assert prediction.gain == Figure(20.0, HIGH)
    assert prediction.nf == Figure(3.0, LOW)
    assert prediction.s11 == Figure(-10.0, MIDDLE)


# The command

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("predict") / "x.csv"
    return run("--sizing", sizing.DEFAULT, "--out", out), out


def test_command_writes_every_corner(written):
    done, out = written
    assert done.returncode == 0, done.stderr
    names = corner_names()
    printed = [line.split()[0] for line in done.stdout.splitlines() if line.split() and line.split()[0] in names]
    assert printed == names
    assert out.read_text().startswith(predict.GENERATED)
    assert list(predict.read_csv(out)) == names


def test_default_csv_lies_beside_the_sizing(tmp_path):
    shutil.copy(sizing.DEFAULT, tmp_path / "lna24.toml")
    done = run("--sizing", tmp_path / "lna24.toml")
    assert done.returncode == 0, done.stderr
    assert list(predict.read_csv(tmp_path / "lna24_prediction.csv")) == corner_names()


def replaced_cell(lines, text):
    cells = lines[2].split(",")
    cells[4] = text
    return [*lines[:2], ",".join(cells), *lines[3:]]


@pytest.mark.parametrize("damage, words", [
    pytest.param(None, "damaged.csv: no such prediction", id="missing"),
    pytest.param(lambda lines: lines[1:], "damaged.csv:1: not a prediction written by sitvane predict",
                 id="no generator line"),
    pytest.param(lambda lines: [lines[0], lines[1].replace("nf_db", "noise_db"), *lines[2:]],
                 f"the header must be {','.join(predict.COLUMNS)}$", id="wrong header"),
    pytest.param(lambda lines: [*lines[:2], lines[2].rsplit(",", 1)[0], *lines[3:]],
                 f"line 2 has {len(predict.COLUMNS) - 1} fields, not {len(predict.COLUMNS)}", id="short row"),
    pytest.param(lambda lines: replaced_cell(lines, "abc"), "line 2: gain_db is not a finite number",
                 id="not a number"),
    pytest.param(lambda lines: replaced_cell(lines, "nan"), "line 2: gain_db is not a finite number", id="nan"),
    pytest.param(lambda lines: lines[:2], "damaged.csv: no rows", id="empty body"),
    pytest.param(lambda lines: [], "damaged.csv:1: not a prediction written by sitvane predict", id="empty file"),
])
def test_read_csv_refuses(written, tmp_path, damage, words):
    path = tmp_path / "damaged.csv"
    if damage:
        path.write_text("".join(f"{line}\n" for line in damage(written[1].read_text().splitlines())))
    with pytest.raises(PredictError, match=words):
        predict.read_csv(path)


# Refusals of the command

def missing_sizing(tmp_path):
    return ["--sizing", tmp_path / "lna24.toml"]


def sizing_without_lg(tmp_path):
    return ["--sizing", edited(sizing.DEFAULT, tmp_path / "lna24.toml", r"^lg_h = .*\n", "")]


def sizing_without_reference(tmp_path):
    return ["--sizing", edited(sizing.DEFAULT, tmp_path / "lna24.toml", r"^reference_current_a = .*$",
                               "reference_current_a = 0")]


def tables_without_one(tmp_path):
    folder = copied_tables(tmp_path)
    (folder / characterise.default_table("ff", -40).name).unlink()
    return ["--tables", folder]


def table_of_another_corner(tmp_path):
    folder = copied_tables(tmp_path)
    shutil.copy(DATA / characterise.default_table("tt", 27).name, folder / characterise.default_table("ss", 85).name)
    return ["--tables", folder]


def cascode_tables_without_one(tmp_path):
    folder = copied_tables(tmp_path)
    (folder / characterise.default_cascode_table("ss", 85).name).unlink()
    return ["--tables", folder]


def cascode_table_of_another_corner(tmp_path):
    folder = copied_tables(tmp_path)
    shutil.copy(DATA / characterise.default_cascode_table("tt", 27).name,
                folder / characterise.default_cascode_table("ff", 85).name)
    return ["--tables", folder]


def finger_table_as_cascode_table(tmp_path):
    folder = copied_tables(tmp_path)
    shutil.copy(DATA / characterise.default_table("sf", 85).name, folder / characterise.default_cascode_table("sf", 85).name)
    return ["--tables", folder]


def cascode_table_at_another_supply(tmp_path):
    folder = copied_tables(tmp_path)
    name = characterise.default_cascode_table("tt", -40).name
    edited(DATA / name, folder / name, r"vdd_v=1\.2 ", "vdd_v=1.1 ")
    return ["--tables", folder]


def study_without(corner):
    def damage(tmp_path):
        return ["--study", edited(study.CORNERS_TABLE, tmp_path / "bias_corners.csv", rf"^{corner},.*\n", "")]
    return damage


# The kit's cornerMOSlv.lib has a statistical mos_tt_stat, which we never characterise.
def limits_with_untabled_process(tmp_path):
    return ["--limits", edited(study.LIMITS, tmp_path / "lna24.limits.toml",
                               r'(name = "ff_wcs_85"\nprocess = )"ff"', r'\1"tt_stat"')]


@pytest.mark.parametrize("damage, named", [
    pytest.param(missing_sizing, "lna24.toml", id="missing sizing"),
    pytest.param(sizing_without_lg, "lg_h", id="no lg_h"),
    pytest.param(sizing_without_reference, "reference", id="no reference branch"),
    pytest.param(tables_without_one, characterise.default_table("ff", -40).name, id="missing table"),
    pytest.param(table_of_another_corner, "ss_wcs_85", id="table of tt_27 as ss_85"),
    pytest.param(cascode_tables_without_one, "sg13_lv_nmos_cascode_ss_85.csv: no such cascode table",
                 id="missing cascode table"),
    pytest.param(cascode_table_of_another_corner, "sg13_lv_nmos_cascode_ff_85.csv: the table is of tt at 27 C, not of ff_bcs_85",
                 id="cascode table of tt_27 as ff_85"),
    pytest.param(finger_table_as_cascode_table, "a table of bias 'finger' where one of bias 'cascode' is read",
                 id="finger table as cascode table"),
    pytest.param(cascode_table_at_another_supply, "taken at VDD = 1.1 V, not the 1.2 V of tt_m40",
                 id="cascode table at 1.1 V"),
    pytest.param(study_without("ff_bcs_85"), "ff_bcs_85", id="study without ff_bcs_85"),
    pytest.param(study_without("tt_27"), "tt_27", id="study without tt_27"),
    pytest.param(limits_with_untabled_process, "tt_stat", id="process without table"),
])
def test_command_refuses(tmp_path, damage, named):
    out = tmp_path / "x.csv"
    done = run(*damage(tmp_path), "--out", out)
    assert done.returncode == 1, done.stdout
    assert done.stderr.startswith("sitvane predict:") and named in done.stderr, done.stderr
    assert not out.exists()
    assert not out.with_name(out.name + ".partial").exists()


# Bias point

@pytest.fixture(scope="module")
def sized():
    return predict.read_sizing()


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in study.read_corners() if corner.name == study.TYPICAL)


@pytest.fixture(scope="module")
def mirror():
    return study.read_mirrors()[study.TYPICAL]


@pytest.fixture(scope="module")
def sheets():
    return passives.Passives()


@pytest.fixture(scope="module")
def drawn_reference(sized, typical, sheets):
    return sheets.ohms("rppd", sized.reference_width_um, sized.reference_length_um, typical.res, typical.temp)


def test_bias_point_balances_the_mirror(table, sized, typical, mirror, drawn_reference):
    vgs, factor, reference = predict.bias_point(table, sized, mirror, drawn_reference, typical.vdd)
    carried = sized.fingers * table.at(vgs, sized.length_um, MIDDLE).id
    assert carried == pytest.approx(sized.fingers / mirror.m3_fingers * factor * reference, rel=1e-6)
    assert reference == pytest.approx(mirror.reference_at(vgs, typical.vdd, drawn_reference), rel=1e-9)


# The upper edge lies near 3.1 Mohm. We found no lower edge above zero: the header drop, about
# 203 ohm at the study's current, holds the reference near 1.5 mA, which 20 fingers carry at
# VGS = 0.897 V. A short is then the smallest resistance left to refuse.
@pytest.mark.parametrize("resistance, balances", [
    pytest.param(0.0, False, id="short"),
    pytest.param(1.5e6, True, id="below the upper edge"),
    pytest.param(6e6, False, id="past the upper edge"),
])
def test_bias_point_edges(table, sized, typical, mirror, resistance, balances):
    if balances:
        vgs, _, _ = predict.bias_point(table, sized, mirror, resistance, typical.vdd)
        assert table.vgs_range[0] < vgs < table.vgs_range[1]
    else:
        with pytest.raises(PredictError):
            predict.bias_point(table, sized, mirror, resistance, typical.vdd)


# Tile noise and gain by hand

BOLTZMANN = 1.380649e-23

# The table's Y matrix holds transcapacitances that no hybrid-pi carries. They leave the hand
# model about 0.03 dB from the prediction in gain and NF and under 2 ohm in Zin at tt_27, and
# the tolerances sit just above.
TOLERANCE_DB = 0.04
REFLECTION_TOLERANCE = 0.02
LOAD_SHIFT_TOLERANCE_OHM = 0.1


def inductor_impedance(model, inductance, design_hz, freq_hz):
    omega = 2 * math.pi * freq_hz
    series = 2 * math.pi * design_hz * inductance / (model.q0 - model.k * inductance) + 1j * omega * inductance
    return series / (1 + 1j * omega * model.shunt * series)


class Nodes:
    """A nodal admittance matrix over named nodes, with None for ground."""

    def __init__(self, names):
        self.index = {name: number for number, name in enumerate(names)}
        self.matrix = np.zeros((len(names), len(names)), dtype=complex)

    def add(self, row, column, value):
        if row is not None and column is not None:
            self.matrix[self.index[row], self.index[column]] += value

    def branch(self, first, second, admittance):
        self.add(first, first, admittance)
        self.add(second, second, admittance)
        self.add(first, second, -admittance)
        self.add(second, first, -admittance)

    def transconductance(self, drain, source, plus, minus, gm):
        """A current of gm (v(plus) - v(minus)) through the element from drain to source."""
        for row, row_sign in ((drain, 1), (source, -1)):
            for column, column_sign in ((plus, 1), (minus, -1)):
                self.add(row, column, row_sign * column_sign * gm)


@dataclasses.dataclass(frozen=True)
class HybridPi:
    """A transistor of many fingers with its bulk at ground, from the table at one bias and frequency."""
    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    gate_ohm: float
    drain_noise: float
    channel_noise: float

    @classmethod
    def from_table(cls, point, fingers, kelvin):
        # The table took Sid with the gate shorted, so it holds the gate resistance's noise
        # through Y21. The channel alone is what is left once that share is taken out.
        gate_share = 4 * BOLTZMANN * kelvin * point.rin * abs(point.y21) ** 2
        return cls(gm=point.gm * fingers, gmb=(point.yss.real - point.gm - point.gds) * fingers,
                   gds=point.gds * fingers, cgs=point.cgs * fingers, cgd=point.cgd * fingers,
                   cdb=(point.cdd - point.cgd) * fingers, csb=(point.css - point.cgs) * fingers,
                   gate_ohm=point.rin / fingers, drain_noise=point.sid * fingers,
                   channel_noise=(point.sid - gate_share) * fingers)

    def stamp(self, nodes, gate, drain, source, omega):
        jw = 1j * omega
        nodes.branch(gate, source, jw * self.cgs)
        nodes.branch(gate, drain, jw * self.cgd)
        nodes.branch(drain, source, self.gds)
        nodes.branch(drain, None, jw * self.cdb)
        nodes.branch(source, None, jw * self.csb)
        nodes.transconductance(drain, source, gate, source, self.gm)
        nodes.transconductance(drain, source, None, source, self.gmb)


@dataclasses.dataclass(frozen=True)
class HandTile:
    gain_db: float
    noise_factor: float
    output_share: float
    zin: complex

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def reflection(self):
        return abs((self.zin - SOURCE_OHM) / (self.zin + SOURCE_OHM))


def tile_by_hand(device, cascode, parts, model, sized, freq_hz, kelvin, port):
    """Gain from the source EMF to OUT, noise factor and Zin of the tile, with M1 as device and M2 as
    cascode, and with the network analyser's port on OUT or without it."""
    omega = 2 * math.pi * freq_hz
    jw = 1j * omega

    def inductor(inductance):
        return 1 / inductor_impedance(model, inductance, sized.freq_hz, freq_hz)

    # Input network and M1
    nodes = Nodes(("port", "pad", "gate", "inner gate", "source", "cascode", "out"))
    nodes.branch("port", "pad", inductor(sized.lg))
    nodes.branch("pad", None, jw * parts["pad"])
    nodes.branch("pad", "gate", jw * parts["cdc"])
    nodes.branch("gate", None, 1 / parts["rbias"] + jw * parts["gate"])
    nodes.branch("gate", "source", jw * parts["cex"])
    nodes.branch("gate", "inner gate", 1 / device.gate_ohm)
    device.stamp(nodes, "inner gate", "cascode", "source", omega)
    nodes.branch("source", None, inductor(sized.ls))

    # The cascode's gate is grounded as it was in the table, so Sid holds its gate noise whole.
    cascode.stamp(nodes, None, "out", "cascode", omega)

    # Output tank and loads
    nodes.branch("out", None, inductor(sized.lload) + 1 / parts["rload"] + jw * parts["out"])
    if port:
        nodes.branch("out", None, 1 / (SOURCE_OHM + 1 / (jw * predict.PORT_BLOCK_F)))
    zin = np.linalg.inv(nodes.matrix)[nodes.index["port"], nodes.index["port"]]

    # Gain to OUT against the incident wave, vs / 2
    nodes.branch("port", None, 1 / SOURCE_OHM)
    drive = np.zeros(len(nodes.index), dtype=complex)
    drive[nodes.index["port"]] = 1 / SOURCE_OHM
    out = np.linalg.solve(nodes.matrix, drive)[nodes.index["out"]]

    # Noise currents to OUT
    impedance = np.linalg.inv(nodes.matrix)[nodes.index["out"]]

    def to_out(first, second):
        return abs((impedance[nodes.index[first]] if first else 0) - (impedance[nodes.index[second]] if second else 0))

    thermal = 4 * BOLTZMANN * kelvin
    source = 4 * BOLTZMANN * REFERENCE_KELVIN / SOURCE_OHM * to_out("port", None) ** 2
    stage = {
        "lg": thermal * inductor(sized.lg).real * to_out("port", "pad") ** 2,
        "rbias": thermal / parts["rbias"] * to_out("gate", None) ** 2,
        "gate resistance": thermal / device.gate_ohm * to_out("gate", "inner gate") ** 2,
        "ls": thermal * inductor(sized.ls).real * to_out("source", None) ** 2,
        "m1": device.channel_noise * to_out("cascode", "source") ** 2,
        "m2": cascode.drain_noise * to_out("out", "cascode") ** 2,
    }
    output = {
        "rload": thermal / parts["rload"] * to_out("out", None) ** 2,
        "lload": thermal * inductor(sized.lload).real * to_out("out", None) ** 2,
    }
    noise_factor = 1 + (sum(stage.values()) + sum(output.values())) / source
    return HandTile(20 * math.log10(abs(2 * out)), noise_factor, sum(output.values()) / source, complex(zin))


def test_tile_noise_and_gain_by_hand(table, sized, typical, mirror, sheets, network, model, figure):
    result = predict.predict_corner(typical, sized, table, mirror, sheets, network, model)
    kelvin = typical.temp + 273.15

    # Passives at tt_27
    parts = {
        "cex": sheets.capacitance(sized.cex_side_um, typical.cap, typical.temp),
        "cdc": sheets.capacitance(sized.cdc_side_um, typical.cap, typical.temp),
        "rbias": sheets.ohms("rhigh", sized.rbias_width_um, sized.rbias_length_um, typical.res, typical.temp),
        "rload": sheets.ohms("rppd", sized.rload_width_um, sized.rload_length_um, typical.res, typical.temp),
        "pad": network.rfin_pad + network.plate,
        "gate": network.gate + mirror.gate_capacitance,
        "out": network.load + network.out_pad,
    }

    for found in result.points:
        device = HybridPi.from_table(table.at(result.vgs, sized.length_um, found.freq_hz), sized.fingers, kelvin)
        cascode = HybridPi.from_table(table.cascode.at(result.vgs, sized.length_um, found.freq_hz), sized.fingers,
                                      kelvin)
        port = tile_by_hand(device, cascode, parts, model, sized, found.freq_hz, kelvin, port=True)
        use = tile_by_hand(device, cascode, parts, model, sized, found.freq_hz, kelvin, port=False)

        # Gain and noise in use
        assert found.gain_db == pytest.approx(use.gain_db, abs=TOLERANCE_DB)
        assert found.nf_db == pytest.approx(use.nf_db, abs=TOLERANCE_DB)
        stage = use.noise_factor - use.output_share
        doubled = 10 * math.log10((use.noise_factor + use.output_share) / use.noise_factor)
        assert doubled > 0.1

        # We compare the input under both loads by its reflection, since S11 in dB is too steep
        # near its null at mid band.
        assert 10 ** (found.s11_port_db / 20) == pytest.approx(port.reflection, abs=REFLECTION_TOLERANCE)
        assert 10 ** (found.s11_use_db / 20) == pytest.approx(use.reflection, abs=REFLECTION_TOLERANCE)
        assert found.zin_port - found.zin_use == pytest.approx(port.zin - use.zin, abs=LOAD_SHIFT_TOLERANCE_OHM)

        figure(f"predict: tt_27 at {found.freq_hz / 1e9:.2f} GHz, Rload and Lload add {use.output_share:.4f} to a "
               f"stage noise factor of {stage:.4f}; doubling them would move the NF by {doubled:.3f} dB")
        figure(f"predict: tt_27 at {found.freq_hz / 1e9:.2f} GHz, the prediction less the hand model is "
               f"{found.gain_db - use.gain_db:+.4f} dB in gain, {found.nf_db - use.nf_db:+.4f} dB in NF, "
               f"{abs(found.zin_use - use.zin):.2f} ohm in Zin")


# The committed prediction

def test_committed_prediction_is_fresh(written):
    assert predict.DEFAULT.exists(), f"{predict.DEFAULT} is missing; run sitvane predict and commit it"

    # Both files hold six digits, so we compare what was written rather than the floats of a run.
    committed, fresh = predict.read_csv(predict.DEFAULT), predict.read_csv(written[1])
    assert list(fresh) == list(committed)
    for name, row in committed.items():
        for column, value in row.items():
            if column != "corner":
                assert fresh[name][column] == pytest.approx(value, rel=1e-6), f"{name} {column}"


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("m3_fingers = 4", "m3_fingers = 5", 1), "M3 of 5 fingers in the diode bias"),
    (lambda text: text.replace('topology = "diode"', 'topology = "amplifier"', 1), "in the amplifier bias"),
    (lambda text: text.replace("[bias.drawn]\n", "[bias.drawn]\nrsil_length_um = 20.0\nrsil_width_um = 1.0\n", 1),
     "no model of an rsil share"),
    (lambda text: text.replace("m3_fingers = 4", "m3_fingers = 4.0", 1), "needs a whole m3_fingers"),
    (lambda text: text.replace('topology = "diode"\n', "", 1), "needs a whole m3_fingers and a topology"),
])
def test_sizing_of_another_bias_is_refused(tmp_path, edit, words):
    text = sizing.DEFAULT.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "lna24.toml"
    path.write_text(changed)
    with pytest.raises(PredictError, match=words):
        predict.predict(sizing_path=path)


# Bias point that is not strict

def balancing_edge(table, sized, mirror, vdd):
    """The reference resistance at which the mirror balances at the lowest VGS of the table."""
    assert mirror.topology == "diode", "the edge below holds for a diode-connected M3"
    low = table.vgs_range[0]
    lowest = table.at(low, sized.length_um, MIDDLE)
    studied = table.at(mirror.gate_voltage, sized.length_um, MIDDLE)
    factor = float(mirror.factor_at(low, lowest.gds / lowest.id, studied.gds / studied.id))
    return factor / mirror.m3_fingers * (vdd - low) / lowest.id - mirror.header_drop / mirror.reference_current


def unbalanced_message(table, sized):
    low, high = table.vgs_range
    return re.escape(f"{table.path}: no VGS from {low:g} to {high:g} V balances the mirror of {sized.fingers} fingers")


@pytest.mark.parametrize("balanced_first", [True, False], ids=["balanced first", "unbalanced first"])
def test_bias_point_not_strict_leaves_nan_only_where_unbalanced(table, sized, typical, mirror, drawn_reference,
                                                                 balanced_first):
    outside = 1.01 * balancing_edge(table, sized, mirror, typical.vdd)
    resistance = [drawn_reference, outside] if balanced_first else [outside, drawn_reference]
    balanced = 0 if balanced_first else 1
    found = predict.bias_point(table, sized, mirror, np.array(resistance), typical.vdd, strict=False)
    strict = predict.bias_point(table, sized, mirror, drawn_reference, typical.vdd)
    for together, alone in zip(found, strict):
        assert np.isnan(together[1 - balanced])
        assert np.isfinite(together[balanced])
        assert together[balanced] == pytest.approx(float(alone[0]), rel=1e-12)


@pytest.mark.parametrize("share, balances", [(0.99, True), (1.01, False)], ids=["inside", "outside"])
def test_bias_point_one_percent_from_the_edge(table, sized, typical, mirror, share, balances):
    resistance = share * balancing_edge(table, sized, mirror, typical.vdd)
    loose = predict.bias_point(table, sized, mirror, resistance, typical.vdd, strict=False)
    if balances:
        strict = predict.bias_point(table, sized, mirror, resistance, typical.vdd)
        vgs = float(strict[0][0])
        assert table.vgs_range[0] < vgs < table.vgs_range[0] + 0.01
        for value, expected in zip(loose, strict):
            assert float(value[0]) == pytest.approx(float(expected[0]), rel=1e-12)
    else:
        with pytest.raises(PredictError, match=unbalanced_message(table, sized)):
            predict.bias_point(table, sized, mirror, resistance, typical.vdd)
        assert all(np.isnan(value[0]) for value in loose)
