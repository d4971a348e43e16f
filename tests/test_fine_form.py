import re

import pytest

from conftest import load_script
from sitvane import bench

fine_form = load_script(bench.BENCHES / "fine_form.py")


# Fine decks

@pytest.mark.parametrize("name", ["compression", "twotone"])
def test_fine_deck_changes_only_its_lines(name):
    short = (bench.BENCHES / f"{name}.sp").read_text()
    fine = fine_form.fine_text(short, name)
    changed = [(old, new) for old, new in zip(short.splitlines(), fine.splitlines()) if old != new]
    assert len(short.splitlines()) == len(fine.splitlines())
    assert len(changed) == len(fine_form.FINE[name])


def test_fine_compression_halves_the_step_and_doubles_settling_and_window():
    fine = fine_form.fine_text((bench.BENCHES / "compression.sp").read_text(), "compression")
    assert re.search(r"^\s*let step = 1 / \(128 \* \$frequency\)$", fine, re.MULTILINE)
    assert re.search(r"^\s*let start = 12n$", fine, re.MULTILINE)
    assert re.search(r"^\s*let stop = start \+ 8 / \$frequency$", fine, re.MULTILINE)


def test_fine_twotone_holds_two_periods_of_the_grid():
    fine = fine_form.fine_text((bench.BENCHES / "twotone.sp").read_text(), "twotone")
    step, stop, start, largest = re.search(r"^\s*tran (\S+)p (\S+)n (\S+)n (\S+)p$", fine, re.MULTILINE).groups()
    assert float(step) == float(largest) == pytest.approx(3.0517578125 / 2)
    window = float(stop) - float(start)
    assert window == pytest.approx(2 * 50)
    assert window * 1e3 / float(step) == pytest.approx(4 * 16384)


@pytest.mark.parametrize("damage", ["missing", "twice"])
def test_deck_without_a_single_line_fails(damage):
    short = (bench.BENCHES / "compression.sp").read_text()
    line = fine_form.FINE["compression"][1][0]
    text = short.replace(line, "") if damage == "missing" else short.replace(line, f"{line}\n{line}")
    with pytest.raises(fine_form.FineFormError, match="where one is expected"):
        fine_form.fine_text(text, "compression")


# Tolerance on the compared figures

def fake_run(changes):
    def run(job):
        name, form, *_ = job
        base = {"compression": {"p1db_dbm": -20.0, "expansion_db": 0.3, "p1db_freq_ghz": 2.48},
                "twotone": {"iip3_dbm": -14.0, "im3_slope": 2.8, "im3_freq_ghz": 2.46}}[name]
        figures = dict(base)
        if form == "fine":
            figures[fine_form.COMPARED[name]] += changes[name]
        return figures, 1.0
    return run


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("bench_name", ["compression", "twotone"])
@pytest.mark.parametrize("change, passes", [(0.299, True), (0.301, False)])
def test_compared_figure_just_inside_and_past_the_tolerance(tmp_path, monkeypatch, capsys, sign, bench_name,
                                                            change, passes):
    changes = {"compression": 0.0, "twotone": 0.0}
    changes[bench_name] = sign * change
    monkeypatch.setattr(fine_form, "run", fake_run(changes))
    code = fine_form.main(["--out", str(tmp_path)])
    assert (code == 0) == passes
    if not passes:
        assert "moved by more than 0.3 dB" in capsys.readouterr().err


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        fine_form.main(["--corner", "nokit_27", "--out", str(tmp_path)])
    assert stop.value.code == 2
