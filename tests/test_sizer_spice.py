import math
import shutil

import pytest

from conftest import CASES, MAIN_FREQUENCY as FREQUENCY
from proof import SOURCE_OHM, noise_figure_db
from sitvane import corner_search, inductor, size, sizer, spice

DECKS = CASES / "sizer"

# Bounds
GATE_INPUT = 0.10
INDUCTOR = 0.01
EFFECTIVE_INDUCTANCE = 0.03
GAIN_DB = 1.0
NOISE_FIGURE_DB = 0.5
SUPPLY = 0.05
MATCH_DB = -15.0
CMIM = 0.01
CMIM_AREA = 0.05


def parameters(values):
    return "".join(f".param {name} = {value:.9e}\n" for name, value in values.items())


def simulate(deck, folder, files=None):
    folder = spice.prepare(folder)
    shutil.copy(DECKS / deck, folder / deck)
    shutil.copy(inductor.MODEL, folder / inductor.MODEL.name)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    spice.run(folder / deck)
    return folder


def relative(figure, label, value, reference, bound, unit=""):
    """Deviation of a value from its reference, kept as a figure line."""
    deviation = value / reference - 1
    figure(f"sizer spice: {label} {value:.5g}{unit} against {reference:.5g}{unit}, {100 * deviation:+.2f} percent, "
           f"bound {100 * bound:g} percent")
    return deviation


def decibels(figure, label, value, reference, bound):
    deviation = value - reference
    figure(f"sizer spice: {label} {value:.2f} dB against {reference:.2f} dB, {deviation:+.2f} dB, bound {bound:g} dB")
    return deviation


def test_gate_input_against_ngspice(table, network, model, tmp_path, figure):
    folder = simulate("gate_input.sp", tmp_path / "run")
    operating = spice.read(folder / "operating_point.raw")
    vectors = spice.read(folder / "impedance.raw")

    # Operating point of M1
    gate = float(operating["v(gate)"].real[0])
    drain = float(operating["v(drain)"].real[0])
    source = float(operating["v(source)"].real[0])
    current = float(operating["i(supply)"].real[0])
    figure(f"sizer spice: M1 of the gate input deck at VGS = {gate - source:.4f} V, VDS = {drain - source:.4f} V, "
           f"ID = {current * 1e6:.1f} uA for 24 fingers")
    assert gate - source == pytest.approx(0.5, abs=0.001)
    assert drain - source == pytest.approx(0.6, abs=0.01)

    deviations = []
    for cex, name in ((0.0, "plain"), (150e-15, "with_cex")):
        predicted = sizer.gate_input(table, FREQUENCY, 24, 0.5, cex, 2e-9, network, model)
        simulated = complex(vectors[f"v({name})"][0])
        label = f"gate input at Cex = {cex * 1e15:.0f} fF, sizer against ngspice,"
        deviations.append(relative(figure, f"{label} real part", predicted.real, simulated.real, GATE_INPUT, " ohm"))
        deviations.append(relative(figure, f"{label} imaginary part", predicted.imag, simulated.imag, GATE_INPUT,
                                   " ohm"))
    assert all(abs(deviation) <= GATE_INPUT for deviation in deviations)


def test_inductor_model_against_ngspice(model, tmp_path, figure):
    folder = simulate("inductor.sp", tmp_path / "run")
    vectors = {**spice.read(folder / "low.raw"), **spice.read(folder / "high.raw")}
    cases = (("low_1n", 1e-9, 2.44e9), ("low_5n", 5e-9, 2.44e9), ("low_20n", 20e-9, 2.44e9),
             ("high_1n", 1e-9, 5.8e9), ("high_6n", 6e-9, 5.8e9))

    checks = []
    for name, value, design_hz in cases:
        omega = 2 * math.pi * design_hz
        simulated = complex(vectors[f"v({name})"][0])
        leff, reff = model.effective(value, design_hz)
        predicted = 1j * omega * leff + reff
        difference = abs(predicted - simulated) / abs(simulated)
        label = f"{value * 1e9:g} nH at {design_hz / 1e9:g} GHz"
        figure(f"sizer spice: inductor {label}, j w Leff + Reff = {predicted.real:.4f} {predicted.imag:+.3f}j ohm "
               f"against {simulated.real:.4f} {simulated.imag:+.3f}j ohm, difference {100 * difference:.2e} percent "
               f"of |Z|, bound {100 * INDUCTOR:g} percent")
        checks.append(difference <= INDUCTOR)
        checks.append(abs(relative(figure, f"inductor {label}, Reff against ngspice", reff, simulated.real, INDUCTOR,
                                   " ohm")) <= INDUCTOR)

        # Hand calculation of the shunt's lift, which holds while Q is high
        lifted = value / (1 - omega ** 2 * value * model.shunt)
        checks.append(abs(relative(figure, f"inductor {label}, Leff against L/(1 - w2 L C)", leff, lifted,
                                   EFFECTIVE_INDUCTANCE, " H")) <= EFFECTIVE_INDUCTANCE)

    # The series resistance is set at the design frequency, so it scales with it
    ratio = 5.8 / 2.44
    assert model.resistance(1e-9, 5.8e9) / model.resistance(1e-9, 2.44e9) == pytest.approx(ratio, rel=1e-12)
    series = {}
    for name, design_hz in (("low_1n", 2.44e9), ("high_1n", 5.8e9)):
        omega = 2 * math.pi * design_hz
        series[design_hz] = (1 / (1 / complex(vectors[f"v({name})"][0]) - 1j * omega * model.shunt)).real
    checks.append(abs(relative(figure, "inductor 1 nH, series R at f0 = 5.8 GHz over f0 = 2.44 GHz from ngspice",
                               series[5.8e9] / series[2.44e9], ratio, INDUCTOR)) <= INDUCTOR)
    assert all(checks)


def test_output_network_against_ngspice(main_design, tmp_path, figure):
    design = main_design
    assert design.freq_hz == FREQUENCY
    output = design.output
    omega = 2 * math.pi * design.freq_hz
    values = {
        "stage_resistance": (design.noise_factor - 1) * SOURCE_OHM,
        "transconductance": design.transconductance,
        "output_resistance": 1 / output.admittance.real,
        "output_capacitance": output.admittance.imag / omega + output.capacitance,
        "lload": output.lload,
        "design_frequency": design.freq_hz,
        "rload": output.rload,
    }
    folder = simulate("output_network.sp", tmp_path / "run", {"design.inc": parameters(values)})
    vectors = {**spice.read(folder / "gain.raw"), **spice.read(folder / "input_noise.raw")}

    gain_db = 20 * math.log10(abs(complex(vectors["v(output)"][0])) / 0.5)
    noise_db = noise_figure_db(abs(vectors["input_noise"][0]))
    predicted_db = design.tile_noise_figure_db
    gain = decibels(figure, "output network voltage gain, sizer against ngspice,", output.voltage_gain_db, gain_db,
                    GAIN_DB)
    noise = decibels(figure, "output network tile NF, sizer against ngspice,", predicted_db, noise_db,
                     NOISE_FIGURE_DB)
    without = 10 * math.log10(design.tile_noise_factor - output.rload_term)
    figure(f"sizer spice: leaving the noise of Rload = {output.rload:.1f} ohm out moves the tile NF from "
           f"{predicted_db:.2f} dB to {without:.2f} dB, {predicted_db - without:.2f} dB")
    assert abs(gain) <= GAIN_DB
    assert abs(noise) <= NOISE_FIGURE_DB


def test_sized_tile_against_ngspice(main_design, tmp_path, figure):
    design = main_design
    assert design.freq_hz == FREQUENCY
    values = {"vgs": design.vgs, "load_capacitance": design.output.capacitance}
    files = {"lna24_sized.sp": size.netlist_text(design, "test"), "design.inc": parameters(values)}
    folder = simulate("tile.sp", tmp_path / "run", files)
    vectors = {**spice.read(folder / "supply.raw"), **spice.read(folder / "response.raw"),
               **spice.read(folder / "input_noise.raw")}

    supply = float(vectors["i(supply)"].real[0])
    port = complex(vectors["v(port)"][0])
    gain_db = 20 * math.log10(abs(complex(vectors["v(output)"][0])) / 0.5)
    noise_db = noise_figure_db(abs(vectors["input_noise"][0]))

    # Zin from the divider that the port's 50 ohm makes with the tile
    zin = SOURCE_OHM * port / (1 - port)
    match_db = 20 * math.log10(abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))

    current = relative(figure, "tile core current, sizer against ngspice,", design.core_current * 1e6, supply * 1e6,
                       SUPPLY, " uA")
    gain = decibels(figure, "tile voltage gain, sizer against ngspice,", design.output.voltage_gain_db, gain_db,
                    GAIN_DB)
    noise = decibels(figure, "tile NF, sizer against ngspice,", design.tile_noise_figure_db, noise_db,
                     NOISE_FIGURE_DB)
    figure(f"sizer spice: tile Zin {zin.real:.2f} {zin.imag:+.2f}j ohm in ngspice against "
           f"{design.zin.real:.2f} {design.zin.imag:+.2f}j ohm from the sizer, S11 {match_db:.1f} dB, "
           f"bound {MATCH_DB:g} dB")
    assert abs(current) <= SUPPLY
    assert abs(gain) <= GAIN_DB
    assert abs(noise) <= NOISE_FIGURE_DB
    assert match_db < MATCH_DB


def test_cmim_sides_against_ngspice(tmp_path, figure):
    wanted = {"small": 50e-15, "middle": 150e-15, "large": 2e-12}
    sides = {name: corner_search.cmim_side(capacitance) for name, capacitance in wanted.items()}
    files = {"sides.inc": parameters({f"side_{name}": side * 1e-6 for name, side in sides.items()})}
    folder = simulate("cap_cmim.sp", tmp_path / "run", files)
    vectors = spice.read(folder / "admittance.raw")

    omega = 2 * math.pi * FREQUENCY
    checks = []
    for name, capacitance in wanted.items():
        simulated = complex(vectors[f"i({name}_admittance)"][0]).imag / omega
        side = sides[name]
        label = f"cap_cmim of {side:.3f} um for {capacitance * 1e15:g} fF,"
        checks.append(abs(relative(figure, f"{label} wanted against ngspice", capacitance * 1e15, simulated * 1e15,
                                   CMIM, " fF")) <= CMIM)
        area = corner_search.CMIM_AREA_F * side * side
        checks.append(abs(relative(figure, f"{label} 1.5 fF/um2 times the area against ngspice", area * 1e15,
                                   simulated * 1e15, CMIM_AREA, " fF")) <= CMIM_AREA)
    assert all(checks)
