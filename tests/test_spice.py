import random

import pytest

from sitvane import spice

DECK = """* two resistors
V1 top 0 dc 1
R1 top middle 1k
R2 middle 0 3k
.control
op
let share = v(middle) / v(top)
write share.raw share
.endc
.end
"""


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("divider") / "run")
    (folder / "divider.sp").write_text(DECK)
    spice.run(folder / "divider.sp")
    return (folder / "share.raw").read_bytes()


def test_divider_reads(divider, tmp_path):
    path = tmp_path / "share.raw"
    path.write_bytes(divider)
    assert spice.read(path)["share"][0].real == pytest.approx(0.75, rel=1e-9)


def test_run_folder_holds_the_logs(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    (folder / "divider.sp").write_text(DECK)
    spice.run(folder / "divider.sp")
    assert sorted(path.name for path in folder.iterdir()) == [
        ".spiceinit", "divider.exe.log", "divider.log", "divider.sp", "share.raw"]


@pytest.mark.parametrize("cut", [5, 40, 150])
def test_truncated_raw_is_refused(divider, tmp_path, cut):
    path = tmp_path / "share.raw"
    path.write_bytes(divider[:-cut])
    with pytest.raises(spice.SpiceError, match="share.raw"):
        spice.read(path)


def test_random_raw_is_refused(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(random.Random(3).randbytes(3000))
    with pytest.raises(spice.SpiceError, match="unreadable raw file"):
        spice.read(path)


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice wrote no raw file"):
        spice.read(tmp_path / "absent.raw")


def test_error_in_the_deck_fails_the_run(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    deck = folder / "broken.sp"
    deck.write_text(DECK.replace("let share = v(middle) / v(top)", "let share = v(nowhere) / v(top)"))
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(deck)


def test_missing_model_fails_the_run(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    deck = folder / "broken.sp"
    deck.write_text("* no such corner\n.lib cornerMOSlv.lib mos_nocorner\n" + DECK.split("\n", 1)[1])
    with pytest.raises(spice.SpiceError):
        spice.run(deck)


def test_results_under_the_deck_name_are_refused(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    (folder / "share.sp").write_text(DECK)
    with pytest.raises(spice.SpiceError, match="would be overwritten"):
        spice.run(folder / "share.sp")


def test_other_kit_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="'nokit' is not supported"):
        spice.prepare(tmp_path / "run", kit="nokit")


# Frequency scales

def test_frequency_scale_returns_the_real_part():
    scale = spice.frequency_scale([1e9 + 0j, 2e9 + 0j])
    assert scale.dtype.kind == "f" and list(scale) == [1e9, 2e9]


@pytest.mark.parametrize("scale, reason", [
    ([1e9 + 1j, 2e9], "has an imaginary part"),
    ([1e9], "1 points, too few"),
    ([1e9, float("nan")], "not finite and positive"),
    ([0.0, 1e9], "not finite and positive"),
    ([-1e9, 1e9], "not finite and positive"),
    ([1e9, 2e9, 2e9], "does not increase after point 1"),
    ([1e9, 3e9, 2e9], "does not increase after point 1"),
])
def test_damaged_frequency_scale_refused(scale, reason):
    with pytest.raises(spice.SpiceError, match=reason):
        spice.frequency_scale(scale)
