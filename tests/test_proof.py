import dataclasses
import json
import re
import shutil
from pathlib import Path
from typing import NamedTuple

import pytest

import proof
from conftest import ROOT, apply_patch, copy_project, run_in_copy
from sitvane import sizer, spice

MILLER_PATCH = ROOT / "tests" / "faults" / "miller_term.patch"
COPIED = ("models/inductor.lib", "sizing/network.toml", "sizing/bias.toml", "tests/conftest.py", "tests/proof.py",
          "tests/cases/proof")
CASE_NAMES = [case.name for case in proof.CASES]

# Bounds of the second simulation and the hand calculation
RESPONSE_DB = 0.05
RESPONSE_OHM = 0.5
HAND_NOISE_DB = 0.01

PROOF = """
import sys
from pathlib import Path

copy = Path(sys.argv[1]).resolve()
sys.path[:0] = [str(copy), str(copy / "tests")]
import proof
from sitvane import equations, size, sizer

for module in (equations, size, sizer, proof):
    assert Path(module.__file__).resolve().is_relative_to(copy), module.__file__
sys.exit(proof.main(sys.argv[2:]))
"""


class Run(NamedTuple):
    results: dict
    seconds: float
    folder: Path


def run_copy(copy, folder):
    """The proof of a copy of the project, run in a fresh interpreter."""
    output = folder / "results.json"
    run_in_copy(copy, PROOF, folder / "runs", output)
    data = json.loads(output.read_text())
    return Run({result["case"]: proof.Result.from_json(result) for result in data["results"]}, data["seconds"],
               folder / "runs")


@pytest.fixture(scope="module")
def unpatched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof")
    results, seconds = proof.run(folder)
    return Run({result.case: result for result in results}, seconds, folder)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("patched")
    copy = copy_project(folder / "project", COPIED)
    apply_patch(copy, MILLER_PATCH)
    return run_copy(copy, folder)


def describe(result):
    sized, measured = result.sized, result.measured
    cap = "no power cap" if result.power_cap is None else f"a {result.power_cap * 1e3:.2f} mW cap"
    return (f"{result.case} at {result.freq_hz / 1e9:g} GHz under {cap}, {sized.fingers} fingers at "
            f"VGS = {sized.vgs:.3f} V, Cex {sized.cex * 1e15:.0f} fF, w Cx/gm2 {sized.cascode_ratio:.3f}: "
            f"gain {sized.gain_db:.2f} dB predicted, {measured.gain_db:.2f} dB simulated "
            f"({result.gain_error_db:+.2f} dB, window {proof.GAIN_WINDOW_DB:g} dB); "
            f"NF {sized.noise_figure_db:.2f} dB predicted, {measured.noise_figure_db:.2f} dB simulated "
            f"({result.noise_error_db:+.2f} dB, window {proof.NOISE_WINDOW_DB:g} dB); "
            f"Re(Zin) {sized.zin_real:.2f} ohm from the sizer, {measured.zin_real:.2f} ohm on the bench "
            f"(S11 {measured.s11_db:.1f} dB); core current {sized.core_current * 1e6:.1f} uA from the sizer, "
            f"{measured.current * 1e6:.1f} uA on the bench with the M1 drain at {measured.m1_drain:.3f} V")


# Proof

@pytest.mark.parametrize("name", CASE_NAMES)
def test_whole_circuit(unpatched, name, figure):
    result = unpatched.results[name]
    figure(f"proof: {describe(result)}")
    assert result.inside


def test_proof_wall_time(unpatched, figure):
    figure(f"proof: {len(unpatched.results)} cases sized and simulated in {unpatched.seconds:.1f} s")


def test_cases_keep_their_conditions(unpatched, main_design):
    results = unpatched.results
    main = results["circuit_2g44"].sized
    assert (main.fingers, main.vgs, main.cex) == (main_design.fingers, pytest.approx(main_design.vgs),
                                                   pytest.approx(main_design.cex))
    assert results["circuit_5g8"].sized.cascode_ratio <= sizer.CASCODE_LIMIT
    assert results["circuit_5g8_miller"].power_cap is None
    assert results["circuit_5g8_miller"].sized.cex == 0


@pytest.mark.parametrize("name", CASE_NAMES)
def test_sparameters_against_a_second_simulation(unpatched, name, figure):
    measured = unpatched.results[name].measured
    figure(f"proof: {name}, |S21| {measured.gain_db:.3f} dB from .sp against {measured.response_gain_db:.3f} dB "
           f"from an AC run into 25 ohm, Zin {measured.zin_real:.2f} {measured.zin_imag:+.2f}j ohm against "
           f"{measured.response_zin_real:.2f} {measured.response_zin_imag:+.2f}j ohm")
    assert measured.gain_db == pytest.approx(measured.response_gain_db, abs=RESPONSE_DB)
    assert measured.zin_real == pytest.approx(measured.response_zin_real, abs=RESPONSE_OHM)
    assert measured.zin_imag == pytest.approx(measured.response_zin_imag, abs=RESPONSE_OHM)


def test_noise_figure_against_a_hand_calculation(tmp_path, figure):
    # A second 50 ohm resistor at 290 K in series doubles the input noise power, so F = 2
    folder = spice.prepare(tmp_path / "run")
    shutil.copy(proof.DECKS / "noise_check.sp", folder)
    spice.run(folder / "noise_check.sp")
    vectors = spice.read(folder / "input_noise.raw")
    measured = proof.noise_figure_db(proof.vector(vectors, "input_noise", folder).real)
    expected = proof.db(2.0)
    figure(f"proof: NF of two 50 ohm resistors at 290 K {measured:.4f} dB against {expected:.4f} dB by hand")
    assert measured == pytest.approx(expected, abs=HAND_NOISE_DB)


# Judging

@pytest.mark.parametrize("gain, noise, expected", [
    (1.49, 0.0, True), (1.51, 0.0, False), (-1.49, 0.0, True), (-1.51, 0.0, False),
    (0.0, 0.69, True), (0.0, 0.71, False), (0.0, -0.69, True), (0.0, -0.71, False),
    (1.51, 0.71, False),
])
def test_window_edges(gain, noise, expected):
    assert proof.inside(gain, noise) is expected


@pytest.mark.parametrize("shift, error, expected", [
    (2.01, 0.5, True), (1.99, 0.5, False), (2.01, -0.5, True), (1.99, -0.5, False),
    (-2.01, 0.5, True), (-1.99, 0.5, False), (1.51, 0.0, True), (1.49, 0.0, False),
])
def test_catch_edges(shift, error, expected):
    assert proof.catches(shift, error) is expected


def shifted(result, gain_error, noise_error):
    sized = dataclasses.replace(result.sized, gain_db=0.0, noise_figure_db=2.0)
    measured = dataclasses.replace(result.measured, gain_db=gain_error, noise_figure_db=2.0 + noise_error)
    return dataclasses.replace(result, sized=sized, measured=measured)


def failing(results):
    return [result.case for result in results if not result.inside]


def test_a_missed_case_fails_in_either_order(unpatched):
    first, second = unpatched.results["circuit_2g44"], unpatched.results["circuit_5g8"]
    good, bad = shifted(first, 0.2, 0.1), shifted(second, -1.6, 0.1)
    assert failing([good, bad]) == ["circuit_5g8"]
    assert failing([bad, good]) == ["circuit_5g8"]


# Damaged inputs

@pytest.fixture(scope="module")
def main_sizing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    proof.size_case(proof.CASES[0], folder)
    return (folder / "lna24.toml").read_text()


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("cascode_node_ratio", "ratio"), "[core] cascode_node_ratio must be a number"),
    (lambda text: text.replace("gain_db = ", "gain_db = 'x'#"), "[prediction] gain_db must be a number"),
    (lambda text: re.sub(r"fingers = \d+", "fingers = 1.5", text, count=1), "[core.m1] fingers must be a whole number"),
    (lambda text: text[:len(text) // 3] + "[[", "lna24.toml"),
    (lambda text: "", "[core.m1] fingers"),
])
def test_damaged_sizing_is_refused(main_sizing, tmp_path, edit, words):
    path = tmp_path / "lna24.toml"
    path.write_text(edit(main_sizing))
    with pytest.raises(proof.ProofError) as error:
        proof.read_sizing(path)
    assert words in str(error.value)


def test_missing_sizing_is_refused(tmp_path):
    with pytest.raises(proof.ProofError, match="no such"):
        proof.read_sizing(tmp_path / "absent.toml")


def test_a_refused_sizing_fails_the_case(tmp_path):
    case = proof.Case("over_cap", 2.44e9, 1e-6)
    with pytest.raises(proof.ProofError, match="sitvane size exited with 1"):
        proof.size_case(case, tmp_path)
    assert not (tmp_path / "lna24.toml").exists()


def missing(folder):
    (folder / "sparam" / "sparameters.raw").unlink()


def truncated(folder):
    path = folder / "noise" / "input_noise.raw"
    path.write_bytes(path.read_bytes()[:200])


def text_only(folder):
    (folder / "sparam" / "supply.raw").write_text("no data\n")


def wrong_vectors(folder):
    shutil.copy(folder / "sparam" / "supply.raw", folder / "noise" / "response.raw")


@pytest.mark.parametrize("damage", [missing, truncated, text_only, wrong_vectors])
def test_damaged_bench_output_fails(unpatched, tmp_path, damage):
    folder = shutil.copytree(unpatched.folder / "circuit_2g44", tmp_path / "circuit_2g44")
    proof.measure(folder / "sparam", folder / "noise")
    damage(folder)
    with pytest.raises((proof.ProofError, spice.SpiceError)):
        proof.measure(folder / "sparam", folder / "noise")


# Miller-term patch

def test_unpatched_copy_repeats_the_proof(unpatched, tmp_path):
    copy = copy_project(tmp_path / "project", COPIED)
    assert run_copy(copy, tmp_path).results == unpatched.results


def test_miller_patch_fails_the_proof(unpatched, patched, table, network, bias, model, figure):
    counted = []
    for name in CASE_NAMES:
        before, after = unpatched.results[name], patched.results[name]
        sized = after.sized

        # The same circuit under the unpatched Eq. 2, since the patch leaves the match alone
        same = sizer.at(table, after.freq_hz, sized.fingers, sized.vgs, sized.cex, network, model, bias)
        assert (same.lg, same.ls) == (pytest.approx(sized.lg, rel=1e-5), pytest.approx(sized.ls, rel=1e-5))
        shift = sized.gain_db - same.gain_db
        can_catch = proof.catches(shift, before.gain_error_db)
        if can_catch:
            counted.append(after)
        verdict = ("counted" if can_catch else
                   f"cannot catch the patch, since {abs(shift):.2f} dB is less than {proof.GAIN_WINDOW_DB:g} dB "
                   f"plus its unpatched error of {abs(before.gain_error_db):.2f} dB, so it is not counted")
        figure(f"miller_term.patch: {name} moves the prediction by {shift:+.2f} dB at the point it sizes; "
               f"{verdict}; {'fails' if not after.inside else 'passes'} the proof")
        figure(f"miller_term.patch: {describe(after)}")
    figure(f"miller_term.patch: {len(counted)} of {len(CASE_NAMES)} cases counted, "
           f"{len(failing(counted))} of them fail; the patched proof took {patched.seconds:.1f} s")
    assert counted
    assert failing(counted) == [result.case for result in counted]
