import dataclasses
import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, MAIN_FREQUENCY as FREQUENCY, MAIN_POWER_CAP as CAP, ROOT
from sitvane import characterise, corner_search, inductor, size, sizer
from sitvane.table import Table, TableError

MAIN = ["--freq", "2.44e9", "--rank", "nf"]


@pytest.fixture(scope="module")
def grid(table, network, bias, model):
    ctx = sizer.context(table, FREQUENCY, sizer.search_network(network, bias), model, bias)
    device = sizer.Device.from_table(table, 0.13, FREQUENCY)
    return ctx, device


def evaluate(ctx, device, fingers, vgs, cex, cap=None, cascode_limit=sizer.CASCODE_LIMIT):
    index = int(np.argmin(np.abs(device.vgs - vgs)))
    points = sizer.Points(np.array([fingers]), np.array([index]), np.array([cex]))
    with np.errstate(invalid="ignore", divide="ignore"):
        return sizer.evaluate(ctx, device, points, cap, cascode_limit)


# The main case
def test_main_case(main_design, figure):
    design = main_design
    assert design.binds
    assert design.power <= CAP
    assert design.zin.real == pytest.approx(50, abs=0.01) and abs(design.zin.imag) < 0.01
    assert design.ls >= sizer.SMALLEST_INDUCTOR_H and design.lg >= sizer.SMALLEST_INDUCTOR_H
    assert design.cascode_ratio <= sizer.CASCODE_LIMIT
    assert design.output.voltage_gain_db == pytest.approx(22.0, abs=1e-6)
    assert design.output.rload > 0 and design.network.rbias >= sizer.SMALLEST_RBIAS_OHM
    figure(f"size: 2.44 GHz under {CAP * 1e3:g} mW: {design.fingers} fingers at VGS = {design.vgs:.2f} V, Cex "
           f"{design.cex * 1e15:.0f} fF, Lg {design.lg * 1e9:.2f} nH, Ls {design.ls * 1e9:.2f} nH, supply "
           f"{design.supply_current * 1e6:.1f} uA, stage gain {design.gain_db:.2f} dB and NF "
           f"{design.noise_figure_db:.2f} dB, tile {design.output.voltage_gain_db:.1f} dB and NF "
           f"{design.tile_noise_figure_db:.2f} dB with Rload {design.output.rload:.0f} ohm")


def test_eq2_scaled_by_delivery_tracks_the_network(main_design, figure):
    # Both gains come from one network solve, so a wrong power of the delivery factor or a
    # lost Miller term would split them by a dB or more
    gap = main_design.gain_db - 10 * math.log10(main_design.network_gain)
    assert abs(gap) < 0.5
    figure(f"size: Eq. 2 with delivery {main_design.gain_db:.2f} dB against the network's own gain "
           f"{10 * math.log10(main_design.network_gain):.2f} dB")


def test_supply_counts_the_reference_branch(main_design, bias):
    design = main_design
    ratio = design.factor * design.fingers / bias.m3_fingers
    assert design.supply_current == pytest.approx(design.core_current * (1 + 1 / ratio))
    assert design.power == pytest.approx(1.2 * design.supply_current)
    assert design.reference_current == pytest.approx(design.supply_current - design.core_current)


def test_mirror_factor_follows_the_candidate(grid, bias):
    # A diode-connected M3 sits at VDS = VGS, so k falls as VGS rises towards the M1 drain voltage
    ctx, device = grid
    low, high = (int(np.argmin(np.abs(device.vgs - bias.gate_voltage - step))) for step in (-0.03, 0.03))
    factors = sizer.mirror_factor(ctx, device, np.array([low, high]))
    assert factors[0] > bias.factor > factors[1]
    at_study = sizer.mirror_factor(ctx, dataclasses.replace(
        device, vgs=np.array([bias.gate_voltage]), gds=np.array([device.slope(bias.gate_voltage)]),
        id=np.array([1.0])), np.array([0]))
    assert at_study[0] == pytest.approx(bias.factor, rel=1e-9)


# Gate shunt and Ls
def test_gate_shunt_more_than_doubles_ls(main_design, table, network, bias, model, figure):
    design = main_design
    loaded_network = dataclasses.replace(network, gate=100e-15)
    loaded = sizer.at(table, FREQUENCY, design.fingers, design.vgs, design.cex, loaded_network, model, bias,
                      voltage_gain_db=design.output.voltage_gain_db)
    assert loaded.ls > 2 * design.ls
    figure(f"size: 100 fF more at the gate moves Ls from {design.ls * 1e9:.3f} to {loaded.ls * 1e9:.3f} nH "
           f"({loaded.ls / design.ls:.2f} times)")


# Order of the points
def test_pick_does_not_depend_on_order(grid):
    ctx, device = grid
    points = sizer.grid(device, range(8, 25), [0.0, 50e-15, 100e-15])
    with np.errstate(invalid="ignore", divide="ignore"):
        forward = sizer.evaluate(ctx, device, points, CAP)
        reverse = sizer.evaluate(ctx, device, points.take(np.arange(len(points))[::-1]), CAP)
    picks = []
    for found in (forward, reverse):
        choice = sizer.best(found)
        picks.append((found.points.fingers[choice], found.points.index[choice], found.points.cex[choice]))
    assert picks[0] == picks[1]


def scored(foms, powers):
    count = len(foms)
    points = sizer.Points(np.arange(1, count + 1), np.zeros(count, dtype=int), np.zeros(count))
    blank = np.zeros(count)
    return sizer.Evaluation(points, np.full(count, sizer.ACCEPTED, dtype=object), blank, blank, blank, blank,
                            blank, {}, blank, blank, np.array(powers), np.array(foms), blank, blank)


@pytest.mark.parametrize("foms, powers, fingers", [
    ([5.0e12, 5.1e12], [1e-4, 1e-4], 2),
    ([5.1e12, 5.0e12], [1e-4, 1e-4], 1),
    ([5.0e12, 5.0e12], [2e-4, 1e-4], 2),
    ([5.0e12, 5.0e12], [1e-4, 2e-4], 1),
])
def test_greatest_fom_wins_in_either_order(foms, powers, fingers):
    assert scored(foms, powers).points.fingers[sizer.best(scored(foms, powers))] == fingers


def test_no_accepted_point_gives_no_pick():
    found = scored([5.0e12], [1e-4])
    found.reasons[0] = sizer.OVER_CAP
    assert sizer.best(found) is None


# Limits of a point
def test_power_cap_edge(grid, main_design):
    ctx, device = grid
    design = main_design
    just_below = evaluate(ctx, device, design.fingers, design.vgs, design.cex, design.power * (1 - 1e-9))
    just_above = evaluate(ctx, device, design.fingers, design.vgs, design.cex, design.power * (1 + 1e-9))
    assert just_below.reasons[0] == sizer.OVER_CAP
    assert just_above.reasons[0] == sizer.ACCEPTED


def test_cascode_node_edge(grid, main_design):
    ctx, device = grid
    design = main_design
    below = evaluate(ctx, device, design.fingers, design.vgs, design.cex, cascode_limit=design.cascode_ratio * (1 - 1e-9))
    assert below.reasons[0] == sizer.CASCODE_NODE
    above = evaluate(ctx, device, design.fingers, design.vgs, design.cex, cascode_limit=design.cascode_ratio * (1 + 1e-9))
    assert above.reasons[0] == sizer.ACCEPTED
    assert evaluate(ctx, device, design.fingers, design.vgs, design.cex, cascode_limit=None).reasons[0] == sizer.ACCEPTED


def test_real_part_above_50_ohm_at_no_ls(table, network, bias, model):
    # 24 fingers at 0.5 V without Cex, the plan's starting point, are well above 50 ohm
    ctx = sizer.context(table, FREQUENCY, network, model, bias)
    device = sizer.Device.from_table(table, 0.13, FREQUENCY, [0.5])
    points = sizer.Points(np.array([24]), np.array([0]), np.array([0.0]))
    with np.errstate(invalid="ignore", divide="ignore"):
        open_source = np.linalg.inv(sizer.core_matrix(ctx, device, points))
        _, impedance = sizer.input_impedance(ctx, open_source, np.zeros(1))
        resistance = impedance.real[0]
        assert resistance > 50
        above, below = (sizer.context(table, FREQUENCY, dataclasses.replace(network, source_ohm=resistance * share),
                                      model, bias) for share in (1 - 1e-6, 1 + 1e-6))
        assert sizer.match(above, open_source)[3][0] == sizer.ABOVE_50_OHM
        assert sizer.match(below, open_source)[3][0] != sizer.ABOVE_50_OHM


def test_smallest_inductor_edge(grid, main_design, monkeypatch):
    ctx, device = grid
    design = main_design
    monkeypatch.setattr(sizer, "SMALLEST_INDUCTOR_H", design.ls * (1 + 1e-6))
    assert evaluate(ctx, device, design.fingers, design.vgs, design.cex).reasons[0] == sizer.SMALL_INDUCTOR
    monkeypatch.setattr(sizer, "SMALLEST_INDUCTOR_H", design.ls * (1 - 1e-6))
    assert evaluate(ctx, device, design.fingers, design.vgs, design.cex).reasons[0] == sizer.ACCEPTED


def test_lg_past_q_of_zero_is_rejected(table, network, bias, model, main_design):
    design = main_design
    short = inductor.Model(model.q0, model.q0 / (design.lg * 0.999), model.shunt)
    ctx = sizer.context(table, FREQUENCY, network, short, bias)
    device = sizer.Device.from_table(table, 0.13, FREQUENCY)
    assert evaluate(ctx, device, design.fingers, design.vgs, design.cex).reasons[0] == sizer.LG_Q


@pytest.mark.parametrize("share, fails", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_q_of_zero_edge(model, share, fails):
    value = model.largest() * share
    if fails:
        with pytest.raises(inductor.InductorError, match="Q\\(L\\) is not positive"):
            model.resistance(value, FREQUENCY)
    else:
        assert model.resistance(value, FREQUENCY) > 0


def test_voltage_gain_edges(main_design, table, network, bias, model):
    design = main_design
    ctx = sizer.context(table, FREQUENCY, network, model, bias)
    admittance = design.output.admittance
    assert sizer.output_network(ctx, design.transconductance, admittance, 15.0).voltage_gain_db == pytest.approx(15)
    with pytest.raises(sizer.SizerError, match="below the 15 dB"):
        sizer.output_network(ctx, design.transconductance, admittance, 14.99)
    tank = design.output.tank_alone_db
    assert sizer.output_network(ctx, design.transconductance, admittance, tank - 0.01).rload > 0
    with pytest.raises(sizer.SizerError, match="the tank alone gives"):
        sizer.output_network(ctx, design.transconductance, admittance, tank + 0.01)


# Input files
@pytest.mark.parametrize("reader, case, words", [
    (sizer.read_network, "network/cdc_small.toml", "Cdc must lie between 1 and 2 pF"),
    (sizer.read_network, "network/cdc_large.toml", "Cdc must lie between 1 and 2 pF"),
    (sizer.read_network, "network/rbias_small.toml", "Rbias must be 200 kohm or more"),
    (sizer.read_network, "network/no_vdd.toml", "vdd_v must be a number"),
    (sizer.read_network, "network/text_value.toml", "rfin_pad_f must be a number"),
    (sizer.read_network, "network/garbled.toml", "line 2"),
    (sizer.read_network, "network/absent.toml", "no such file"),
    (inductor.read, "inductor/no_shunt.lib", "no .param for inductor_shunt"),
    (inductor.read, "inductor/garbled_value.lib", "line 12: '4O' is not a SPICE number"),
    (inductor.read, "inductor/no_subcircuit.lib", "no subcircuit external_inductor"),
    (inductor.read, "inductor/negative_q.lib", "Q0 must be positive"),
    (inductor.read, "inductor/absent.lib", "no such inductor model"),
])
def test_bad_input_file_is_refused(reader, case, words):
    with pytest.raises((sizer.SizerError, inductor.InductorError)) as error:
        reader(CASES / case)
    assert case.split("/")[1] in str(error.value) and words in str(error.value)


def test_committed_inputs_read(network, bias, model):
    assert network.cdc == pytest.approx(2e-12) and network.rbias == pytest.approx(200e3)
    assert bias.corner == "tt_27" and bias.m3_fingers >= 4 and 1.0 < bias.factor < 1.2
    assert (model.q0, model.k, model.shunt) == pytest.approx((40, 0.5e9, 50e-15))


@pytest.mark.parametrize("text, value", [("50f", 50e-15), ("0.5e9", 0.5e9), ("2.2meg", 2.2e6), ("3M", 3e-3),
                                         ("1.5", 1.5), ("-2n", -2e-9)])
def test_spice_numbers(text, value):
    assert inductor.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "50fF", "1e"])
def test_bad_spice_numbers(text):
    with pytest.raises(ValueError):
        inductor.spice_number(text)


# Command line
def run(arguments, tmp_path):
    sizing_file = tmp_path / "lna24.toml"
    netlist = tmp_path / "lna24_sized.sp"
    result = subprocess.run([sys.executable, "-m", "sitvane", "size", *arguments, "--sizing", str(sizing_file),
                             "--netlist", str(netlist), "--external", str(tmp_path / "lna24_external.sp")],
                            capture_output=True, text=True, cwd=ROOT)
    return result, sizing_file, netlist


@pytest.mark.parametrize("arguments, words", [
    (["--freq=-2.44e9", "--power-cap", "0.48e-3"], "the frequency must be positive"),
    (["--freq", "3e9", "--power-cap", "0.48e-3"], "3e+09 Hz is not characterised"),
    (["--freq", "2.44e9", "--power-cap", "1e-6"], "no point of the grid meets a power cap of 1e-06 W"),
    (["--freq", "2.44e9", "--power-cap", "0.48e-3", "--voltage-gain", "14"], "below the 15 dB"),
    (["--freq", "2.44e9", "--power-cap", "0.48e-3", "--typical-only", "--table", "absent.csv"], "no such device table"),
    (["--freq", "2.44e9", "--tables", "absent"], "no such device table"),
    (["--freq", "2.44e9", "--margins", "absent.toml"], "absent.toml: no such margins file"),
    (["--freq", "2.44e9", "--power-cap", "0.48e-3", "--inductors", "absent.lib"], "no such inductor model"),
    (["--freq", "2.44e9", "--power-cap", "0.48e-3", "--passives", "absent.csv"], "no such passives table"),
    (["--freq", "2.44e9", "--power-cap", "0.48e-3", "--bias", "tests/cases/bias/no_drawn.toml"], "no [drawn] table"),
    (["--freq", "2.44e9", "--power-cap", "0.48e-3", "--study", "absent.csv"], "no such table"),
])
def test_bad_request_writes_nothing(tmp_path, arguments, words):
    result, sizing_file, netlist = run(arguments, tmp_path)
    assert result.returncode == 1
    assert words in result.stderr
    assert not sizing_file.exists() and not netlist.exists()
    assert list(tmp_path.iterdir()) == []


def numbers_match(fresh, committed, rel=1e-4):
    """Same text with every number equal to rel."""
    pattern = re.compile(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?")
    if pattern.sub("#", fresh) != pattern.sub("#", committed):
        return False
    pairs = zip(pattern.findall(fresh), pattern.findall(committed))
    return all(math.isclose(float(new), float(old), rel_tol=rel, abs_tol=1e-9) for new, old in pairs)


def test_committed_sizing_is_the_main_command(tmp_path, figure):
    result, sizing_file, netlist = run(MAIN, tmp_path)
    assert result.returncode == 0, result.stderr
    assert numbers_match(sizing_file.read_text(), (ROOT / "sizing" / "lna24.toml").read_text())
    assert numbers_match(netlist.read_text(), size.NETLIST.read_text())
    assert numbers_match((tmp_path / "lna24_external.sp").read_text(), size.EXTERNAL.read_text())
    assert tomllib.loads(sizing_file.read_text())["core"]["m1"]["fingers"] >= 1
    assert "Tile NF" in result.stdout
    figure("size: " + result.stdout.strip().splitlines()[-1].split(" in ")[-1].join(["main command ran in ", ""]))


def test_study_of_another_width_is_named(tmp_path):
    lines = sizer.study.CORNERS_TABLE.read_text().splitlines()
    header = lines[1].split(",")
    column = header.index("m1_fingers")
    rows = [line.split(",") for line in lines[2:]]
    fingers = int(rows[0][column])
    for row in rows:
        row[column] = str(fingers - 6)
    study = tmp_path / "study.csv"
    study.write_text("\n".join(lines[:2] + [",".join(row) for row in rows]) + "\n")
    result, sizing_file, _ = run(MAIN + ["--study", str(study)], tmp_path)
    assert result.returncode == 0, result.stderr
    chosen = tomllib.loads(sizing_file.read_text())["core"]["m1"]["fingers"]
    assert chosen != fingers - 6
    assert f"taken on a tile of {fingers - 6} fingers, not {chosen}" in result.stdout
    result, _, _ = run(MAIN, tmp_path)
    assert "Bias study" not in result.stdout


@pytest.mark.parametrize("side, fails", [(1.14, False), (1.135, True), (75.0, False), (75.005, True)])
def test_cmim_side_limits(side, fails):
    capacitance = corner_search.cmim_capacitance(side)
    if fails:
        with pytest.raises(sizer.SizerError, match="cap_cmim"):
            corner_search.cmim_side(capacitance)
    else:
        assert corner_search.cmim_side(capacitance) == pytest.approx(side)


@pytest.mark.parametrize("share, fails", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_drain_noise_below_the_gate_share_is_refused(grid, main_design, share, fails):
    ctx, device = grid
    thermal = 4 * sizer.BOLTZMANN * ctx.kelvin
    matrix = device.matrix
    gate_share = thermal * (1 / matrix[:, 0, 0]).real * np.abs(matrix[:, 1, 0]) ** 2
    quiet = dataclasses.replace(device, sid=gate_share * share)
    index = int(np.argmin(np.abs(device.vgs - main_design.vgs)))
    point = sizer.Points(np.array([main_design.fingers]), np.array([index]), np.array([main_design.cex]))
    arguments = (ctx, quiet, point, np.array([main_design.ls]), np.array([main_design.lg]))
    if fails:
        with pytest.raises(sizer.SizerError, match="below the share of its gate resistance"):
            sizer.performance(*arguments)
    else:
        assert np.isfinite(sizer.performance(*arguments)[1]).all()


def test_lg_past_self_resonance_is_rejected(table, network, bias, main_design):
    # With a Q of 1 and no fall with L, the model's reactance peaks near 270 ohm below its
    # self-resonance, short of the 400 ohm or so that the input needs
    lossy = inductor.Model(1.0, 0.0, 50e-15)
    ctx = sizer.context(table, FREQUENCY, network, lossy, bias)
    device = sizer.Device.from_table(table, 0.13, FREQUENCY)
    design = main_design
    assert not ctx.solver.bound_by_q
    assert evaluate(ctx, device, design.fingers, design.vgs, design.cex).reasons[0] == sizer.LG_SRF


def synthetic(gate, transfer):
    """An open-source impedance matrix with a given gate impedance and gate-to-source transfer."""
    matrix = np.zeros((1, 3, 3), dtype=complex)
    matrix[0, 0, 0] = gate
    matrix[0, 0, 2] = matrix[0, 2, 0] = transfer
    matrix[0, 2, 2] = 1.0
    return matrix


def test_inductive_input_is_rejected(table, network, bias, model):
    ctx = sizer.context(table, FREQUENCY, network, model, bias)
    with np.errstate(invalid="ignore", divide="ignore"):
        assert sizer.match(ctx, synthetic(10 + 500j, 0))[3][0] == sizer.LG_INDUCTIVE
        assert sizer.match(ctx, synthetic(10 - 500j, 0))[3][0] != sizer.LG_INDUCTIVE


def test_real_part_that_ls_cannot_raise_is_rejected(table, network, bias, model):
    # Without a transfer from gate to source, Ls leaves the gate impedance at 10 ohm
    ctx = sizer.context(table, FREQUENCY, network, model, bias)
    with np.errstate(invalid="ignore", divide="ignore"):
        assert sizer.match(ctx, synthetic(10 - 500j, 0))[3][0] == sizer.LS_SHORT


def test_failed_write_leaves_nothing(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where the netlist's folder should be\n")
    sizing_file = tmp_path / "lna24.toml"
    result = subprocess.run([sys.executable, "-m", "sitvane", "size", *MAIN, "--sizing", str(sizing_file),
                             "--netlist", str(blocker / "lna24_sized.sp"), "--external",
                             str(tmp_path / "lna24_external.sp")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker"]


@pytest.mark.parametrize("end, step, fails", [(0, -1e-6, True), (0, 1e-6, False), (-1, -1e-6, False),
                                              (-1, 1e-6, True)])
def test_load_inductor_range_edges(main_design, table, network, bias, model, end, step, fails):
    # The susceptance that Lload must cancel is set just inside or just outside what the model reaches
    ctx = sizer.context(table, FREQUENCY, network, model, bias)
    reach = (1 / model.impedance(ctx.solver.values, FREQUENCY)).imag
    wanted = reach[end] * (1 - step) if reach[end] < 0 else reach[end] * (1 + step)
    capacitance = network.load + network.out_pad
    admittance = complex(main_design.output.admittance.real, -wanted - ctx.omega * capacitance)
    if fails:
        with pytest.raises(sizer.SizerError, match="no load inductor in the model tunes"):
            sizer.output_network(ctx, main_design.transconductance, admittance, 15.0)
    else:
        # At the lower end a 1 pH load is reachable but too lossy for 15 dB, so only the range
        # message is ruled out
        try:
            lload = sizer.output_network(ctx, main_design.transconductance, admittance, 15.0).lload
        except sizer.SizerError as error:
            assert "no load inductor" not in str(error)
        else:
            assert ctx.solver.values[0] <= lload <= ctx.solver.values[-1]


# M2 from the cascode table

def test_m2_comes_from_the_cascode_table(table, figure):
    device = sizer.Device.from_table(table, 0.13, FREQUENCY, [0.5])
    m1 = table.at(0.5, 0.13, FREQUENCY)
    m2 = table.cascode.at(0.5, 0.13, FREQUENCY)
    assert (device.id[0], device.gm[0], device.cgs[0], device.cgd[0]) == pytest.approx((m1.id, m1.gm, m1.cgs, m1.cgd))
    assert device.matrix[0] == pytest.approx(m1.matrix())
    assert device.m2_matrix[0] == pytest.approx(m2.matrix())
    assert device.m2_sid[0] == pytest.approx(m2.sid)
    assert m2.gds > 1.1 * m1.gds
    figure(f"size: at VGS = 0.5 V M2 has gds {m2.gds * 1e6:.2f} uS and Re(Yss) {m2.yss.real * 1e6:.1f} uS a finger "
           f"from the cascode table, M1 {m1.gds * 1e6:.2f} and {m1.yss.real * 1e6:.1f} uS from the finger table")


def test_m2_is_m1_without_a_cascode_table():
    device = sizer.Device.from_table(Table(characterise.default_table()), 0.13, FREQUENCY, [0.45, 0.5])
    assert np.array_equal(device.m2_matrix, device.matrix)
    assert np.array_equal(device.m2_sid, device.sid)


def test_cascode_node_takes_the_source_of_m2(table, network, bias, model):
    ctx = sizer.context(table, FREQUENCY, network, model, bias)
    device = sizer.Device.from_table(table, 0.13, FREQUENCY, [0.5])
    points = sizer.Points(np.array([20]), np.array([0]), np.array([0.0]))
    core = sizer.core_matrix(ctx, device, points)
    m1 = table.at(0.5, 0.13, FREQUENCY)
    m2 = table.cascode.at(0.5, 0.13, FREQUENCY)
    assert core[0, 1, 1] == pytest.approx(20 * (m1.y22 + m2.yss))


def test_m2_noise_term_reads_the_cascode_table(grid, main_design):
    ctx, device = grid
    index = int(np.argmin(np.abs(device.vgs - main_design.vgs)))
    point = sizer.Points(np.array([main_design.fingers]), np.array([index]), np.array([main_design.cex]))
    arguments = (point, np.array([main_design.ls]), np.array([main_design.lg]))
    terms = sizer.performance(ctx, device, *arguments)[2]
    louder = sizer.performance(ctx, dataclasses.replace(device, m2_sid=2 * device.m2_sid), *arguments)[2]
    assert louder["m2"] == pytest.approx(2 * terms["m2"])
    assert louder["m1"] == pytest.approx(terms["m1"])


def test_output_admittance_takes_m2_from_the_cascode_table(grid, main_design):
    ctx, device = grid
    index = int(np.argmin(np.abs(device.vgs - main_design.vgs)))
    point = sizer.Points(np.array([main_design.fingers]), np.array([index]), np.array([main_design.cex]))
    arguments = (point, np.array([main_design.ls]), np.array([main_design.lg]))
    own = sizer.output_admittance(ctx, device, *arguments)[0]
    alike = dataclasses.replace(device, m2_matrix=device.matrix, m2_sid=device.sid)
    borrowed = sizer.output_admittance(ctx, alike, *arguments)[0]
    assert own.real > 1.1 * borrowed.real


@pytest.mark.parametrize("path, cascode_path, paired", [
    (None, None, True), (characterise.default_table(), None, False),
    (None, characterise.default_cascode_table(), True),
])
def test_typical_table(path, cascode_path, paired):
    assert (size.typical_table(path, cascode_path).cascode is not None) is paired


def test_typical_table_refuses_a_finger_table_as_cascode_table():
    with pytest.raises(TableError, match="a table of bias 'finger' where one of bias 'cascode' is read"):
        size.typical_table(None, characterise.default_table())
