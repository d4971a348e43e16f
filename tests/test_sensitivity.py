import math
import re

import numpy as np
import pytest

from conftest import CASES as CASE_FOLDER
from conftest import ROOT, load_script
from sitvane import bias

SCRIPT = ROOT / "benches" / "lna24" / "sensitivity.py"
CORNERS = {corner.name: corner for corner in bias.read_corners()}


sensitivity = load_script(SCRIPT)


def read(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith(sensitivity.GENERATED), f"{path} does not name its generator"
    header = lines[1].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[2:]]


def test_typical_corner_has_no_other_setting():
    assert [label for label, _ in sensitivity.settings(CORNERS["tt_27"])] == ["as listed"]


def test_each_setting_changes_one_field():
    corner = CORNERS["ss_wcs_m40"]
    found = dict(sensitivity.settings(corner))
    assert list(found) == ["as listed", "process tt", "res typ", "cap typ", "temp 27"]
    for label, changed in found.items():
        differ = [field for field in ("process", "res", "cap", "temp") if getattr(changed, field) != getattr(corner, field)]
        assert len(differ) == (0 if label == "as listed" else 1), f"{label} changes {differ}"
        assert not differ or label.startswith(differ[0])


def test_committed_table_is_reproduced(tmp_path, figure):
    # The committed table names the corners that its sign-off run found worst
    rows = sensitivity.study(sensitivity.table_cases(read(sensitivity.TABLE)), tmp_path / "runs")
    table = tmp_path / "bench_sensitivity.csv"
    sensitivity.write_table(table, rows, "make sensitivity")
    fresh, committed = read(table), read(sensitivity.TABLE)
    assert len(fresh) == len(committed), f"{len(fresh)} rows against {len(committed)} committed"
    for new, old in zip(fresh, committed):
        for column in sensitivity.COLUMNS:
            if column in ("bench", "corner", "setting", "figure"):
                assert new[column] == old[column]
            else:
                assert math.isclose(float(new[column]), float(old[column]), abs_tol=1e-3) or (
                    math.isnan(float(new[column])) and math.isnan(float(old[column]))), \
                    f"{old['bench']} {old['corner']} {old['setting']} {column}: {new[column]} against {old[column]}"
    worst = next(row for row in fresh if row["figure"] == "s11_db" and row["setting"] == "as listed")
    figure(f"sensitivity: s11 at {worst['corner']} {float(worst['worst']):.3f} dB, best match at "
           f"{worst['match_ghz']} GHz")


def test_sweep_without_the_design_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sensitivity, "SWEEP", (61, 2.301e9, 2.601e9))
    with pytest.raises(sensitivity.band.BandError, match="no point at 2.44 GHz"):
        sensitivity.measure("gain", "as listed", CORNERS["tt_27"], tmp_path)


@pytest.mark.parametrize("values, expected_hz", [([-5.0, -12.0, -7.0], 2.39e9), ([-7.0, -12.0, -5.0], 2.39e9),
                                                 ([-12.0, -7.0, -5.0], 2.38e9), ([-5.0, -7.0, -12.0], 2.40e9)])
def test_best_match_is_the_least_s11(values, expected_hz):
    frequency = np.array([2.38e9, 2.39e9, 2.40e9])
    assert sensitivity.best_match(frequency, np.array(values)) == expected_hz


# Worst corners from the sign-off run

VALUES = CASE_FOLDER / "sensitivity" / "values.csv"
CORNER_LIST = list(CORNERS.values())


def test_worst_corners_of_the_run():
    assert sensitivity.worst_cases(VALUES, CORNER_LIST) == [
        ("sparam", "ss_wcs_m40"), ("sparam", "ff_bcs_85"), ("gain", "ss_wcs_m40"), ("noise", "ss_wcs_85"),
        ("sparam", "tt_27"), ("gain", "tt_27"), ("noise", "tt_27")]


def edited(tmp_path, old, new):
    text = VALUES.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("second, third", [("-11.200", "-11.199"), ("-11.300", "-11.301")])
def test_second_worst_s11_in_both_orders(tmp_path, second, third):
    # ff_bcs_85 reads -11.200 dB and ff_wcs_85 -11.300 dB; moving either just past the other swaps them
    path = edited(tmp_path, "s11,ff_wcs_85,-11.300", f"s11,ff_wcs_85,{third}")
    path.write_text(path.read_text().replace("s11,ff_bcs_85,-11.200", f"s11,ff_bcs_85,{second}"))
    expected = "ff_wcs_85" if float(third) > float(second) else "ff_bcs_85"
    assert sensitivity.worst_cases(path, CORNER_LIST)[1] == ("sparam", expected)


@pytest.mark.parametrize("value, expected", [("20.871", "ss_wcs_m40"), ("20.873", "tt_m40")])
def test_least_gain_just_either_side(tmp_path, value, expected):
    # tt_m40 is given 20.872 dB, and ss_wcs_m40 moves a thousandth of a dB to either side of it
    path = edited(tmp_path, "gain,tt_m40,21.950", "gain,tt_m40,20.872")
    path.write_text(path.read_text().replace("gain,ss_wcs_m40,20.872", f"gain,ss_wcs_m40,{value}"))
    assert sensitivity.worst_cases(path, CORNER_LIST)[2] == ("gain", expected)


def test_equal_values_go_to_the_first_listed_corner(tmp_path):
    path = edited(tmp_path, "nf,fs_85,2.700", "nf,fs_85,3.312")
    assert ("noise", "ss_wcs_85") in sensitivity.worst_cases(path, CORNER_LIST)


def test_typical_corner_that_is_worst_is_run_once(tmp_path):
    path = edited(tmp_path, "nf,tt_27,2.500", "nf,tt_27,3.500")
    cases = sensitivity.worst_cases(path, CORNER_LIST)
    assert cases.count(("noise", "tt_27")) == 1 and len(cases) == 6


@pytest.mark.parametrize("old, new, words", [
    ("s11,ss_wcs_85,-15.600,dB,schematic\n", "", "the s11 row has no schematic value at ss_wcs_85"),
    ("gain,fs_m40,21.550", "gain,fs_m40,lots", "gain at fs_m40 is 'lots', not a finite number"),
    ("nf,sf_85,2.660", "nf,sf_85,nan", "nf at sf_85 is 'nan', not a finite number"),
    ("s11,tt_85,-15.800,dB,schematic", "s11,tt_85,-15.800,dB", "has 4 fields against the header's 5"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "the header must name row, where, value"),
])
def test_damaged_values_are_refused(tmp_path, old, new, words):
    path = edited(tmp_path, old, new)
    with pytest.raises(sensitivity.SensitivityError, match=re.escape(words)):
        sensitivity.worst_cases(path, CORNER_LIST)


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(sensitivity.SensitivityError, match="no such sign-off values table"):
        sensitivity.worst_cases(tmp_path / "values.csv", CORNER_LIST)
