import random

import pytest

from sitvane import characterise
from sitvane.table import CASCODE, Table, TableError, differences, pair

COMMITTED = characterise.default_table()
COMMITTED_CASCODE = characterise.default_cascode_table()


def damaged(tmp_path, change, source=COMMITTED):
    lines = source.read_text().split("\n")
    path = tmp_path / "table.csv"
    path.write_text(change(lines))
    return path


def replace(number, text):
    def change(lines):
        lines[number - 1] = text
        return "\n".join(lines)
    return change


def field(number, column, text):
    def change(lines):
        fields = lines[number - 1].split(",")
        fields[column] = text
        lines[number - 1] = ",".join(fields)
        return "\n".join(lines)
    return change


def scaled(number, column, factor):
    def change(lines):
        fields = lines[number - 1].split(",")
        fields[column] = f"{float(fields[column]) * factor:.6e}"
        lines[number - 1] = ",".join(fields)
        return "\n".join(lines)
    return change


def test_committed_table_reads(figure):
    table = Table(COMMITTED)
    assert table.lengths == characterise.LENGTHS_UM
    assert table.frequencies == characterise.FREQUENCIES_HZ
    assert table.vgs_range == (0.30, 0.90)
    assert table.conditions["kit"] == "ihp-sg13g2" and table.conditions["rfmode"] == "1"
    assert COMMITTED.stat().st_size < 1_000_000
    point = table.at(0.5, 0.13, 2.44e9)
    figure(f"characterise: one finger at VGS = 0.5 V, l = 0.13 um, 2.44 GHz: ID {point.id * 1e6:.2f} uA, "
           f"gm {point.gm * 1e6:.1f} uS, Cgg {point.cgg * 1e15:.2f} fF, Cgd {point.cgd * 1e15:.2f} fF, "
           f"Re(1/Y11) {point.rin:.0f} ohm, fT {point.ft / 1e9:.2f} GHz")


@pytest.mark.parametrize("case, change, words", [
    ("cut inside a line", lambda lines: "\n".join(lines)[:-40], "ends inside a line"),
    ("last rows gone", lambda lines: "\n".join(lines[:-11] + [""]), "l = 1 um at 5.8e+09 Hz has 51 rows"),
    ("block gone", lambda lines: "\n".join(lines[:-62] + [""]), "line 1163: l = 1 um at 5.8e+09 Hz has 0 rows"),
    ("row gone in the middle", lambda lines: "\n".join(lines[:100] + lines[101:]),
     "line 101: l = 0.13 um at 2.44e+09 Hz has 60 rows"),
    ("row twice", lambda lines: "\n".join(lines[:100] + lines[99:]), "line 101: l = 0.13 um at 2.44e+09 Hz has 62 rows"),
    ("garbled number", field(50, 4, "1.2.3e-04"), "line 50: gm_s is not a number"),
    ("empty field", field(51, 7, ""), "line 51: y11_im is not a number"),
    ("not finite", field(52, 24, "nan"), "line 52: sid_a2hz is not a number"),
    ("field missing", lambda lines: "\n".join(lines[:59] + [lines[59].rsplit(",", 1)[0]] + lines[60:]),
     "line 60: 24 fields"),
    ("negative current", field(70, 3, "-1.0e-06"), "line 70: id_a must be positive"),
    ("other header", replace(3, "l_um,vgs_v,freq_hz,id_a"), "line 3: the header"),
    ("not generated", replace(1, "# written by hand"), "line 1: not a table written by sitvane characterise"),
    ("conditions lost", replace(2, "# kit=ihp-sg13g2 device=sg13_lv_nmos"), "line 2: the conditions lack corner"),
    ("other kit", lambda lines: "\n".join(lines[:1] + [lines[1].replace("ihp-sg13g2", "nokit")] + lines[2:]),
     "line 2: the table is of kit 'nokit'"),
    ("header only", lambda lines: "\n".join(lines[:3] + [""]), "has no rows"),
    ("empty", lambda lines: "", "the file is empty"),
])
def test_damaged_table_is_refused(tmp_path, case, change, words):
    path = damaged(tmp_path, change)
    with pytest.raises(TableError) as error:
        Table(path)
    assert str(path) in str(error.value)
    assert words in str(error.value)


def test_random_bytes_are_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_bytes(random.Random(7).randbytes(4000))
    with pytest.raises(TableError, match="table.csv"):
        Table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="no such device table"):
        Table(tmp_path / "absent.csv")


# Staleness, with the 0.5 percent bound
@pytest.mark.parametrize("factor, found", [(1.0049, 0), (1.0051, 1), (0.9951, 0), (0.9949, 1)])
def test_differences_bound(tmp_path, factor, found):
    # line 64 holds the last bias point of l = 0.13 um at 2.40 GHz, far above every column's floor
    changed = Table(damaged(tmp_path, scaled(64, 3, factor)))
    committed = Table(COMMITTED)
    assert len(differences(changed, committed)) == found
    assert len(differences(committed, changed)) == found


def test_differences_need_the_same_grid(tmp_path):
    fewer = Table(damaged(tmp_path, lambda lines: "\n".join(
        lines[:3] + [line for line in lines[3:] if line and line.split(",")[1] != "0.9"] + [""])))
    assert differences(fewer, Table(COMMITTED)) == [
        f"l = {length:g} um, {frequency:g} Hz: the bias points differ"
        for length in characterise.LENGTHS_UM for frequency in characterise.FREQUENCIES_HZ]


# Cascode tables
def test_committed_cascode_table_reads(figure):
    table = Table(COMMITTED_CASCODE, CASCODE)
    finger = Table(COMMITTED)
    assert table.conditions["bias"] == "cascode" and table.conditions["vdd_v"] == "1.2"
    assert (table.lengths, table.frequencies, table.vgs_range) == (finger.lengths, finger.frequencies, finger.vgs_range)
    assert COMMITTED_CASCODE.stat().st_size < 1_000_000
    m1 = finger.at(0.5, 0.13, 2.44e9)
    m2 = table.at(0.5, 0.13, 2.44e9)
    figure(f"characterise: at VGS = 0.5 V of M1, l = 0.13 um, 2.44 GHz, M2 on the cascode node has gds "
           f"{m2.gds * 1e6:.2f} uS and Re(Yss) {m2.yss.real * 1e6:.1f} uS a finger, where the finger table has "
           f"{m1.gds * 1e6:.2f} and {m1.yss.real * 1e6:.1f} uS")


@pytest.mark.parametrize("path, bias, words", [
    (COMMITTED, CASCODE, "a table of bias 'finger' where one of bias 'cascode' is read"),
    (COMMITTED_CASCODE, "finger", "a table of bias 'cascode' where one of bias 'finger' is read"),
])
def test_table_of_the_other_bias_is_refused(path, bias, words):
    with pytest.raises(TableError, match=words) as error:
        Table(path, bias)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("case, change, words", [
    ("cut inside a line", lambda lines: "\n".join(lines)[:-40], "ends inside a line"),
    ("row gone", lambda lines: "\n".join(lines[:100] + lines[101:]), "line 101: l = 0.13 um at 2.44e+09 Hz has 60 rows"),
    ("supply lost", lambda lines: "\n".join(lines[:1] + [lines[1].replace(" vdd_v=1.2", "")] + lines[2:]),
     "line 2: the conditions lack vdd_v"),
    ("bias lost", lambda lines: "\n".join(lines[:1] + [lines[1].replace(" bias=cascode", "")] + lines[2:]),
     "line 2: the conditions lack bias"),
    ("garbled number", field(60, 5, "x"), "line 60: gds_s is not a number"),
])
def test_damaged_cascode_table_is_refused(tmp_path, case, change, words):
    path = damaged(tmp_path, change, COMMITTED_CASCODE)
    with pytest.raises(TableError, match=words.replace("+", r"\+")) as error:
        Table(path, CASCODE)
    assert str(path) in str(error.value)


def test_missing_cascode_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="absent.csv: no such cascode table"):
        Table(tmp_path / "absent.csv", CASCODE)


def test_pair_takes_m2_from_the_cascode_table():
    paired = characterise.load()
    assert paired.cascode.path == COMMITTED_CASCODE and Table(COMMITTED).cascode is None


@pytest.mark.parametrize("finger, cascode, words", [
    (characterise.default_table(), characterise.default_cascode_table("ss", 85), "corner is ss, where"),
    (characterise.default_table(), characterise.default_cascode_table("tt", 85), "temp_c is 85, where"),
    (characterise.default_table("tt", 85), COMMITTED_CASCODE, "temp_c is 27, where"),
])
def test_pair_of_other_corners_is_refused(finger, cascode, words):
    with pytest.raises(TableError, match=words):
        pair(Table(finger), Table(cascode, CASCODE))


def test_pair_with_another_grid_is_refused(tmp_path):
    fewer = Table(damaged(tmp_path, lambda lines: "\n".join(
        lines[:3] + [line for line in lines[3:] if line and line.split(",")[1] != "0.9"] + [""]), COMMITTED_CASCODE),
        CASCODE)
    with pytest.raises(TableError, match="the lengths, frequencies or bias points differ"):
        pair(Table(COMMITTED), fewer)


def test_pair_in_the_wrong_order_is_refused():
    with pytest.raises(TableError, match="a finger table and a cascode table are paired"):
        pair(Table(COMMITTED_CASCODE, CASCODE), Table(COMMITTED))
