import dataclasses
import json
import math
import subprocess
import sys

import pytest

import corner_proof
from conftest import ROOT, apply_patch, copy_project, run_in_copy
from corner_proof import CORNERS, TYPICAL, Figures
from sitvane import bias, characterise, inductor, passives, predict, size, sizer, spice

CORNER_PATCH = ROOT / "tests" / "faults" / "corner_tables.patch"
COPIED = ("models/inductor.lib", "sizing", "signoff/lna24.limits.toml")
FIGURES = ("supply", "gain_db", "nf_db", "s11_db")

PREDICT = """
import json
import sys
from pathlib import Path

copy = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(copy))
from sitvane import predict, sizer

for module in (predict, sizer):
    assert Path(module.__file__).resolve().is_relative_to(copy), module.__file__
print(json.dumps({result.corner: [result.supply, result.gain.value, result.nf.value, result.s11.value]
                  for result in predict.predict()}))
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("corners")
    return {corner.name: corner_proof.simulate(corner, folder / corner.name)
            for corner in corner_proof.corners((TYPICAL, *CORNERS))}


@pytest.fixture(scope="module")
def predicted():
    return {result.corner: corner_proof.predicted(result) for result in predict.predict()}


def predicted_in_copy(copy):
    return {name: Figures(*values) for name, values in json.loads(run_in_copy(copy, PREDICT)).items()}


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    copy = copy_project(tmp_path_factory.mktemp("patched") / "project", COPIED)
    apply_patch(copy, CORNER_PATCH)
    return predicted_in_copy(copy)


def describe(name, prediction, simulation):
    return (f"{name}: supply {prediction.supply * 1e6:.1f} uA predicted, {simulation.supply * 1e6:.1f} uA simulated; "
            f"least gain {prediction.gain_db:.3f} against {simulation.gain_db:.3f} dB; greatest NF "
            f"{prediction.nf_db:.3f} against {simulation.nf_db:.3f} dB; greatest S11 {prediction.s11_db:.3f} against "
            f"{simulation.s11_db:.3f} dB")


# Proof

@pytest.mark.parametrize("name", (TYPICAL, *CORNERS))
def test_prediction_within_its_windows(predicted, simulated, name, figure):
    figure(f"corner proof: {describe(name, predicted[name], simulated[name])}")
    assert corner_proof.misses(predicted[name], simulated[name]) == []


@pytest.mark.parametrize("name", CORNERS)
def test_change_from_typical(predicted, simulated, name, figure):
    errors = corner_proof.change_errors(predicted[name], simulated[name], predicted[TYPICAL], simulated[TYPICAL])
    prediction, simulation = predicted[name], simulated[name]
    figure(f"corner proof: {TYPICAL} to {name}, gain {prediction.gain_db - predicted[TYPICAL].gain_db:+.3f} dB "
           f"predicted and {simulation.gain_db - simulated[TYPICAL].gain_db:+.3f} dB simulated, NF "
           f"{prediction.nf_db - predicted[TYPICAL].nf_db:+.3f} dB predicted and "
           f"{simulation.nf_db - simulated[TYPICAL].nf_db:+.3f} dB simulated")
    assert corner_proof.change_misses(errors) == []


@pytest.mark.parametrize("name", (TYPICAL, *CORNERS))
def test_gain_error_within_its_window(predicted, simulated, name, figure):
    error = corner_proof.gain_error(predicted[name], simulated[name])
    figure(f"gain error: {name}, least gain {predicted[name].gain_db:.3f} dB predicted and "
           f"{simulated[name].gain_db:.3f} dB simulated, {error:+.3f} dB against {corner_proof.GAIN_ERROR_DB:g} dB")
    assert corner_proof.gain_error_holds(error)


# Patch that reads the tt_27 table at every corner

def test_unpatched_copy_repeats_the_prediction(predicted, tmp_path):
    copy = copy_project(tmp_path / "project", COPIED)
    found = predicted_in_copy(copy)
    for name, figures in predicted.items():
        assert dataclasses.astuple(found[name]) == pytest.approx(dataclasses.astuple(figures), rel=1e-9)


CHANGE_NAMES = {"gain": "gain", "nf": "NF"}


def judgement(prediction, simulated):
    """The windows of the proof that each corner misses, absolute and as a change from tt_27."""
    found = {}
    for name in (TYPICAL, *CORNERS):
        found[name] = corner_proof.misses(prediction[name], simulated[name])
        if name == TYPICAL:
            continue
        errors = corner_proof.change_errors(prediction[name], simulated[name], prediction[TYPICAL],
                                            simulated[TYPICAL])
        for quantity in corner_proof.change_misses(errors):
            found[name].append(f"{CHANGE_NAMES[quantity]} change from {TYPICAL} off by {errors[quantity]:+.3f} dB "
                               f"against {corner_proof.CHANGE_WINDOWS[quantity]:g} dB")
    return found


def verdict(found):
    return f"fails ({', '.join(found)})" if found else "passes"


def test_corner_patch_fails_the_proof(predicted, patched, simulated, figure):
    unpatched, broken = judgement(predicted, simulated), judgement(patched, simulated)
    for name in (TYPICAL, *CORNERS):
        change = ""
        if name != TYPICAL:
            errors = corner_proof.change_errors(patched[name], simulated[name], patched[TYPICAL], simulated[TYPICAL])
            change = f"; change error from {TYPICAL} gain {errors['gain']:+.3f} dB and NF {errors['nf']:+.3f} dB"
        figure(f"corner_tables.patch: {describe(name, patched[name], simulated[name])}{change}; the patched copy "
               f"{verdict(broken[name])} and the unpatched prediction {verdict(unpatched[name])}")

    assert {name: found for name, found in unpatched.items() if found} == {}
    assert any(broken.values()), "the proof passes the prediction that reads the tt_27 table at every corner"


# Supply of a tile of another width than the study's

@pytest.fixture(scope="module")
def sheets():
    return passives.Passives()


@pytest.mark.parametrize("fingers, vgs, cex", [(12, 0.56, 100e-15), (40, 0.48, 40e-15)])
def test_other_width_supply(tmp_path, sheets, fingers, vgs, cex, figure):
    mirror = sizer.read_bias()
    assert fingers != mirror.study_fingers
    design = sizer.at(characterise.load(), 2.44e9, fingers, vgs, cex, sizer.read_network(),
                      inductor.read(), mirror)
    drawing = size.geometry(design, bias.read_drawn(), mirror, sheets)
    sizing_path = tmp_path / "lna24.toml"
    sizing_path.write_text(size.sizing_text(design, "sitvane size for another width", drawing))
    cells = []
    for name in ("lna24_core", "lna24_bias", "lna24"):
        out = tmp_path / f"{name}.spice"
        done = subprocess.run([sys.executable, ROOT / "cells" / f"{name}.py", "--sizing", sizing_path, "--out", out],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        cells.append(out)

    typical, *others = corner_proof.corners((TYPICAL, *CORNERS))
    bench = corner_proof.supply_current(typical, tmp_path / TYPICAL, tuple(cells))
    figure(f"other width: {fingers} fingers at VGS = {vgs:.2f} V, the sizer's supply {design.supply_current * 1e6:.1f} "
           f"uA against {bench * 1e6:.1f} uA on the supply bench at {TYPICAL}")
    assert design.supply_current == pytest.approx(bench, rel=corner_proof.OTHER_WIDTH_SUPPLY)

    results = {result.corner: result for result in predict.predict(sizing_path=sizing_path)}
    for corner in others:
        bench = corner_proof.supply_current(corner, tmp_path / corner.name, tuple(cells))
        figure(f"other width: {fingers} fingers, predicted supply {results[corner.name].supply * 1e6:.1f} uA against "
               f"{bench * 1e6:.1f} uA at {corner.name}")
        assert results[corner.name].supply == pytest.approx(bench, rel=corner_proof.SUPPLY)


# Judging

BASE = Figures(400e-6, 20.0, 3.0, -12.0)


@pytest.mark.parametrize("change, missed", [
    ({"gain_db": 21.49}, False), ({"gain_db": 21.51}, True), ({"gain_db": 18.51}, False), ({"gain_db": 18.49}, True),
    ({"nf_db": 3.69}, False), ({"nf_db": 3.71}, True), ({"nf_db": 2.31}, False), ({"nf_db": 2.29}, True),
    ({"supply": 419.6e-6}, False), ({"supply": 420.4e-6}, True), ({"supply": 380.4e-6}, False),
    ({"supply": 379.6e-6}, True),
    ({"s11_db": -10.01}, False), ({"s11_db": -9.99}, True), ({"s11_db": -13.99}, False), ({"s11_db": -14.01}, True),
])
def test_window_edges(change, missed):
    prediction = dataclasses.replace(BASE, **change)
    assert bool(corner_proof.misses(prediction, BASE)) is missed
    if "supply" not in change:
        assert bool(corner_proof.misses(BASE, prediction)) is missed


# The supply window is a fraction of the simulated current
@pytest.mark.parametrize("simulated, missed", [(381.1e-6, False), (380.8e-6, True), (421.0e-6, False),
                                               (421.1e-6, True)])
def test_supply_window_against_the_simulation(simulated, missed):
    assert bool(corner_proof.misses(BASE, dataclasses.replace(BASE, supply=simulated))) is missed


@pytest.mark.parametrize("prediction, simulation, missed", [
    (-20.01, -25.0, False), (-19.99, -25.0, True), (-25.0, -19.99, True), (-22.5, -24.0, False),
])
def test_s11_window_holds_only_above_its_floor(prediction, simulation, missed):
    assert bool(corner_proof.misses(dataclasses.replace(BASE, s11_db=prediction),
                                    dataclasses.replace(BASE, s11_db=simulation))) is missed


@pytest.mark.parametrize("gain, noise, missed", [
    (0.29, 0.0, []), (0.31, 0.0, ["gain"]), (-0.31, 0.0, ["gain"]), (0.0, 0.19, []), (0.0, -0.21, ["nf"]),
    (0.31, 0.21, ["gain", "nf"]),
])
def test_change_window_edges(gain, noise, missed):
    corner = dataclasses.replace(BASE, gain_db=BASE.gain_db + gain, nf_db=BASE.nf_db + noise)
    errors = corner_proof.change_errors(corner, BASE, BASE, BASE)
    assert errors == pytest.approx({"gain": gain, "nf": noise})
    assert corner_proof.change_misses(errors) == missed


@pytest.mark.parametrize("prediction, simulation, holds", [
    (20.099, 20.0, True), (20.101, 20.0, False), (20.0, 20.099, True), (20.0, 20.101, False),
    (math.nan, 20.0, False), (20.0, math.nan, False),
])
def test_gain_error_window_edges(prediction, simulation, holds):
    error = corner_proof.gain_error(dataclasses.replace(BASE, gain_db=prediction),
                                    dataclasses.replace(BASE, gain_db=simulation))
    assert corner_proof.gain_error_holds(error) is holds


@pytest.mark.parametrize("shift, error, window, expected", [
    (0.41, 0.1, 0.3, True), (0.39, 0.1, 0.3, False), (-0.41, -0.1, 0.3, True), (-0.39, 0.1, 0.3, False),
    (0.21, 0.0, 0.2, True), (0.19, 0.0, 0.2, False),
])
def test_catch_edges(shift, error, window, expected):
    assert corner_proof.catches(shift, error, window) is expected


# Damaged bench output

@pytest.mark.parametrize("log, message", [
    ("", "the supply bench printed 0 idd_ua lines"), ("idd_ua = abc\n", "idd_ua = 'abc' is not a number"),
    ("idd_ua = 1\nidd_ua = 2\n", "the supply bench printed 2 idd_ua lines"),
    ("idd_ua = -3\n", "idd_ua = -3 is not a positive current"),
    ("idd_ua = nan\n", "idd_ua = nan is not a positive current"),
])
def test_damaged_supply_output_fails(monkeypatch, tmp_path, log, message):
    monkeypatch.setattr(spice, "run", lambda deck: log)
    typical, = corner_proof.corners((TYPICAL,))
    with pytest.raises(corner_proof.CornerProofError, match=message):
        corner_proof.supply_current(typical, tmp_path / "supply")


@pytest.mark.parametrize("folder, error, message", [
    ("", spice.SpiceError, "gain_band.raw: ngspice wrote no raw file"),
    ("absent", corner_proof.band.BandError, "absent: no such run folder"),
])
def test_missing_band_output_fails(tmp_path, folder, error, message):
    with pytest.raises(error, match=message):
        corner_proof.band.figures("gain", tmp_path / folder)
