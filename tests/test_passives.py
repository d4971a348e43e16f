import math
import re
import shutil

import pytest

from conftest import CASES
from sitvane import cli, passives, spice
from sitvane.passives import Passives, PassivesError

DECK = CASES / "passives" / "second_simulation.sp"
MODELS = spice.kit_folder() / "libs.tech" / "ngspice" / "models"
INSTANCE = re.compile(r"^X(\w+) .* (rppd|rhigh|rsil|cap_cmim) w=([\d.]+)u l=([\d.]+)u$", re.MULTILINE)


@pytest.fixture(scope="module")
def table():
    return Passives()


def section(path, start, end, name):
    """The text between a kit file's opening and closing line of one named block."""
    found = re.search(rf"^\s*\{start}\s+{name}\b.*?$(.*?)^\s*\{end}\s+{name}\b", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert found, f"{path}: no block {name}"
    return found.group(1)


def parameter(text, name, path):
    found = re.search(rf"\b{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text, re.IGNORECASE)
    assert found, f"{path}: no value for {name}"
    return float(found.group(1))


def sheet(device, corner):
    path = MODELS / "cornerRES.lib"
    return parameter(section(path, ".lib", ".endl", f"res_{corner}"), f"rsh_{device}", path)


def effective_width(device, width_um):
    """The kit's sheet value holds per square of effective width. The subcircuit moves
    the drawn width by its weff term in metres and the model moves it again by xw in um,
    so we read both rather than compare against the bare sheet value."""
    path = MODELS / "resistors_mod.lib"
    text = section(path, ".subckt", ".ends", device)
    found = re.search(r"\bweff\s*=\s*w\s*([-+]\s*[\d.]+e-6)\b", text)
    assert found, f"{path}: no weff for {device}"
    return width_um + float(found.group(1).replace(" ", "")) * 1e6 + parameter(text, "xw", path)


# Second simulation

def test_second_simulation(table, tmp_path, figure):
    folder = spice.prepare(tmp_path / "run")
    shutil.copy(DECK, folder / DECK.name)
    spice.run(folder / DECK.name)
    vectors = {**spice.read(folder / "resistors.raw"), **spice.read(folder / "capacitor.raw")}

    instances = INSTANCE.findall(DECK.read_text())
    assert sorted(device for _, device, _, _ in instances) == ["cap_cmim", "rhigh", "rppd"]
    for name, device, width, length in instances:
        width, length = float(width), float(length)
        if device == passives.CAPACITOR:
            assert width == length and length not in passives.CAPACITOR_SIDES_UM
            found = table.capacitance(length)
            measured = vectors[f"{name}_farads"][0].real
            figure(f"passives: {device} {length:g} um square is {found * 1e15:.3f} fF from the table, "
                   f"{measured * 1e15:.3f} fF in ngspice")
        else:
            assert length not in passives.RESISTOR_LENGTHS_UM
            found = table.ohms(device, width, length)
            measured = vectors[f"{name}_ohms"][0].real
            figure(f"passives: {device} {width:g} by {length:g} um is {found:.2f} ohm from the table, "
                   f"{measured:.2f} ohm in ngspice")
        assert found == pytest.approx(measured, rel=0.005), device


# Hand calculation

@pytest.mark.parametrize("device", ["rppd", "rhigh"])
def test_sheet_value_from_the_corner_file(table, device):
    for width in passives.RESISTOR_WIDTHS_UM[device]:
        expected = sheet(device, "typ") * width / effective_width(device, width)
        found = table.row(device, width, "typ", 27)["ohm_per_square"]
        assert found == pytest.approx(expected, rel=0.02), width


def test_wide_rppd_keeps_the_bare_sheet_value(table):
    assert table.row("rppd", 1.0, "typ", 27)["ohm_per_square"] == pytest.approx(sheet("rppd", "typ"), rel=0.02)


@pytest.mark.parametrize("device", list(passives.RESISTOR_WIDTHS_UM))
def test_corners_on_their_side_of_typ(table, device):
    typical = sheet(device, "typ")
    for corner in ("wcs", "bcs"):
        side = math.copysign(1, sheet(device, corner) - typical)
        for width in passives.RESISTOR_WIDTHS_UM[device]:
            for temp in passives.TEMPERATURES_C:
                found = table.row(device, width, corner, temp)["ohm_per_square"]
                middle = table.row(device, width, "typ", temp)["ohm_per_square"]
                assert math.copysign(1, found - middle) == side, (corner, width, temp)


# Committed table is current

def test_committed_table_is_current(table, tmp_path):
    row = passives.measure("rppd", 1.0, "typ", 27, tmp_path / "run")
    committed = table.row("rppd", 1.0, "typ", 27)
    for name in passives.RESISTOR_VALUES:
        assert row[name] == pytest.approx(committed[name], rel=0.001), name


# Length and resistance

@pytest.mark.parametrize("device, width", [(device, width) for device, widths in passives.RESISTOR_WIDTHS_UM.items()
                                           for width in widths])
def test_length_and_ohms_are_inverses(table, device, width):
    for length in (0.5, 7.305, 123.45, 2000.0):
        assert table.length_um(device, table.ohms(device, width, length), width) == pytest.approx(length, abs=1e-9)
    per_step = table.row(device, width, "typ", 27)["ohm_per_square"] * passives.GRID_UM / width
    for ohms in (500.0, 4321.0, 25e3):
        ohms = min(max(ohms, table.ohms(device, width, 1.0)), table.ohms(device, width, 1999.0))
        assert abs(table.ohms(device, width, table.length_um(device, ohms, width)) - ohms) <= per_step / 2 + 1e-9


def test_length_limits(table):
    values = table.row("rppd", 1.0, "typ", 27)

    def ohms(length):
        return values["ohm_ends"] + values["ohm_per_square"] * length

    assert table.length_um("rppd", ohms(0.5), 1.0) == 0.5
    assert table.length_um("rppd", ohms(2000.0), 1.0) == 2000.0
    for length in (0.495, 2000.005):
        with pytest.raises(PassivesError, match="outside"):
            table.length_um("rppd", ohms(length), 1.0)
        with pytest.raises(PassivesError, match="outside"):
            table.ohms("rppd", 1.0, length)


@pytest.mark.parametrize("ohms, words", [
    (math.nan, "resistance nan is not finite"), (math.inf, "resistance inf is not finite"),
    (-math.inf, "resistance -inf is not finite"), (0.0, "a resistance of 0 ohm is not positive"),
    (-1e3, "a resistance of -1000 ohm is not positive"),
])
def test_bad_resistance_refused(table, ohms, words):
    with pytest.raises(PassivesError, match=words):
        table.length_um("rppd", ohms, 1.0)


@pytest.mark.parametrize("side, words", [
    (math.nan, "side nan is not finite"), (math.inf, "side inf is not finite"),
    (0.0, "a side of 0 um is not positive"), (-10.0, "a side of -10 um is not positive"),
])
def test_bad_side_refused(table, side, words):
    with pytest.raises(PassivesError, match=words):
        table.capacitance(side)


# Damaged files

def replace_field(text, device, width, corner, temp, column, value):
    lines = text.split("\n")
    key = [device, width, corner, temp]
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[:4] == key:
            fields[passives.COLUMNS.index(column)] = value
            lines[index] = ",".join(fields)
            return "\n".join(lines), index + 1
    raise AssertionError(f"no row {key}")


def damaged(text, case):
    """The damaged text and the line that the refusal must name, or None for no line."""
    lines = text.split("\n")
    if case == "empty":
        return "", None
    if case == "truncated mid-row":
        middle = len(lines) // 2
        return "\n".join(lines[:middle]) + "\n" + lines[middle][:len(lines[middle]) // 2], middle + 1
    if case == "truncated in the last number":
        return text.rstrip("\n")[:-3], len(lines) - 1
    if case == "garbled number":
        return replace_field(text, "rppd", "1", "typ", "27", "ohm_per_square", "256.9l7")
    if case in ("nan", "inf"):
        return replace_field(text, "rhigh", "0.5", "wcs", "85", "ohm_ends", case)
    if case == "negative":
        return replace_field(text, "cap_cmim", "", "bcs", "-40", "f_per_um2", "-1.35e-15")
    if case == "wrong header":
        return text.replace("ohm_per_square,ohm_ends", "ohm_ends,ohm_per_square", 1), 2
    if case == "no generator line":
        return "\n".join(lines[1:]), 1
    if case == "missing corner":
        kept = [line for line in lines if line.split(",")[2:3] != ["bcs"]]
        return "\n".join(kept), len(kept) - 1
    if case == "repeated row":
        return text + lines[2] + "\n", len(lines)
    raise AssertionError(case)


DAMAGE = ["empty", "truncated mid-row", "truncated in the last number", "garbled number", "nan", "inf", "negative",
          "wrong header", "no generator line", "missing corner", "repeated row"]


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_file_refused(tmp_path, case):
    text, line = damaged(passives.DEFAULT.read_text(), case)
    path = tmp_path / "passives.csv"
    path.write_text(text)
    with pytest.raises(PassivesError) as refusal:
        Passives(path)
    where = str(path) if line is None else f"{path}:{line}:"
    assert where in str(refusal.value)


def test_missing_file_refused(tmp_path):
    with pytest.raises(PassivesError, match="no such passives table"):
        Passives(tmp_path / "passives.csv")


# Outside the table

@pytest.mark.parametrize("call, message", [
    (lambda table: table.ohms("rpoly", 1.0, 10.0), "rpoly"),
    (lambda table: table.ohms("rppd", 0.7, 10.0), "not 0.7"),
    (lambda table: table.ohms("rppd", 1.0, 10.0, corner="tt"), "corner 'tt'"),
    (lambda table: table.ohms("rppd", 1.0, 10.0, temp=50), "50 C"),
    (lambda table: table.length_um("cap_cmim", 1e3, 1.0), "not a resistor"),
    (lambda table: table.capacitance(10.0, temp=125), "125 C"),
])
def test_outside_the_table_refused(table, call, message):
    with pytest.raises(PassivesError, match=message):
        call(table)


def test_unknown_device_not_simulated(tmp_path):
    with pytest.raises(PassivesError, match="rpoly"):
        passives.measure("rpoly", 1.0, "typ", 27, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_wrong_kit_refused(tmp_path, capsys):
    with pytest.raises(spice.SpiceError, match="nokit"):
        passives.measure("rppd", 1.0, "typ", 27, tmp_path / "run", kit="nokit")
    out = tmp_path / "passives.csv"
    assert cli.main(["passives", "--kit", "nokit", "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()
