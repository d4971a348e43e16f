import dataclasses
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from sitvane import corner_search, size, sizer

FREQUENCY = 2.44e9


def run(arguments, folder):
    files = [folder / "lna24.toml", folder / "lna24_sized.sp", folder / "lna24_external.sp"]
    result = subprocess.run([sys.executable, "-m", "sitvane", "size", "--freq", "2.44e9", *arguments,
                             "--sizing", str(files[0]), "--netlist", str(files[1]), "--external", str(files[2])],
                            capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    return result, files


@pytest.fixture(scope="module")
def searched(table, network, bias, model):
    ctx = sizer.context(table, FREQUENCY, sizer.search_network(network, bias), model, bias)
    device = sizer.Device.from_table(table, 0.13, FREQUENCY)
    with np.errstate(invalid="ignore", divide="ignore"):
        found = sizer.search(ctx, device)
    return ctx, device, found.evaluation


# Budgets on the command line

@pytest.mark.parametrize("option", ["--supply-budget", "--power-cap"])
@pytest.mark.parametrize("value, words", [
    ("-1e-6", "must be above zero, not -1e-6"),
    ("0", "must be above zero, not 0"),
    ("nan", "must be a finite number, not nan"),
    ("inf", "must be a finite number, not inf"),
    ("-inf", "must be a finite number, not -inf"),
    ("lots", "'lots' is not a number"),
])
def test_bad_budget_is_refused_at_once(tmp_path, option, value, words):
    result, files = run(["--rank", "nf", f"{option}={value}"], tmp_path)
    assert result.returncode == 2
    assert f"argument {option}: {words}" in result.stderr
    assert not any(path.exists() for path in files)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_voltage_gain_that_is_no_number_is_refused(tmp_path, value):
    result, files = run(["--rank", "nf", f"--voltage-gain={value}"], tmp_path)
    assert result.returncode == 2
    assert f"argument --voltage-gain: must be a finite number, not {value}" in result.stderr
    assert not any(path.exists() for path in files)


def test_smallest_budget_is_taken():
    # The option only refuses, so a budget just above zero reaches the search as given
    assert size.positive("1e-12") == 1e-12


# Budgets through the package

@pytest.mark.parametrize("budget", [-1e-6, 0.0, math.nan, math.inf])
def test_bad_budget_is_refused_by_the_corner_search(budget):
    with pytest.raises(sizer.SizerError, match=f"the supply budget must be a positive current, not {budget}"):
        corner_search.check_budget(budget)
    corner_search.check_budget(None)
    corner_search.check_budget(1e-12)


@pytest.mark.parametrize("cap", [-1e-3, 0.0, math.nan, math.inf])
def test_bad_power_cap_is_refused_by_the_sizer(cap):
    with pytest.raises(sizer.SizerError, match=f"the power cap must be positive, not {cap}"):
        sizer.check_request(FREQUENCY, cap, 22.0)


@pytest.mark.parametrize("gain", [math.nan, math.inf, -math.inf])
def test_voltage_gain_that_is_no_number_is_refused_by_the_sizer(gain):
    with pytest.raises(sizer.SizerError, match=f"the voltage gain must be a finite number of dB, not {gain}"):
        sizer.check_request(FREQUENCY, None, gain)


# Gain beyond the tank alone

def tank_alone(ctx, device, evaluation, rows):
    """The tank-alone gain of each row through the sizer's output network, one point at a time."""
    points = evaluation.points.take(rows)
    admittance = sizer.output_admittance(ctx, device, points, evaluation.ls[rows], evaluation.lg[rows])
    transconductance = np.abs(evaluation.transconductance[rows])
    return np.array([sizer.output_network(ctx, float(gm), complex(value), 15.0).tank_alone_db
                     for gm, value in zip(transconductance, admittance)])


def test_reach_is_the_greatest_tank_alone_gain(searched, figure):
    ctx, device, evaluation = searched
    reach = sizer.tank_alone_db(ctx, device, evaluation)
    accepted = np.flatnonzero(evaluation.reasons == sizer.ACCEPTED)

    # The greatest point, found again through the output network
    points = evaluation.points.take(accepted)
    admittance = sizer.output_admittance(ctx, device, points, evaluation.ls[accepted], evaluation.lg[accepted])
    _, tank, _ = sizer.output_networks(ctx, evaluation.transconductance[accepted], admittance, 15.0)
    greatest = accepted[int(np.nanargmax(np.abs(evaluation.transconductance[accepted]) / (admittance.real + tank)))]
    assert tank_alone(ctx, device, evaluation, [greatest])[0] == pytest.approx(reach, abs=1e-9)

    # Every 97th accepted point stays at or below it
    sample = tank_alone(ctx, device, evaluation, accepted[::97])
    assert np.all(sample <= reach + 1e-9)
    figure(f"budgets: the tank alone gives at most {reach:.2f} dB over {len(accepted)} accepted points at tt_27, "
           f"and at most {np.max(sample):.2f} dB over every 97th of them")


def test_reach_does_not_depend_on_the_order(searched):
    ctx, device, evaluation = searched
    order = np.arange(len(evaluation.reasons))[::-1]
    reversed_order = dataclasses.replace(
        evaluation, points=evaluation.points.take(order), reasons=evaluation.reasons[order], ls=evaluation.ls[order],
        lg=evaluation.lg[order], transconductance=evaluation.transconductance[order])
    assert sizer.tank_alone_db(ctx, device, reversed_order) == sizer.tank_alone_db(ctx, device, evaluation)


def test_no_accepted_point_gives_no_reach(searched):
    ctx, device, evaluation = searched
    none = dataclasses.replace(evaluation, reasons=np.full(len(evaluation.reasons), sizer.OVER_CAP, dtype=object))
    assert math.isnan(sizer.tank_alone_db(ctx, device, none))


@pytest.mark.parametrize("step, refused", [(0.01, True), (-0.01, False)])
def test_gain_just_past_the_reach(searched, step, refused):
    ctx, device, evaluation = searched
    reach = sizer.tank_alone_db(ctx, device, evaluation)
    if refused:
        with pytest.raises(sizer.SizerError, match=f"above the {reach:.1f} dB that the tank alone gives"):
            sizer.check_reach(ctx, device, evaluation, reach + step)
    else:
        sizer.check_reach(ctx, device, evaluation, reach + step)


def test_gain_beyond_the_tank_is_refused_with_its_figure(tmp_path):
    result, files = run(["--rank", "nf", "--voltage-gain", "100"], tmp_path)
    assert result.returncode == 1
    assert "a voltage gain of 100 dB is above the" in result.stderr
    assert "dB that the tank alone gives at any accepted point of the search" in result.stderr
    assert not any(path.exists() for path in files)


def test_gain_beyond_the_tank_is_refused_at_tt_27_alone(tmp_path):
    result, files = run(["--typical-only", "--voltage-gain", "100"], tmp_path)
    assert result.returncode == 1
    assert "a voltage gain of 100 dB is above the" in result.stderr
    assert not any(path.exists() for path in files)


def test_gain_beyond_the_tank_is_refused_by_the_current_table(tmp_path):
    result, files = run(["--rank", "nf", "--current-table", "--voltage-gain", "100"], tmp_path)
    assert result.returncode == 1
    assert "a voltage gain of 100 dB is above the" in result.stderr
