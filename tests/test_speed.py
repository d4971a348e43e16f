import re

import pytest

from conftest import ROOT, load_script

speed = load_script(ROOT / "benches" / "lna24" / "speed.py")


@pytest.mark.parametrize("sizing, run", [(0.0, 0.4), (2.5, 0.0), (-2.5, 0.4), (2.5, -1e-9)])
def test_ratio_needs_two_positive_times(sizing, run):
    with pytest.raises(ValueError, match="give no ratio"):
        speed.ratio(sizing, run)


def test_ratio_in_both_orders():
    assert speed.ratio(2.5, 0.5) == pytest.approx(5.0)
    assert speed.ratio(0.5, 2.5) == pytest.approx(0.2)


def test_one_run_solves_the_noise_at_the_design_frequency(tmp_path):
    assert speed.run_seconds(tmp_path) > 0
    log = (tmp_path / "single_tt_27.log").read_text()
    assert re.search(r"^frequency = 2\.440000e\+09$", log, re.MULTILINE)
    found = re.search(r"^inoise_spectrum = (\S+)$", log, re.MULTILINE)
    assert found and float(found[1]) > 0
