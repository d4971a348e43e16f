import random

import pytest

from sitvane import characterise
from sitvane.table import Table, TableError, differences

COMMITTED = characterise.default_table()


def damaged(tmp_path, change):
    lines = COMMITTED.read_text().split("\n")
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
