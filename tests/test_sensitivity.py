import math

import numpy as np
import pytest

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
    rows = sensitivity.study(tmp_path / "runs")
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
    worst = next(row for row in fresh if row["figure"] == "s11_db" and row["setting"] == "as listed"
                 and row["corner"] == "ss_wcs_m40")
    figure(f"sensitivity: s11 at ss_wcs_m40 {float(worst['worst']):.3f} dB, best match at {worst['match_ghz']} GHz")


def test_sweep_without_the_design_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sensitivity, "SWEEP", (61, 2.301e9, 2.601e9))
    with pytest.raises(sensitivity.band.BandError, match="no point at 2.44 GHz"):
        sensitivity.measure("gain", "as listed", CORNERS["tt_27"], tmp_path)


@pytest.mark.parametrize("values, expected_hz", [([-5.0, -12.0, -7.0], 2.39e9), ([-7.0, -12.0, -5.0], 2.39e9),
                                                 ([-12.0, -7.0, -5.0], 2.38e9), ([-5.0, -7.0, -12.0], 2.40e9)])
def test_best_match_is_the_least_s11(values, expected_hz):
    frequency = np.array([2.38e9, 2.39e9, 2.40e9])
    assert sensitivity.best_match(frequency, np.array(values)) == expected_hz
