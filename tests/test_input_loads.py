import math

import numpy as np
import pytest

from sitvane import bias as study
from sitvane import passives, predict
from sitvane.predict import Batch, Figure, Point, Prediction

SOURCE_OHM = 50.0
DESIGN_HZ = 2.44e9
LOW, MIDDLE, HIGH = predict.FREQUENCIES_HZ


def reflection(db):
    """An input impedance whose S11 is db, on the real axis above the source resistance."""
    magnitude = 10 ** (db / 20)
    return SOURCE_OHM * (1 + magnitude) / (1 - magnitude)


# The tile at tt_27

@pytest.fixture(scope="module")
def typical_tile(table, network, model):
    sized = predict.read_sizing()
    corner = next(corner for corner in study.read_corners() if corner.name == study.TYPICAL)
    sheets = passives.Passives()
    mirror = study.read_mirrors()[study.TYPICAL]
    around = predict.corner_network(corner, sized, mirror, sheets, network)
    cex, _, rload = predict.drawn_values(corner, sized, sheets)
    batch = predict.corner_batch(corner, sized, table, mirror, sheets, network, model, (DESIGN_HZ,))
    return sized, corner, around, cex, rload, batch


def opened(table, model, typical_tile, loads=None):
    sized, corner, around, cex, _, batch = typical_tile
    return predict.open_source(table, corner, sized, batch.vgs, around, model, np.atleast_1d(cex), DESIGN_HZ, loads)


def test_shorted_out_gives_the_core_input(table, model, typical_tile):
    sized = typical_tile[0]
    lg, ls = np.array([sized.lg]), np.array([sized.ls])
    ctx, _, _, core = opened(table, model, typical_tile)
    _, _, _, loaded = opened(table, model, typical_tile, lambda ctx: {"short": np.array([1e9]), "open": np.array([0j])})
    shorted = predict.input_impedance(ctx, loaded["short"], lg, ls)
    assert shorted == pytest.approx(predict.input_impedance(ctx, core, lg, ls), rel=1e-6)

    # The cascode does not isolate the input, so an open OUT must move Zin
    opened_out = predict.input_impedance(ctx, loaded["open"], lg, ls)
    assert abs(opened_out - shorted) > 1.0


def test_loads_of_out(table, model, typical_tile):
    sized, _, around, _, rload, _ = typical_tile
    ctx, _, _, _ = opened(table, model, typical_tile)
    loads = predict.output_loads(ctx, sized, around, np.array([rload]))
    assert around.load == pytest.approx(100e-15) and around.out_pad == pytest.approx(30e-15)

    # Next stage and pad, 130 fF beside the tank
    beside = loads["use"] - 1 / ctx.impedance(sized.lload) - 1 / rload
    assert beside.real == pytest.approx(0.0, abs=1e-12)
    assert beside.imag == pytest.approx(2 * math.pi * DESIGN_HZ * 130e-15, rel=1e-9)

    # The 1 nF block is 0.065 ohm here, so the port adds nearly 20 mS
    port = loads["port"] - loads["use"]
    assert port.real == pytest.approx(1 / SOURCE_OHM, rel=1e-5)
    assert port.imag == pytest.approx(1 / (SOURCE_OHM ** 2 * 2 * math.pi * DESIGN_HZ * 1e-9), rel=1e-3)


def test_prediction_carries_both_loads(typical_tile):
    batch = typical_tile[5]
    port, use = float(batch.s11_port[0, 0]), float(batch.s11_use[0, 0])
    assert abs(port - use) > 0.1
    assert float(batch.s11[0, 0]) == max(port, use)


# Worse of the two loads

@pytest.mark.parametrize("port, use", [(-12.0, -10.5), (-10.5, -12.0)])
def test_point_takes_the_worse_load(port, use):
    found = Point(MIDDLE, 20.0, 3.0, port, use, complex(reflection(port)), complex(reflection(use)))
    assert found.s11_db == -10.5


@pytest.mark.parametrize("swap", [False, True], ids=["in use worse", "port worse"])
def test_prediction_takes_the_worse_load_at_each_frequency(swap):
    port, use = (-11.0, -14.0, -13.0), (-13.0, -12.0, -10.5)
    if swap:
        port, use = use, port
    points = tuple(Point(freq_hz, 20.0, 3.0, a, b, complex(reflection(a)), complex(reflection(b)))
                   for freq_hz, a, b in zip(predict.FREQUENCIES_HZ, port, use))
    prediction = Prediction("tt_27", 400e-6, 330e-6, 0.52, points)
    assert prediction.s11 == Figure(-10.5, HIGH)
    worse, better = (prediction.s11_port, prediction.s11_use) if swap else (prediction.s11_use, prediction.s11_port)
    assert worse == Figure(-10.5, HIGH)
    assert better == Figure(-11.0, LOW)


def batch(port, use):
    zin = [np.array([[reflection(db) if math.isfinite(db) else math.nan]], dtype=complex) for db in (port, use)]
    return Batch("tt_27", np.ones(1), np.ones(1), np.ones(1), np.zeros((1, 1)), np.zeros((1, 1)), *zin, SOURCE_OHM)


@pytest.mark.parametrize("port, use", [(-12.0, -10.5), (-10.5, -12.0)])
def test_batch_takes_the_worse_load(port, use):
    assert batch(port, use).s11[0, 0] == pytest.approx(-10.5, abs=1e-9)


@pytest.mark.parametrize("port, use", [(math.nan, -12.0), (-12.0, math.nan)])
def test_batch_without_one_load_has_no_s11(port, use):
    assert np.isnan(batch(port, use).s11[0, 0])


# Python's max keeps its first argument when the other is NaN, so each order is tried.
@pytest.mark.parametrize("port, use", [(math.nan, -12.0), (-12.0, math.nan)])
def test_point_without_one_load_has_no_s11(port, use):
    assert math.isnan(Point(DESIGN_HZ, 20.0, 3.0, port, use, complex(SOURCE_OHM), complex(SOURCE_OHM)).s11_db)
