import re

import numpy as np
import pytest
import skrf

from conftest import ROOT, load_script
from sitvane import bench, spice

SCRIPT = ROOT / "benches" / "lna24" / "sparams.py"
VIEW = ROOT / "views" / "lna24_schematic.s2p"
CENTRE_HZ = 2.44e9


sparams = load_script(SCRIPT)


@pytest.fixture(scope="module")
def without_s21(tmp_path_factory):
    """A run of the sparam bench whose raw file lacks s_2_1."""
    folder = tmp_path_factory.mktemp("without_s21")
    deck = folder / "sparam.sp"
    text = (ROOT / "benches" / "lna24" / "sparam.sp").read_text()
    deck.write_text(re.sub(r"(?im)^write sparam_band\.raw .*$", "write sparam_band.raw S_1_1 S_1_2 S_2_2", text))
    return bench.run(deck, sparams.corner(), folder / "run", sweep=sparams.SWEEP)


def test_committed_view_is_current(tmp_path):
    built = tmp_path / "lna24_schematic.s2p"
    assert sparams.main(["--no-plots", "--out", str(built), "--runs", str(tmp_path / "runs")]) == 0
    assert built.read_text() == VIEW.read_text(), "views/lna24_schematic.s2p is stale: run make sparams"


def test_view_matches_a_run_at_the_centre(tmp_path, figure):
    view = skrf.Network(str(VIEW))
    index = int(np.argmin(np.abs(view.f - CENTRE_HZ)))
    assert view.f[index] == pytest.approx(CENTRE_HZ)
    from_view = view.s_db[index, 0, 0]

    folder = bench.run(sparams.HERE / "sparam.sp", sparams.corner(), tmp_path / "run",
                       sweep=(1, CENTRE_HZ, CENTRE_HZ))
    raw = folder / "sparam_band.raw"
    from_run = 20 * np.log10(abs(spice.vector(spice.only_plot(raw), "s_1_1", raw)[0]))

    figure(f"S11 at 2.44 GHz: {from_view:.3f} dB in the view, {from_run:.3f} dB in a run of its own")
    assert from_view == pytest.approx(from_run, abs=0.01)


def test_reading_fails_without_s21(without_s21, tmp_path):
    with pytest.raises(spice.SpiceError, match="no vector s_2_1"):
        sparams.read_sparameters(without_s21)
    with pytest.raises(sparams.SparamsError, match="no such run folder"):
        sparams.read_sparameters(tmp_path / "missing")


def test_command_fails_without_s21(without_s21, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sparams.bench, "run", lambda *arguments, **options: without_s21)
    out = tmp_path / "lna24_schematic.s2p"

    assert sparams.main(["--no-plots", "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    message = capsys.readouterr().err
    assert message.startswith("sparams: ") and "no vector s_2_1" in message
    assert len(message.splitlines()) == 1
    assert not out.exists() and not list(tmp_path.glob("*.partial"))


@pytest.mark.parametrize("offset_hz, points, fails", [(0.0, 301, False), (10.0, 301, True), (0.0, 300, True)],
                         ids=["the sweep", "10 Hz off", "one point short"])
def test_frequencies_must_be_the_sweep(offset_hz, points, fails):
    start, stop = sparams.SWEEP[1:]
    plot = {"frequency": np.linspace(start, stop, points) + offset_hz}
    if fails:
        with pytest.raises(sparams.SparamsError, match="not the sweep's"):
            sparams.frequencies(plot, "run.raw", sparams.SWEEP)
    else:
        assert np.array_equal(sparams.frequencies(plot, "run.raw", sparams.SWEEP), sparams.grid())


@pytest.mark.parametrize("factor, fails", [([1.0, 2.0], False), ([0.999, 2.0], True), ([2.0, 0.999], True),
                                           ([1.0 + 0.1j, 2.0], True)])
def test_noise_factor_must_be_real_and_one_or_more(factor, fails):
    if fails:
        with pytest.raises(sparams.SparamsError, match="real noise factor of 1 or more"):
            sparams.decibels("run.raw", factor)
    else:
        assert sparams.decibels("run.raw", factor) == pytest.approx([0.0, 10 * np.log10(2.0)])
