import pytest

from conftest import CASES
from sitvane import sizing


def test_default_is_the_starting_point():
    core = sizing.read()
    assert (core.m1.fingers, core.m2.fingers) == (24, 24)
    assert core.m1.width_um == pytest.approx(48.0)
    assert core.m1.length_um == pytest.approx(0.13)


def test_smallest_finger_is_accepted():
    core = sizing.read(CASES / "sizing" / "smallest.toml")
    assert core.m1.finger_width_um == pytest.approx(0.15)


@pytest.mark.parametrize("case, words", [
    ("short_gate", "smallest finger"),
    ("narrow_finger", "smallest finger"),
    ("off_grid", "grid"),
    ("no_fingers", "fingers"),
    ("no_m2", "missing table"),
    ("garbled", "line 1"),
])
def test_bad_sizing_is_refused(case, words):
    with pytest.raises(sizing.SizingError) as error:
        sizing.read(CASES / "sizing" / f"{case}.toml")
    assert f"{case}.toml" in str(error.value)
    assert words in str(error.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.read(tmp_path / "absent.toml")
