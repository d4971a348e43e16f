"""Sizing for the worst corner: candidates ranked at tt_27 and accepted over the band and the corners."""

import dataclasses
import math

import numpy as np

from sitvane import bias as study
from sitvane import predict, sizer
from sitvane.margins import ROWS
from sitvane.sizing import GRID_UM

# cap_cmim has 1.5 fF per um2 of plate and 0.04 fF per um of edge, drawn here as a square on the 5 nm grid
CMIM_AREA_F = 1.5e-15
CMIM_EDGE_F = 0.04e-15
CMIM_SMALLEST_UM = 1.14
CMIM_LARGEST_UM2 = 5625.0
RLOAD_WIDTH_UM = 1.0

# The corner where the supply budget of the current-against-noise table is taken
HOT = study.MISMATCH_CORNER

# Lg and Ls steps around the tt_27 match, coarse and then fine around the best coarse step
LG_STEPS = np.linspace(-0.08, 0.08, 33)
LS_STEPS = np.linspace(-0.3, 0.9, 25)
LG_FINE = np.linspace(-0.005, 0.005, 11)
LS_FINE = np.linspace(-0.05, 0.05, 11)

# Candidates are taken to the corners with their tt_27 match first. Centring Lg and Ls moves gain
# and NF by a few tenths of a dB at most, so a candidate within this slack still goes on.
SLACK_DB = 0.5
BATCH = 32
NEAREST = 512
CHUNK = 2048


def cmim_sides(capacitance):
    """Side of a square cap_cmim plate in um for each capacitance, NaN where none fits the kit."""
    capacitance = np.asarray(capacitance, dtype=float)
    side = (-4 * CMIM_EDGE_F + np.sqrt((4 * CMIM_EDGE_F) ** 2 + 4 * CMIM_AREA_F * capacitance)) / (2 * CMIM_AREA_F)
    side = np.round(side / GRID_UM) * GRID_UM
    return np.where((side >= CMIM_SMALLEST_UM) & (side * side <= CMIM_LARGEST_UM2), side, np.nan)


def cmim_side(capacitance):
    """Side of a square cap_cmim plate, in um, for a capacitance."""
    side = float(cmim_sides(capacitance))
    if math.isnan(side):
        exact = (-4 * CMIM_EDGE_F + math.sqrt((4 * CMIM_EDGE_F) ** 2 + 4 * CMIM_AREA_F * capacitance)) / (2 * CMIM_AREA_F)
        raise sizer.SizerError(f"{capacitance * 1e15:.1f} fF needs a cap_cmim plate of {exact:.3f} um, outside "
                               f"{CMIM_SMALLEST_UM} um and {CMIM_LARGEST_UM2:g} um2")
    return side


def cmim_capacitance(side):
    return CMIM_AREA_F * side * side + CMIM_EDGE_F * 4 * side


@dataclasses.dataclass(frozen=True)
class Setting:
    """Everything that the corners need besides the candidates."""
    corners: tuple
    tables: dict
    mirrors: dict
    sheets: object
    network: sizer.Network
    model: object
    margins: object
    drawn: study.Drawn

    @property
    def names(self):
        return [corner.name for corner in self.corners]


def setting(corners, tables, mirrors, sheets, network, model, margins, drawn):
    missing = [corner.name for corner in corners if corner.name not in mirrors]
    if missing:
        raise sizer.SizerError(f"the bias study has no row for {', '.join(missing)}")
    for name in (study.TYPICAL, HOT):
        if name not in [corner.name for corner in corners]:
            raise sizer.SizerError(f"the corners lack {name}")
    return Setting(tuple(corners), tables, mirrors, sheets, network, model, margins, drawn)


@dataclasses.dataclass
class Pool:
    """Points of the tt_27 search that can be drawn, as the drawn parts of each and its tt_27 figures."""
    rows: np.ndarray
    sized: predict.Sized
    vgs: np.ndarray
    cex: np.ndarray
    rload: np.ndarray
    reference: np.ndarray
    reference_ohm: np.ndarray

    def __len__(self):
        return len(self.rows)

    def take(self, pick):
        return Pool(self.rows[pick], predict.subset(self.sized, pick), self.vgs[pick], self.cex[pick],
                    self.rload[pick], self.reference[pick], self.reference_ohm[pick])


def outputs(ctx, device, points, lg, ls, voltage_gain_db):
    """Lload and Rload of each point from the network's own transconductance at the design frequency."""
    _, _, _, transconductance, _ = sizer.performance(ctx, device, points, ls, lg)
    admittance = sizer.output_admittance(ctx, device, points, ls, lg)
    lload, _, conductance = sizer.output_networks(ctx, transconductance, admittance, voltage_gain_db)
    return lload, np.where(conductance > 0, 1 / np.where(conductance > 0, conductance, 1.0), np.nan)


def drawn_pool(ctx, device, evaluation, rows, setting, voltage_gain_db, lg=None, ls=None):
    """The drawn parts of the chosen points of the search, with Lg and Ls at the match unless given."""
    points = evaluation.points.take(rows)
    lg = evaluation.lg[rows] if lg is None else lg
    ls = evaluation.ls[rows] if ls is None else ls
    vgs = device.vgs[points.index]
    core = device.id[points.index] * points.fingers
    factor = sizer.mirror_factor(ctx, device, points.index)
    mirror = ctx.bias
    reference = mirror.reference(core, points.fingers, factor)
    reference_ohm = mirror.reference_ohms(reference, vgs, ctx.network.vdd)
    drawn = setting.drawn
    reference_length = setting.sheets.lengths_um("rppd", reference_ohm, drawn.reference_width_um)
    lload, rload = outputs(ctx, device, points, lg, ls, voltage_gain_db)
    rload_length = setting.sheets.lengths_um("rppd", rload, RLOAD_WIDTH_UM)
    cex_side = np.where(points.cex > 0, cmim_sides(points.cex), 0.0)
    network = setting.network
    sized = predict.Sized(
        freq_hz=ctx.freq_hz, length_um=device.length_um, fingers=points.fingers.astype(int), cex_side_um=cex_side,
        cdc_side_um=cmim_side(network.cdc), lg=lg, ls=ls, lload=lload,
        reference_width_um=drawn.reference_width_um, reference_length_um=reference_length,
        rload_width_um=RLOAD_WIDTH_UM, rload_length_um=rload_length, rbias_width_um=drawn.rbias_width_um,
        rbias_length_um=setting.sheets.length_um("rhigh", network.rbias, drawn.rbias_width_um),
        topology=drawn.topology, m3_fingers=drawn.m3_fingers)
    pool = Pool(np.asarray(rows), sized, vgs, points.cex, rload, reference, reference_ohm)
    drawable = np.isfinite(reference_length) & np.isfinite(rload_length) & np.isfinite(cex_side) & np.isfinite(lload)
    return pool.take(np.flatnonzero(drawable))


@dataclasses.dataclass
class Worst:
    """The worst of each binding row over the band and the corners, one entry a candidate."""
    values: dict
    corners: dict
    frequencies: dict
    names: list

    def value(self, row, index):
        return float(self.values[row][index])

    def where(self, row, index):
        corner = self.names[self.corners[row][index]]
        column = self.frequencies[row][index]
        return corner, None if column < 0 else predict.FREQUENCIES_HZ[column]


def corner_figures(setting, sized):
    """Every corner's batch for the candidates. A mirror that no VGS balances leaves NaN."""
    return [predict.corner_batch(corner, sized, setting.tables[corner.name], setting.mirrors[corner.name],
                                 setting.sheets, setting.network, setting.model, strict=False)
            for corner in setting.corners]


def worst(batches, names):
    """The worst corner and band edge of each row. NaN wins, so that a candidate with a failed
    corner is never taken for one that holds."""
    supply = np.stack([batch.supply for batch in batches], axis=1)
    stacks = {"gain": np.stack([batch.gain for batch in batches], axis=1),
              "nf": np.stack([batch.nf for batch in batches], axis=1),
              "s11": np.stack([batch.s11 for batch in batches], axis=1)}
    count = supply.shape[0]
    values, corners, frequencies = {}, {}, {}
    filled = np.where(np.isnan(supply), np.inf, supply)
    corners["current"] = np.argmax(filled, axis=1)
    values["current"] = filled[np.arange(count), corners["current"]]
    frequencies["current"] = np.full(count, -1)
    for row, stack in stacks.items():
        flat = stack.reshape(count, stack.shape[1] * stack.shape[2])
        if ROWS[row] == "max":
            flat = np.where(np.isnan(flat), np.inf, flat)
            index = np.argmax(flat, axis=1)
        else:
            flat = np.where(np.isnan(flat), -np.inf, flat)
            index = np.argmin(flat, axis=1)
        values[row] = flat[np.arange(count), index]
        corners[row], frequencies[row] = np.divmod(index, stack.shape[2])
    values["current"] = np.where(np.isinf(values["current"]), np.nan, values["current"])
    for row in stacks:
        values[row] = np.where(np.isinf(values[row]), np.nan, values[row])
    return Worst(values, corners, frequencies, names)


def slacks(worst, margins):
    """Slack of every row against its target, NaN counting as a miss."""
    found = {}
    for row, target in margins.targets.items():
        value = worst.values[row]
        found[row] = np.where(np.isnan(value), -np.inf, np.vectorize(target.slack, otypes=[float])(value)
                              if len(value) else value)
    return found


def shortfalls(worst, margins):
    """The sum over the rows of how far each misses its target, in dB."""
    total = np.zeros(len(worst.values["current"]))
    for row, target in margins.targets.items():
        total = total + np.array([target.shortfall_db(value) for value in worst.values[row]])
    return total


def centre(setting, pool, batches):
    """Lg and Ls for the least worst S11 over the band, the corners and both loads of OUT, with
    Re(Zin) at tt_27 and the design frequency held near the source resistance under both loads."""
    sized = pool.sized
    count = len(pool)
    states = []
    for corner, batch in zip(setting.corners, batches):
        mirror = setting.mirrors[corner.name]
        around = predict.corner_network(corner, sized, mirror, setting.sheets, setting.network)
        cex, _, rload = predict.drawn_values(corner, sized, setting.sheets)
        for freq_hz in predict.FREQUENCIES_HZ:
            ctx, _, _, matrices = predict.open_source(
                setting.tables[corner.name], corner, sized, batch.vgs, around, setting.model,
                np.broadcast_to(cex, (count,)), freq_hz,
                lambda ctx: predict.output_loads(ctx, sized, around, np.broadcast_to(rload, (count,))))
            typical = corner.name == study.TYPICAL and freq_hz == sized.freq_hz
            states += [(typical, ctx, matrices[name]) for name in predict.LOADS]
    lg, ls = np.asarray(sized.lg, dtype=float), np.asarray(sized.ls, dtype=float)
    for lg_steps, ls_steps in ((LG_STEPS, LS_STEPS), (LG_FINE, LS_FINE)):
        trial_lg = lg[:, None, None] * (1 + lg_steps[None, :, None]) * np.ones((1, 1, len(ls_steps)))
        trial_ls = ls[:, None, None] * (1 + ls_steps[None, None, :]) * np.ones((1, len(lg_steps), 1))
        reflection = np.zeros(trial_lg.shape)
        allowed = (trial_lg >= sizer.SMALLEST_INDUCTOR_H) & (trial_ls >= sizer.SMALLEST_INDUCTOR_H)
        for typical, ctx, matrices in states:
            zin = predict.input_impedance(ctx, matrices, trial_lg, trial_ls)
            source = setting.network.source_ohm
            reflection = np.maximum(reflection, np.abs((zin - source) / (zin + source)))
            if typical:
                allowed &= np.abs(zin.real - source) <= setting.margins.re_zin_ohm
        reflection = np.where(allowed, reflection, np.inf).reshape(count, -1)
        pick = np.argmin(reflection, axis=1)
        lg = trial_lg.reshape(count, -1)[np.arange(count), pick]
        ls = trial_ls.reshape(count, -1)[np.arange(count), pick]
        lost = np.isinf(reflection[np.arange(count), pick])
        lg, ls = np.where(lost, np.nan, lg), np.where(lost, np.nan, ls)
    return lg, ls


@dataclasses.dataclass
class Checked:
    """Candidates with Lg and Ls centred, at every corner."""
    pool: Pool
    worst: Worst
    slack: dict
    shortfall: np.ndarray
    batches: list

    @property
    def holds(self):
        return self.holds_without(())

    def holds_without(self, rows):
        return np.all(np.stack([value >= 0 for row, value in self.slack.items() if row not in rows]), axis=0)


def check(ctx, device, evaluation, setting, rows, voltage_gain_db):
    """Centre Lg and Ls of the given points of the search, draw them again and take them to the corners."""
    pool = drawn_pool(ctx, device, evaluation, rows, setting, voltage_gain_db)
    if not len(pool):
        return None
    batches = corner_figures(setting, pool.sized)
    lg, ls = centre(setting, pool, batches)
    good = np.isfinite(lg)
    if not np.any(good):
        return None
    pool = drawn_pool(ctx, device, evaluation, pool.rows[good], setting, voltage_gain_db, lg[good], ls[good])
    if not len(pool):
        return None
    batches = corner_figures(setting, pool.sized)
    found = worst(batches, setting.names)
    return Checked(pool, found, slacks(found, setting.margins), shortfalls(found, setting.margins), batches)


def screen(ctx, device, evaluation, setting, rows, voltage_gain_db, free=(), prune=True):
    """Candidates at the corners with their tt_27 match, for the order in which they are centred,
    with the supply current at the hot corner. tt_27 goes first, then the supply at every corner,
    and when pruning, only the candidates that stay near their targets go on to the band at every corner."""
    margins = setting.margins
    names = setting.names
    typical = next(corner for corner in setting.corners if corner.name == study.TYPICAL)
    pool = drawn_pool(ctx, device, evaluation, rows, setting, voltage_gain_db)
    parts = []
    for start in range(0, len(pool), CHUNK):
        part = pool.take(np.arange(start, min(start + CHUNK, len(pool))))

        # tt_27 over the band
        batch = predict.corner_batch(typical, part.sized, setting.tables[typical.name], setting.mirrors[typical.name],
                                     setting.sheets, setting.network, setting.model, strict=False)
        slack = slacks(worst([batch], [typical.name]), margins)
        near = (slack["current"] >= 0) & (slack["gain"] >= -SLACK_DB)
        if "nf" not in free:
            near &= slack["nf"] >= -SLACK_DB
        if prune:
            part = part.take(np.flatnonzero(near))
        if not len(part):
            continue

        # Supply at every corner
        supplies = [predict.corner_supply(corner, part.sized, setting.tables[corner.name],
                                          setting.mirrors[corner.name], setting.sheets, strict=False)
                    for corner in setting.corners]
        largest = np.max(np.stack([np.where(np.isnan(found[0]), np.inf, found[0]) for found in supplies]), axis=0)
        keep = np.flatnonzero(largest <= margins.targets["current"].target if prune else np.isfinite(largest))
        part = part.take(keep)
        if not len(part):
            continue
        supplies = [tuple(value[keep] for value in found) for found in supplies]

        # The band at every corner
        batches = [predict.corner_batch(corner, part.sized, setting.tables[corner.name], setting.mirrors[corner.name],
                                        setting.sheets, setting.network, setting.model, strict=False, bias=bias)
                   for corner, bias in zip(setting.corners, supplies)]
        parts.append((part, worst(batches, names), batches[names.index(HOT)].supply))
    return parts


@dataclasses.dataclass
class Answer:
    """The pick of the corner sizing, or the candidate of least shortfall when none holds."""
    checked: Checked
    index: int
    holds: bool
    screened: int
    centred: int


def rank_key(evaluation, checked, rank):
    if rank == "fom":
        return -evaluation.fom[checked.pool.rows]
    return checked.worst.values["nf"]


def screened_rows(ctx, device, evaluation, setting, voltage_gain_db, free=()):
    """The accepted points of the search at the corners with their tt_27 match."""
    accepted = np.flatnonzero(evaluation.reasons == sizer.ACCEPTED)
    return screen(ctx, device, evaluation, setting, accepted, voltage_gain_db, free)


def choose(ctx, device, evaluation, setting, voltage_gain_db, rank="fom", budget=None, parts=None, free=()):
    """The best candidate by FoM at tt_27, or by least worst NF, that holds every row with its margin
    except those left free. With a budget, its supply at the hot corner must also stay within it."""
    margins = setting.margins
    if parts is None:
        parts = screened_rows(ctx, device, evaluation, setting, voltage_gain_db, free)

    # The corners with the tt_27 match, as a screen
    survivors, keys = [], []
    screened = 0
    for part, found, hot in parts:
        screened += len(part)
        slack = slacks(found, margins)
        near = (slack["current"] >= 0) & (slack["gain"] >= -SLACK_DB)
        if not free:
            near &= slack["nf"] >= -SLACK_DB
        if budget is not None:
            near &= hot <= budget
        survivors.append(part.rows[near])
        keys.append(-evaluation.fom[part.rows[near]] if rank == "fom" else found.values["nf"][near])
    survivors = np.concatenate(survivors) if survivors else np.array([], dtype=int)
    keys = np.concatenate(keys) if keys else np.array([])
    order = survivors[np.lexsort((survivors, keys))]

    # Centre in order, a batch at a time
    centred = 0
    for start in range(0, len(order), BATCH):
        checked = check(ctx, device, evaluation, setting, order[start:start + BATCH], voltage_gain_db)
        if checked is None:
            continue
        centred += len(checked.pool)
        holds = checked.holds_without(free)
        if budget is not None:
            holds &= checked.batches[setting.names.index(HOT)].supply <= budget
        if np.any(holds):
            key = rank_key(evaluation, checked, rank)
            candidates = np.flatnonzero(holds)
            index = int(candidates[np.lexsort((checked.pool.rows[candidates], key[candidates]))[0]])
            return Answer(checked, index, True, screened, centred)
    return None


def least_shortfall(ctx, device, evaluation, setting, voltage_gain_db):
    """The candidate that misses its targets by least. The search for it is bounded: the NEAREST
    points of least shortfall at tt_27 go to the corners, and the best BATCH of those are centred."""
    margins = setting.margins
    accepted = np.flatnonzero(evaluation.reasons == sizer.ACCEPTED)
    pool = drawn_pool(ctx, device, evaluation, accepted, setting, voltage_gain_db)
    if not len(pool):
        raise sizer.SizerError("no point of the search can be drawn")
    typical = next(corner for corner in setting.corners if corner.name == study.TYPICAL)
    batch = predict.corner_batch(typical, pool.sized, setting.tables[typical.name], setting.mirrors[typical.name],
                                 setting.sheets, setting.network, setting.model, strict=False)
    local = worst([batch], [typical.name])
    nearest = pool.rows[np.argsort(shortfalls(local, margins), kind="stable")[:NEAREST]]
    parts = screen(ctx, device, evaluation, setting, nearest, voltage_gain_db, prune=False)
    if not parts:
        raise sizer.SizerError("no candidate balances its mirror at every corner")
    rows = np.concatenate([part.rows for part, _, _ in parts])
    totals = np.concatenate([shortfalls(found, margins) for _, found, _ in parts])
    checked = check(ctx, device, evaluation, setting, rows[np.argsort(totals, kind="stable")[:BATCH]],
                    voltage_gain_db)
    if checked is None:
        raise sizer.SizerError("no candidate of least shortfall could be centred")
    index = int(np.lexsort((checked.pool.rows, checked.shortfall))[0])
    return Answer(checked, index, bool(checked.holds[index]), len(rows), len(checked.pool))


@dataclasses.dataclass(frozen=True)
class Row:
    """The worst of one binding row with where it falls and how it stands against its target."""
    row: str
    value: float
    corner: str
    freq_hz: float | None
    limit: float
    target: float
    slack: float
    margin: str

    @property
    def holds(self):
        return self.slack >= 0


@dataclasses.dataclass(frozen=True)
class Result:
    design: sizer.Design
    sized: predict.Sized
    rows: tuple
    holds: bool
    screened: int
    centred: int
    best: sizer.Alternative
    hot_supply: float

    @property
    def missed(self):
        return [row.row for row in self.rows if not row.holds]


def centred_design(ctx, device, found, answer, voltage_gain_db, power_cap):
    """The pick at tt_27 and the design frequency, with its centred Lg and Ls."""
    evaluation = found.evaluation
    pool = answer.checked.pool
    row = int(pool.rows[answer.index])
    lg = np.array([float(pool.sized.lg[answer.index])])
    ls = np.array([float(pool.sized.ls[answer.index])])
    point = evaluation.points.take(np.array([row]))
    gain, noise_factor, terms, transconductance, delivery = sizer.performance(ctx, device, point, ls, lg)
    open_source = np.linalg.inv(sizer.core_matrix(ctx, device, point))
    zin = ctx.impedance(lg) + sizer.pad_impedance(ctx, sizer.gate_impedance(open_source, ctx.impedance(ls)))
    power = evaluation.power[[row]]
    fom = np.array([sizer.equations.fom(gain[0], noise_factor[0], power[0], ctx.freq_hz)])
    single = sizer.Evaluation(point, np.array([sizer.ACCEPTED], dtype=object), ls, lg, zin, gain, noise_factor, terms,
                              transconductance, delivery, power, fom, evaluation.supply[[row]],
                              evaluation.cascode_ratio[[row]])
    design = sizer.design(ctx, device, single, 0, voltage_gain_db, power_cap, sizer.reasons(evaluation), found.binds)
    return dataclasses.replace(design, rule=sizer.alternative(device, evaluation, found.rule),
                               floor=sizer.alternative(device, evaluation, found.floor))


def result_rows(checked, index, margins):
    rows = []
    for name, target in margins.targets.items():
        corner, freq_hz = checked.worst.where(name, index)
        value = checked.worst.value(name, index)
        rows.append(Row(name, value, corner, freq_hz, target.limit, target.target,
                        float(target.slack(value)) if math.isfinite(value) else -math.inf, target.margin))
    return tuple(rows)


def check_budget(budget):
    if budget is not None and not (isinstance(budget, (int, float)) and math.isfinite(budget) and budget > 0):
        raise sizer.SizerError(f"the supply budget must be a positive current, not {budget}")


def search_context(freq_hz, power_cap, voltage_gain_db, table, network, mirror, model, length_um):
    sizer.check_request(freq_hz, power_cap, voltage_gain_db)
    if mirror is None:
        raise sizer.SizerError("the corner sizing needs the bias, since it spends supply current")
    ctx = sizer.context(table, freq_hz, sizer.search_network(network, mirror), model, mirror)
    return ctx, sizer.Device.from_table(table, length_um, freq_hz)


def size(freq_hz, power_cap, voltage_gain_db, table, network, mirror, model, setting, length_um=0.13,
         cascode_limit=sizer.CASCODE_LIMIT, rank="fom", budget=None):
    """The best candidate that holds every binding row with its margin at the worst corner and band
    edge, or the candidate of least shortfall, which the result marks as missing rows."""
    check_budget(budget)
    ctx, device = search_context(freq_hz, power_cap, voltage_gain_db, table, network, mirror, model, length_um)
    # tt_27 is one of the corners, so its supply alone rules a point out before it is matched
    supply_cap = setting.margins.targets["current"].target
    with np.errstate(invalid="ignore", divide="ignore"):
        found = sizer.search(ctx, device, power_cap, cascode_limit=cascode_limit, supply_cap=supply_cap)
        sizer.check_reach(ctx, device, found.evaluation, voltage_gain_db)
        answer = choose(ctx, device, found.evaluation, setting, voltage_gain_db, rank, budget)
        if answer is None:
            answer = least_shortfall(ctx, device, found.evaluation, setting, voltage_gain_db)
        design = centred_design(ctx, device, found, answer, voltage_gain_db, power_cap)
    checked = answer.checked
    rows = result_rows(checked, answer.index, setting.margins)
    hot = setting.names.index(HOT)
    return Result(design, predict.subset(checked.pool.sized, np.array([answer.index])), rows, answer.holds,
                  answer.screened, answer.centred, sizer.alternative(device, found.evaluation, found.choice),
                  float(checked.batches[hot].supply[answer.index]))


@dataclasses.dataclass(frozen=True)
class Step:
    """One line of the current-against-noise table."""
    budget: float
    holds: bool = False
    fingers: int | None = None
    vgs: float = math.nan
    cex: float = math.nan
    nf: float = math.nan
    nf_corner: str = ""
    nf_freq_hz: float = math.nan
    hot_supply: float = math.nan
    typical_supply: float = math.nan
    fom: float = math.nan
    s11: float = math.nan


BUDGETS = tuple(step * 25e-6 for step in range(10, 23))


def current_table(freq_hz, voltage_gain_db, table, network, mirror, model, setting, budgets=BUDGETS, length_um=0.13,
                  cascode_limit=sizer.CASCODE_LIMIT):
    """For each supply budget at the hot corner, the candidate of least worst-corner NF that holds the
    other binding rows with their margins, and whether its NF holds too."""
    for budget in budgets:
        check_budget(budget)
    ctx, device = search_context(freq_hz, None, voltage_gain_db, table, network, mirror, model, length_um)
    steps = []
    with np.errstate(invalid="ignore", divide="ignore"):
        evaluation = sizer.evaluate(ctx, device, sizer.grid(device, sizer.FINGERS, sizer.CEX_F), None, cascode_limit,
                                    setting.margins.targets["current"].target)
        sizer.check_reach(ctx, device, evaluation, voltage_gain_db)
        parts = screened_rows(ctx, device, evaluation, setting, voltage_gain_db, ("nf",))
        typical = setting.names.index(study.TYPICAL)
        hot = setting.names.index(HOT)
        for budget in budgets:
            answer = choose(ctx, device, evaluation, setting, voltage_gain_db, "nf", budget, parts, ("nf",))
            if answer is None:
                steps.append(Step(budget))
                continue
            checked, index = answer.checked, answer.index
            corner, freq = checked.worst.where("nf", index)
            row = int(checked.pool.rows[index])
            steps.append(Step(
                budget, bool(checked.slack["nf"][index] >= 0), int(evaluation.points.fingers[row]),
                float(checked.pool.vgs[index]),
                float(evaluation.points.cex[row]), checked.worst.value("nf", index), corner, freq,
                float(checked.batches[hot].supply[index]), float(checked.batches[typical].supply[index]),
                float(evaluation.fom[row]), checked.worst.value("s11", index)))
    return steps
