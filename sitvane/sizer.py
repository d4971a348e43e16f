"""The figure-of-merit search of the one-stage LNA reference, on the characterised device."""

import dataclasses
import math
from pathlib import Path

import numpy as np

from sitvane import bias as study
from sitvane import equations, inductor, sizing
from sitvane.sizing import ROOT

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
NETWORK = ROOT / "sizing" / "network.toml"
BIAS = study.BIAS

# Search grid and limits
FINGERS = range(1, 129)
CEX_F = tuple(step * 10e-15 for step in range(51))
CASCODE_LIMIT = 0.3
SMALLEST_INDUCTOR_H = 1e-9
CDC_RANGE_F = (1e-12, 2e-12)
SMALLEST_RBIAS_OHM = 200e3
SMALLEST_VOLTAGE_GAIN_DB = 15.0

# The tile's voltage gain, the highest that keeps the largest device voltage of the compression
# bench 0.1 V under the model card's limit at its worst corner, ff_wcs_85.
TILE_VOLTAGE_GAIN_DB = 28.5
CHUNK = 4096

# Reasons for rejecting a point, in the order they are tested
OVER_CAP = "over the power cap"
OVER_SUPPLY = "supply at tt_27 above the current target"
CASCODE_NODE = "w Cx/gm2 above its limit"
ABOVE_50_OHM = "Re(Zin) above 50 ohm at Ls = 0"
LG_Q = "Lg would need Q(L) of zero or less"
LG_SRF = "Lg would lie past its self-resonance"
LG_INDUCTIVE = "the input is inductive before Lg"
LS_SHORT = "no Ls below Q(L) = 0 or self-resonance gives 50 ohm"
SMALL_INDUCTOR = "Ls or Lg below 1 nH"
ACCEPTED = ""


class SizerError(ValueError):
    pass


def _numbers(path, keys):
    path = Path(path)
    data = sizing.load(path, SizerError, "file")
    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizerError(f"{path}: {key} must be a number")
        values[key] = float(value)
    return values


@dataclasses.dataclass(frozen=True)
class Network:
    vdd: float
    source_ohm: float
    rfin_pad: float
    cdc: float
    cdc_plate_ratio: float
    gate: float
    rbias: float
    out_pad: float
    load: float

    @property
    def plate(self):
        return self.cdc * self.cdc_plate_ratio


def read_network(path=NETWORK):
    keys = ("vdd_v", "source_ohm", "rfin_pad_f", "cdc_f", "cdc_plate_ratio", "gate_f", "rbias_ohm", "out_pad_f",
            "load_f")
    values = _numbers(path, keys)
    network = Network(*(values[key] for key in keys))
    if not CDC_RANGE_F[0] * (1 - 1e-9) <= network.cdc <= CDC_RANGE_F[1] * (1 + 1e-9):
        raise SizerError(f"{path}: Cdc must lie between 1 and 2 pF")
    if network.rbias < SMALLEST_RBIAS_OHM:
        raise SizerError(f"{path}: Rbias must be 200 kohm or more")
    if min(network.rfin_pad, network.cdc_plate_ratio, network.gate, network.out_pad, network.load) < 0:
        raise SizerError(f"{path}: a capacitance is negative")
    if network.vdd <= 0 or network.source_ohm <= 0:
        raise SizerError(f"{path}: vdd_v and source_ohm must be positive")
    return network


def read_bias(path=BIAS, table=study.CORNERS_TABLE):
    """The mirror at tt_27, which splits the supply current that the search spends."""
    return study.read_mirror(path, table, study.TYPICAL)


@dataclasses.dataclass(frozen=True)
class Device:
    """One finger over the VGS grid of the table, as arrays. M1's figures come from the finger
    table. M2's admittance matrix and drain noise come from the cascode table at the same VGS of
    M1 when the table has one paired to it, and are M1's own otherwise."""
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    cgs: np.ndarray
    cgd: np.ndarray
    cx: np.ndarray
    matrix: np.ndarray
    sid: np.ndarray
    length_um: float
    table: object
    freq_hz: float
    m2_matrix: np.ndarray
    m2_sid: np.ndarray

    @classmethod
    def from_table(cls, table, length_um, freq_hz, vgs_values=None):
        if vgs_values is None:
            block = table.block(length_um, freq_hz)
            vgs_values = block[:, 1]
        vgs_values = np.atleast_1d(np.asarray(vgs_values, dtype=float))
        point = table.points(vgs_values, length_um, freq_hz)
        matrix = np.moveaxis(point.matrix(), -1, 0)
        cascode = table.cascode.points(vgs_values, length_um, freq_hz) if table.cascode else point
        return cls(vgs=point.vgs, id=point.id, gm=point.gm, gds=point.gds, cgs=point.cgs, cgd=point.cgd,
                   cx=point.cdd - point.cgd + point.css, matrix=matrix, sid=point.sid,
                   length_um=length_um, table=table, freq_hz=freq_hz,
                   m2_matrix=np.moveaxis(cascode.matrix(), -1, 0), m2_sid=cascode.sid)

    def slope(self, vgs):
        """gds/id of one finger at any VGS of the table."""
        point = self.table.points(np.atleast_1d(np.asarray(vgs, dtype=float)), self.length_um, self.freq_hz)
        found = point.gds / point.id
        return found if np.ndim(vgs) else float(found[0])


@dataclasses.dataclass(frozen=True)
class Context:
    """One frequency of a circuit whose inductors have their loss set at the design frequency."""
    freq_hz: float
    network: Network
    model: inductor.Model
    solver: inductor.Solver
    kelvin: float
    bias: study.Mirror | None
    design_hz: float

    @property
    def omega(self):
        return 2 * math.pi * self.freq_hz

    def supply(self, core_current, fingers, factor):
        return self.bias.supply(core_current, fingers, factor) if self.bias else core_current

    def power(self, core_current, fingers, factor):
        return equations.power(self.network.vdd, self.supply(core_current, fingers, factor))

    def impedance(self, inductance):
        return self.model.impedance(inductance, self.design_hz, self.freq_hz)

    def resistance(self, inductance):
        return self.model.resistance(inductance, self.design_hz)


def mirror_factor(ctx, device, index):
    """The mirror's k at the VGS of each point, or nothing without a bias branch."""
    if ctx.bias is None:
        return None
    return ctx.bias.factor_at(device.vgs[index], device.gds[index] / device.id[index],
                              device.slope(ctx.bias.gate_voltage))


def context(table, freq_hz, network, model, bias, design_hz=None, kelvin=None):
    kelvin = float(table.conditions["temp_c"]) + 273.15 if kelvin is None else kelvin
    design_hz = freq_hz if design_hz is None else design_hz
    return Context(freq_hz, network, model, model.solver(design_hz), kelvin, bias, design_hz)


@dataclasses.dataclass
class Points:
    """Candidate points of the search, one entry each."""
    fingers: np.ndarray
    index: np.ndarray
    cex: np.ndarray

    def __len__(self):
        return len(self.fingers)

    def take(self, pick):
        return Points(self.fingers[pick], self.index[pick], self.cex[pick])


def grid(device, fingers, cex_values):
    fingers, index, cex = np.meshgrid(np.asarray(fingers), np.arange(len(device.vgs)), np.asarray(cex_values),
                                      indexing="ij")
    return Points(fingers.ravel(), index.ravel(), cex.ravel())


def core_matrix(ctx, device, points):
    """Gate, drain and source of M1 with Cex, Rbias and the gate parasitic, and M2 at the drain,
    as an open-source admittance matrix."""
    fingers = points.fingers[:, None, None]
    matrix = device.matrix[points.index] * fingers
    jw = 1j * ctx.omega
    cex = jw * points.cex
    matrix[:, 0, 0] += cex + 1 / ctx.network.rbias + jw * ctx.network.gate
    matrix[:, 2, 2] += cex
    matrix[:, 0, 2] -= cex
    matrix[:, 2, 0] -= cex
    matrix[:, 1, 1] += device.m2_matrix[points.index, 2, 2] * points.fingers
    return matrix


def gate_impedance(open_source, source_impedance):
    """Impedance into the gate with an impedance from the source to ground."""
    gate, source = open_source[:, 0, :], open_source[:, 2, :]
    return gate[:, 0] - gate[:, 2] * source[:, 0] / (source_impedance + source[:, 2])


def pad_impedance(ctx, gate):
    """Impedance at the RFIN pad, through Cdc, with the pad and the Cdc plate to ground."""
    jw = 1j * ctx.omega
    chain = 1 / (jw * ctx.network.cdc) + gate
    return 1 / (jw * (ctx.network.rfin_pad + ctx.network.plate) + 1 / chain)


def input_impedance(ctx, open_source, ls):
    """Lg for resonance and the impedance that the port then sees, for each Ls."""
    source = ctx.impedance(ls)
    pad = pad_impedance(ctx, gate_impedance(open_source, source))
    lg = ctx.solver.value(-pad.imag)
    return lg, ctx.impedance(lg) + pad


def match(ctx, open_source):
    """Ls and Lg that make the input 50 ohm at the design frequency, with the reason for each miss."""
    count = len(open_source)
    top = ctx.solver.values[-1]
    steps = np.concatenate([[0.0], np.geomspace(1e-11, top, 48)])
    residual = np.empty((count, len(steps)))
    for column, ls in enumerate(steps):
        _, impedance = input_impedance(ctx, open_source, np.full(count, ls))
        residual[:, column] = impedance.real - ctx.network.source_ohm

    # Lg at Ls = 0
    reasons = np.full(count, ACCEPTED, dtype=object)
    reactance = -pad_impedance(ctx, gate_impedance(open_source, 0.0)).imag
    unreachable = np.isnan(residual[:, 0])
    reasons[unreachable & (reactance < ctx.solver.reactance[0])] = LG_INDUCTIVE
    reasons[unreachable & (reactance >= ctx.solver.reactance[0])] = LG_Q if ctx.solver.bound_by_q else LG_SRF
    reasons[~unreachable & (residual[:, 0] > 0)] = ABOVE_50_OHM

    # First step where Re(Zin) reaches 50 ohm, with every step before it still below
    below = residual < 0
    reached = residual >= 0
    crossing = np.argmax(reached, axis=1)
    before = np.arange(len(steps))[None, :] < crossing[:, None]
    clean = np.all(below | ~before, axis=1)
    found = reached.any(axis=1) & (crossing > 0) & clean
    reasons[(reasons == ACCEPTED) & ~found] = LS_SHORT

    # Bisection inside the bracket
    good = reasons == ACCEPTED
    low = np.where(good, steps[np.maximum(crossing - 1, 0)], 0.0)
    high = np.where(good, steps[crossing], 0.0)
    for _ in range(40):
        middle = 0.5 * (low + high)
        _, impedance = input_impedance(ctx, open_source, middle)
        over = impedance.real - ctx.network.source_ohm >= 0
        high = np.where(over, middle, high)
        low = np.where(over, low, middle)
    ls = np.where(good, 0.5 * (low + high), np.nan)
    lg, impedance = input_impedance(ctx, open_source, np.where(good, ls, 0.0))

    # A bond wire alone is about 1 nH, so no external part can be smaller
    reasons[good & ((ls < SMALLEST_INDUCTOR_H) | (lg < SMALLEST_INDUCTOR_H))] = SMALL_INDUCTOR
    kept = (reasons == ACCEPTED) | (reasons == SMALL_INDUCTOR)
    return np.where(kept, ls, np.nan), np.where(kept, lg, np.nan), impedance, reasons


def stage_matrix(ctx, device, points, ls, lg):
    """Node admittance matrix of port, pad, gate, drain and source, with the port's 50 ohm."""
    network = ctx.network
    jw = 1j * ctx.omega
    lg_model = 1 / ctx.impedance(lg)
    nodes = np.zeros((len(points), 5, 5), dtype=complex)
    nodes[:, 0, 0] = 1 / network.source_ohm + lg_model
    nodes[:, 0, 1] = nodes[:, 1, 0] = -lg_model
    nodes[:, 1, 1] = lg_model + jw * (network.rfin_pad + network.plate + network.cdc)
    nodes[:, 1, 2] = nodes[:, 2, 1] = -jw * network.cdc
    nodes[:, 2:, 2:] = core_matrix(ctx, device, points)
    nodes[:, 2, 2] += jw * network.cdc
    nodes[:, 4, 4] += 1 / ctx.impedance(ls)
    return nodes


def output_admittance(ctx, device, points, ls, lg):
    """Admittance into the M2 drain with the port terminated."""
    per_finger = device.m2_matrix[points.index] * points.fingers[:, None, None]
    nodes = np.zeros((len(points), 6, 6), dtype=complex)
    nodes[:, :5, :5] = stage_matrix(ctx, device, points, ls, lg)
    nodes[:, 5, 5] = per_finger[:, 1, 1]
    nodes[:, 5, 3] = per_finger[:, 1, 2]
    nodes[:, 3, 5] = per_finger[:, 2, 1]
    unit = np.zeros((len(points), 6, 1), dtype=complex)
    unit[:, 5] = 1
    return 1 / np.linalg.solve(nodes, unit)[:, 5, 0]


def performance(ctx, device, points, ls, lg):
    """Eq. 2 gain, Eq. 3 noise factor by terms, and the short-circuit transconductance of the stage
    from the port's EMF, for matched points."""
    count = len(points)
    network = ctx.network
    omega = ctx.omega
    jw = 1j * omega
    fingers = points.fingers
    per_finger = device.matrix[points.index]

    lg_series = 1 / (ctx.resistance(lg) + jw * lg)
    ls_series = 1 / (ctx.resistance(ls) + jw * ls)
    nodes = stage_matrix(ctx, device, points, ls, lg)

    # Output current into the M2 drain with OUT shorted, by the adjoint of the network
    output = np.zeros((count, 5), dtype=complex)
    output[:, 3] = device.m2_matrix[points.index, 1, 2] * fingers
    weight = np.linalg.solve(np.transpose(nodes, (0, 2, 1)), output[:, :, None])[:, :, 0]
    port, pad, gate, drain, source = weight.T

    # Noise at the output by source, against the port's own at 290 K
    thermal = 4 * BOLTZMANN * ctx.kelvin
    y11 = per_finger[:, 0, 0] * fingers
    gate_series = thermal * (1 / y11).real
    # The table's Sid was taken with the gate shorted, so it holds the gate-resistance noise
    # through Y21. That share is taken out here and the gate noise added in series instead.
    gate_sid = thermal * (1 / per_finger[:, 0, 0]).real * np.abs(per_finger[:, 1, 0]) ** 2
    channel = device.sid[points.index] - gate_sid
    if np.any(channel <= 0):
        raise SizerError("the drain noise of the table is below the share of its gate resistance")
    channel = channel * fingers
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN / network.source_ohm * np.abs(port) ** 2
    terms = {
        "lg": thermal * lg_series.real * np.abs(pad - port) ** 2,
        "gate": gate_series * np.abs(fingers * (gate * per_finger[:, 0, 0] + drain * per_finger[:, 1, 0]
                                                + source * per_finger[:, 2, 0])) ** 2,
        "rbias": thermal / network.rbias * np.abs(gate) ** 2,
        "ls": thermal * ls_series.real * np.abs(source) ** 2,
        "m1": channel * np.abs(source - drain) ** 2,
        "m2": device.m2_sid[points.index] * fingers * np.abs(drain + 1) ** 2,
    }
    terms = {name: value / reference for name, value in terms.items()}
    noise_factor = 1 + sum(terms.values())

    # Eq. 2 takes the port current at match, vs / 2 Rs, as the current into the composite
    # transistor. The pad, the Cdc plate and the losses of Lg take a share of it, so Eq. 2 is
    # scaled by the square of the current that the network delivers to M1 and Cex.
    drive = np.zeros((count, 5), dtype=complex)
    drive[:, 0] = 1 / network.source_ohm
    voltage = np.linalg.solve(nodes, drive[:, :, None])[:, :, 0]
    into_gate = (jw * network.cdc * (voltage[:, 1] - voltage[:, 2])
                 - voltage[:, 2] * (1 / network.rbias + jw * network.gate))
    delivery = (2 * network.source_ohm * np.abs(into_gate)) ** 2

    gm = device.gm[points.index] * fingers
    gain = delivery * equations.gain(gm, gm, device.cgs[points.index] * fingers, device.cgd[points.index] * fingers,
                                     ctx.freq_hz, points.cex)
    transconductance = port / network.source_ohm
    return gain, noise_factor, terms, transconductance, delivery


@dataclasses.dataclass
class Evaluation:
    """Every point of a grid, with figures where it was matched. Points that only the 1 nH floor
    rejects keep their figures too, so that the cost of the floor can be told."""
    points: Points
    reasons: np.ndarray
    ls: np.ndarray
    lg: np.ndarray
    zin: np.ndarray
    gain: np.ndarray
    noise_factor: np.ndarray
    terms: dict
    transconductance: np.ndarray
    delivery: np.ndarray
    power: np.ndarray
    fom: np.ndarray
    supply: np.ndarray
    cascode_ratio: np.ndarray


def evaluate(ctx, device, points, power_cap=None, cascode_limit=CASCODE_LIMIT, supply_cap=None):
    """Every point matched and scored, or rejected with its reason."""
    count = len(points)
    core = device.id[points.index] * points.fingers
    factor = mirror_factor(ctx, device, points.index)
    supply = ctx.supply(core, points.fingers, factor)
    power = ctx.power(core, points.fingers, factor)
    ratio = ctx.omega * device.cx[points.index] / device.gm[points.index]
    reasons = np.full(count, ACCEPTED, dtype=object)
    if power_cap is not None:
        reasons[power > power_cap] = OVER_CAP
    if supply_cap is not None:
        reasons[(reasons == ACCEPTED) & (supply > supply_cap)] = OVER_SUPPLY
    if cascode_limit is not None:
        reasons[(reasons == ACCEPTED) & (ratio > cascode_limit)] = CASCODE_NODE

    ls = np.full(count, np.nan)
    lg = np.full(count, np.nan)
    zin = np.full(count, np.nan, dtype=complex)
    gain = np.full(count, np.nan)
    noise_factor = np.full(count, np.nan)
    transconductance = np.full(count, np.nan, dtype=complex)
    delivery = np.full(count, np.nan)
    terms = {}
    for start in range(0, count, CHUNK):
        rows = np.arange(start, min(start + CHUNK, count))
        rows = rows[reasons[rows] == ACCEPTED]
        if not len(rows):
            continue
        part = points.take(rows)
        found_ls, found_lg, found_zin, found_reasons = match(ctx, np.linalg.inv(core_matrix(ctx, device, part)))
        reasons[rows] = found_reasons
        ls[rows], lg[rows], zin[rows] = found_ls, found_lg, found_zin
        keep = (found_reasons == ACCEPTED) | (found_reasons == SMALL_INDUCTOR)
        matched = rows[keep]
        if not len(matched):
            continue
        results = performance(ctx, device, points.take(matched), found_ls[keep], found_lg[keep])
        gain[matched], noise_factor[matched], found_terms, transconductance[matched], delivery[matched] = results
        for name, value in found_terms.items():
            terms.setdefault(name, np.full(count, np.nan))[matched] = value

    fom = np.full(count, np.nan)
    good = np.isfinite(gain)
    fom[good] = [equations.fom(g, f, p, ctx.freq_hz) for g, f, p in zip(gain[good], noise_factor[good], power[good])]
    return Evaluation(points, reasons, ls, lg, zin, gain, noise_factor, terms, transconductance, delivery, power, fom,
                      supply, ratio)


def best(evaluation, among=None):
    """Index of the greatest FoM among the accepted points, or among those picked. Ties go to less
    power, then fewer fingers, then lower VGS and less Cex, so that the order of the points never decides."""
    good = evaluation.reasons == ACCEPTED
    if among is not None:
        good = good & among
    good = np.flatnonzero(good)
    if not len(good):
        return None
    points = evaluation.points
    keys = (points.cex[good], points.index[good], points.fingers[good], evaluation.power[good],
            -evaluation.fom[good])
    return int(good[np.lexsort(keys)[0]])


@dataclasses.dataclass
class Search:
    """The best FoM with Cex searched at every power, the answer of the reference's rule, and the
    best point that only the floor on Ls and Lg rejects."""
    evaluation: Evaluation
    choice: int
    binds: bool
    rule: int
    floor: int | None


def search(ctx, device, power_cap=None, fingers=FINGERS, cex_values=CEX_F, cascode_limit=CASCODE_LIMIT,
           supply_cap=None):
    """Best FoM over the whole grid with Cex, under the power cap and the supply cap. The reference's
    rule adds Cex only when the best point without it breaks the power cap, and its answer is kept beside."""
    evaluation = evaluate(ctx, device, grid(device, fingers, cex_values), power_cap, cascode_limit, supply_cap)
    choice = best(evaluation)
    if choice is None:
        if power_cap is not None:
            raise SizerError(f"no point of the grid meets a power cap of {power_cap:g} W")
        if supply_cap is not None:
            raise SizerError(f"no point of the grid meets a supply of {supply_cap * 1e6:.1f} uA at tt_27")
        raise SizerError("no point of the grid can be matched")
    without = evaluate(ctx, device, grid(device, fingers, [0.0]), None, cascode_limit, supply_cap)
    first = best(without)
    binds = first is not None and power_cap is not None and without.power[first] > power_cap
    if first is None or binds:
        rule = choice
    else:
        same = ((evaluation.points.fingers == without.points.fingers[first])
                & (evaluation.points.index == without.points.index[first]) & (evaluation.points.cex == 0))
        rule = int(np.flatnonzero(same)[0])
    floored = evaluation.reasons == SMALL_INDUCTOR
    floor = None
    if np.any(floored):
        candidates = np.flatnonzero(floored)
        floor = int(candidates[np.nanargmax(evaluation.fom[candidates])])
    return Search(evaluation, choice, binds, rule, floor)


def reasons(evaluation):
    """How many points each reason rejected."""
    found = {}
    for reason in evaluation.reasons:
        if reason != ACCEPTED:
            found[reason] = found.get(reason, 0) + 1
    return found


@dataclasses.dataclass(frozen=True)
class Output:
    """The tuned, resistively loaded OUT of the tile."""
    capacitance: float
    admittance: complex
    lload: float
    tank_conductance: float
    rload: float
    tank_alone_db: float
    voltage_gain_db: float
    rload_term: float
    tank_term: float


def output_networks(ctx, transconductance, admittance, voltage_gain_db):
    """Lload that tunes OUT, with the whole inductor model, and the conductance of Rload for the
    voltage gain to the incident wave, vs / 2, as arrays. NaN marks a point that no load
    inductor tunes, and a conductance of zero or less one whose tank alone falls short."""
    network = ctx.network
    admittance = np.asarray(admittance, dtype=complex)
    susceptance = admittance.imag + ctx.omega * (network.load + network.out_pad)
    values = ctx.solver.values
    inductor_susceptance = (1 / ctx.impedance(values)).imag
    wanted = -susceptance
    inside = (inductor_susceptance[0] <= wanted) & (wanted <= inductor_susceptance[-1])
    lload = np.where(inside, np.interp(wanted, inductor_susceptance, values), np.nan)
    tank = np.where(inside, (1 / ctx.impedance(np.where(inside, lload, values[0]))).real, np.nan)
    gm = np.abs(transconductance)
    conductance = 2 * gm / 10 ** (voltage_gain_db / 20) - admittance.real - tank
    return lload, tank, conductance


def output_network(ctx, transconductance, admittance, voltage_gain_db):
    """The tile's OUT for one point, with its noise terms."""
    if voltage_gain_db < SMALLEST_VOLTAGE_GAIN_DB:
        raise SizerError(f"a voltage gain of {voltage_gain_db:g} dB is below the {SMALLEST_VOLTAGE_GAIN_DB:g} dB "
                         f"that the tile keeps")
    network = ctx.network
    lload, tank, rload_conductance = (float(value[0]) for value in
                                      output_networks(ctx, np.array([transconductance]), np.array([admittance]),
                                                      voltage_gain_db))
    susceptance = admittance.imag + ctx.omega * (network.load + network.out_pad)
    if not math.isfinite(lload):
        raise SizerError(f"no load inductor in the model tunes {susceptance / ctx.omega * 1e15:.0f} fF at OUT")
    gm = abs(transconductance)
    tank_alone = 2 * gm / (admittance.real + tank)
    if rload_conductance <= 0:
        raise SizerError(f"the tank alone gives {20 * math.log10(tank_alone):.1f} dB, below the {voltage_gain_db:g} dB "
                         f"asked for")
    rload = 1 / rload_conductance
    voltage_gain = 2 * gm / (admittance.real + tank + rload_conductance)

    # Rload and the tank loss add their noise currents to the output current of the stage
    scale = ctx.kelvin / (REFERENCE_KELVIN * network.source_ohm * gm ** 2)
    return Output(network.load + network.out_pad, admittance, lload, tank, rload, 20 * math.log10(tank_alone),
                  20 * math.log10(voltage_gain), rload_conductance * scale, tank * scale)


@dataclasses.dataclass(frozen=True)
class Alternative:
    """A point of the search that is printed beside the pick."""
    fingers: int
    vgs: float
    cex: float
    ls: float
    fom: float


def alternative(device, evaluation, index):
    if index is None:
        return None
    points = evaluation.points
    return Alternative(int(points.fingers[index]), float(device.vgs[points.index[index]]), float(points.cex[index]),
                       float(evaluation.ls[index]), float(evaluation.fom[index]))


@dataclasses.dataclass(frozen=True)
class Design:
    freq_hz: float
    power_cap: float | None
    binds: bool
    length_um: float
    fingers: int
    vgs: float
    cex: float
    ls: float
    lg: float
    zin: complex
    core_current: float
    supply_current: float
    reference_current: float
    factor: float | None
    power: float
    gain: float
    noise_factor: float
    terms: dict
    fom: float
    transconductance: float
    network_gain: float
    cascode_ratio: float
    output: Output
    rejected: dict
    network: Network
    bias: study.Mirror | None
    model: inductor.Model
    rule: Alternative | None = None
    floor: Alternative | None = None

    @property
    def noise_figure_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def gain_db(self):
        return 10 * math.log10(self.gain)

    @property
    def tile_noise_factor(self):
        return self.noise_factor + self.output.rload_term + self.output.tank_term

    @property
    def tile_noise_figure_db(self):
        return 10 * math.log10(self.tile_noise_factor)


def design(ctx, device, evaluation, choice, voltage_gain_db, power_cap=None, rejected=None, binds=False, rule=None,
           floor=None):
    """The chosen point with its tile output. Rload is set from the network's own transconductance."""
    point = evaluation.points.take(np.array([choice]))
    index = int(point.index[0])
    fingers = int(point.fingers[0])
    ls = evaluation.ls[choice]
    lg = evaluation.lg[choice]
    admittance = complex(output_admittance(ctx, device, point, np.array([ls]), np.array([lg]))[0])
    gain = float(evaluation.gain[choice])
    transconductance = abs(complex(evaluation.transconductance[choice]))
    output = output_network(ctx, transconductance, admittance, voltage_gain_db)
    core = float(device.id[index] * fingers)
    factor = mirror_factor(ctx, device, index)
    factor = None if factor is None else float(factor)
    supply = ctx.supply(core, fingers, factor)
    return Design(
        freq_hz=ctx.freq_hz, power_cap=power_cap, binds=binds,
        length_um=device.length_um, fingers=fingers, vgs=float(device.vgs[index]), cex=float(point.cex[0]),
        ls=float(ls), lg=float(lg),
        zin=complex(evaluation.zin[choice]), core_current=core, supply_current=supply,
        reference_current=ctx.bias.reference(core, fingers, factor) if ctx.bias else 0.0, factor=factor,
        power=float(evaluation.power[choice]),
        gain=gain, noise_factor=float(evaluation.noise_factor[choice]),
        terms={name: float(value[choice]) for name, value in evaluation.terms.items()},
        fom=float(evaluation.fom[choice]), transconductance=transconductance,
        network_gain=float((transconductance * ctx.network.source_ohm) ** 2),
        cascode_ratio=float(evaluation.cascode_ratio[choice]), output=output,
        rejected=rejected or {}, network=ctx.network, bias=ctx.bias, model=ctx.model,
        rule=alternative(device, evaluation, rule), floor=alternative(device, evaluation, floor))


def check_request(freq_hz, power_cap, voltage_gain_db):
    if not (isinstance(freq_hz, (int, float)) and math.isfinite(freq_hz) and freq_hz > 0):
        raise SizerError(f"the frequency must be positive, not {freq_hz}")
    if power_cap is not None and not (math.isfinite(power_cap) and power_cap > 0):
        raise SizerError(f"the power cap must be positive, not {power_cap}")
    if not math.isfinite(voltage_gain_db):
        raise SizerError(f"the voltage gain must be a finite number of dB, not {voltage_gain_db}")
    if voltage_gain_db < SMALLEST_VOLTAGE_GAIN_DB:
        raise SizerError(f"a voltage gain of {voltage_gain_db:g} dB is below the {SMALLEST_VOLTAGE_GAIN_DB:g} dB "
                         f"that the tile keeps")


def tank_alone_db(ctx, device, evaluation):
    """The greatest tile voltage gain that the tank alone gives, with no Rload, over the accepted points."""
    rows = np.flatnonzero(evaluation.reasons == ACCEPTED)
    if not len(rows):
        return math.nan
    points = evaluation.points.take(rows)
    admittance = output_admittance(ctx, device, points, evaluation.ls[rows], evaluation.lg[rows])
    _, tank, _ = output_networks(ctx, evaluation.transconductance[rows], admittance, SMALLEST_VOLTAGE_GAIN_DB)
    gain = 2 * np.abs(evaluation.transconductance[rows]) / (admittance.real + tank)
    gain = gain[np.isfinite(gain) & (gain > 0)]
    return float(20 * np.log10(np.max(gain))) if len(gain) else math.nan


def check_reach(ctx, device, evaluation, voltage_gain_db):
    """Refuse a voltage gain that no accepted point reaches with its tank alone, since no Rload can raise it."""
    reach = tank_alone_db(ctx, device, evaluation)
    if math.isfinite(reach) and voltage_gain_db > reach:
        raise SizerError(f"a voltage gain of {voltage_gain_db:g} dB is above the {reach:.1f} dB that the tank alone "
                         f"gives at any accepted point of the search, and Rload can only lower it")


def search_network(network, bias):
    """The fixed parts as the search counts them, with the bias cell's capacitance at the gate."""
    return dataclasses.replace(network, gate=network.gate + bias.gate_capacitance) if bias else network


def size(freq_hz, power_cap=None, voltage_gain_db=TILE_VOLTAGE_GAIN_DB, table=None, network=None, bias=None, model=None,
         length_um=0.13, cascode_limit=CASCODE_LIMIT, rule=False):
    """Size the stage at one frequency from the device table, by the best FoM with Cex at every
    power, or by the reference's rule when asked."""
    check_request(freq_hz, power_cap, voltage_gain_db)
    ctx = context(table, freq_hz, search_network(network, bias), model, bias)
    device = Device.from_table(table, length_um, freq_hz)
    with np.errstate(invalid="ignore", divide="ignore"):
        found = search(ctx, device, power_cap, cascode_limit=cascode_limit)
        check_reach(ctx, device, found.evaluation, voltage_gain_db)
        rejected = reasons(found.evaluation)
        return design(ctx, device, found.evaluation, found.rule if rule else found.choice, voltage_gain_db, power_cap,
                      rejected, found.binds, found.rule, found.floor)


def gate_input(table, freq_hz, fingers, vgs, cex, ls, network, model, length_um=0.13):
    """Impedance into the M1 gate node, with Cex, Rbias, the gate parasitic, Ls and the cascode."""
    ctx = context(table, freq_hz, network, model, None)
    device = Device.from_table(table, length_um, freq_hz, [vgs])
    point = Points(np.array([fingers]), np.array([0]), np.array([cex]))
    open_source = np.linalg.inv(core_matrix(ctx, device, point))
    return complex(gate_impedance(open_source, model.impedance(np.array([ls]), freq_hz))[0])


def at(table, freq_hz, fingers, vgs, cex, network, model, bias=None, voltage_gain_db=TILE_VOLTAGE_GAIN_DB, length_um=0.13):
    """The design at one given point, matched as the search would match it."""
    ctx = context(table, freq_hz, search_network(network, bias), model, bias)
    device = Device.from_table(table, length_um, freq_hz, [vgs])
    points = Points(np.array([fingers]), np.array([0]), np.array([cex]))
    with np.errstate(invalid="ignore", divide="ignore"):
        evaluation = evaluate(ctx, device, points, cascode_limit=None)
        if evaluation.reasons[0] != ACCEPTED:
            raise SizerError(f"{fingers} fingers at VGS = {vgs:g} V with Cex = {cex * 1e15:g} fF: "
                             f"{evaluation.reasons[0]}")
        return design(ctx, device, evaluation, 0, voltage_gain_db)
