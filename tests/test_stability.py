import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import CASES, load_script, network_deck
from sitvane import bench, bias, spice

SCRIPT = bench.BENCHES / "stability.py"
DECK = bench.BENCHES / "stability.sp"
NETWORKS = CASES / "stability"
CORNERS = {corner.name: corner for corner in bias.read_corners()}
SWEEP_LINE = re.compile(r"^sp dec (\d+) 0\.1g 20g$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")

stability = load_script(SCRIPT)


def grid(points_per_decade=stability.POINTS_PER_DECADE, low=0.1e9, high=20e9):
    """A logarithmic grid like the one that ngspice's dec sweep writes."""
    decades = np.log10(high / low)
    return low * 10 ** (np.arange(int(np.ceil(decades * points_per_decade - 1e-9)) + 1) / points_per_decade)


def plot_of(frequency, s11, s21, s12, s22):
    shape = np.shape(frequency)
    return {"frequency": np.asarray(frequency) + 0j,
            **{name: np.broadcast_to(np.asarray(value, dtype=complex), shape).copy()
               for name, value in zip(stability.VECTORS, (s11, s21, s12, s22))}}


def figures_of(plot, folder, monkeypatch):
    monkeypatch.setattr(spice, "only_plot", lambda path: plot)
    return stability.figures(folder)


# Formulas

def test_factors_against_a_hand_calculation():
    # S11 = 0.6j, S21 = 2, S12 = 0.05j, S22 = 0.5. Then S12 S21 = 0.1j and D = 0.3j - 0.1j = 0.2j.
    # K = (1 - 0.36 - 0.25 + 0.04) / (2 x 0.1) = 2.15.
    # D conj(S11) = 0.2j x -0.6j = 0.12, so mu = (1 - 0.36) / (|0.5 - 0.12| + 0.1) = 0.64 / 0.48 = 4 / 3.
    mu, k = stability.factors(0.6j, 2.0, 0.05j, 0.5)
    assert mu == pytest.approx(4 / 3, abs=1e-12)
    assert k == pytest.approx(2.15, abs=1e-12)

    # With the two reflections swapped the same formula gives (1 - 0.25) / (|0.6j - 0.1j| + 0.1) = 1.25,
    # so a swap of S11 and S22 cannot pass the case above.
    swapped, _ = stability.factors(0.5, 2.0, 0.05j, 0.6j)
    assert swapped == pytest.approx(1.25, abs=1e-12)


def case_deck(name, folder):
    """A test network with the stability bench's own sweep and write lines."""
    return network_deck(DECK, NETWORKS / f"{name}.sp", folder)


def ratio(name):
    match = re.search(r"^\.param a = (\S+)$", (NETWORKS / f"{name}.sp").read_text(), re.MULTILINE)
    assert match, f"{name}.sp sets no a"
    return float(match[1])


@pytest.mark.parametrize("name, stable", [("attenuator", True), ("gain_tee", False)])
def test_matched_tee_against_its_closed_form(tmp_path, figure, name, stable):
    # A matched two-port with S11 = S22 = 0 and S21 = S12 = a has D = -a^2, so mu = 1 / a^2 and
    # K = (1 + a^4) / (2 a^2). K stays above 1 on both sides, and only mu tells them apart.
    a = ratio(name)
    deck = case_deck(name, tmp_path / name)
    spice.run(deck)
    found = stability.figures(deck.parent)
    figure(f"stability: {name} with a = {a:g} reads mu {found['mu_min']:.6f} and K {found['k_min']:.6f}, "
           f"against {1 / a ** 2:.6f} and {(1 + a ** 4) / (2 * a ** 2):.6f}")

    assert found["mu_min"] == pytest.approx(1 / a ** 2, abs=1e-9)
    assert found["k_min"] == pytest.approx((1 + a ** 4) / (2 * a ** 2), abs=1e-9)
    assert (found["mu_min"] > 1) == stable
    assert abs(found["mu_min"] - 1) < 0.011, "the case must lie just past mu = 1"


# The least over the sweep

@pytest.mark.parametrize("order", ["deeper second", "deeper first"])
def test_least_of_two_dips(tmp_path, monkeypatch, order):
    frequency = grid()
    first, second = frequency[1000], frequency[5000]
    depths = (0.3, 0.45) if order == "deeper second" else (0.45, 0.3)
    transmission = 0.5 + sum(depth * np.exp(-((np.log10(frequency / at)) / 0.02) ** 2)
                             for depth, at in zip(depths, (first, second)))
    found = figures_of(plot_of(frequency, 0, transmission, transmission, 0), tmp_path, monkeypatch)

    deeper = second if order == "deeper second" else first
    peak = 0.5 + max(depths)
    assert found["mu_freq_ghz"] == pytest.approx(deeper / 1e9, rel=1e-12)
    assert found["k_freq_ghz"] == pytest.approx(deeper / 1e9, rel=1e-12)
    assert found["mu_min"] == pytest.approx(1 / peak ** 2, rel=1e-9)
    assert found["k_min"] == pytest.approx((1 + peak ** 4) / (2 * peak ** 2), rel=1e-9)


def test_points_above_the_sweep_are_left_out(tmp_path, monkeypatch):
    # ngspice's dec sweep ends one point past 20 GHz, where mu would be least here.
    frequency = grid(high=20.1e9)
    transmission = np.where(frequency > 20e9, 0.9, 0.5)
    found = figures_of(plot_of(frequency, 0, transmission, transmission, 0), tmp_path, monkeypatch)
    assert found["mu_min"] == pytest.approx(4.0)
    assert found["mu_freq_ghz"] <= 20.0


def test_points_below_the_sweep_are_left_out(tmp_path, monkeypatch, capsys):
    # The sweep starts one step below 0.1 GHz, and mu is least at that first point alone.
    frequency = grid(low=0.1e9 / 10 ** (1 / stability.POINTS_PER_DECADE))
    assert frequency[0] < 0.1e9 * (1 - stability.ROUNDING) and frequency[1] == pytest.approx(0.1e9, rel=1e-12)
    transmission = np.where(np.arange(frequency.size) == 0, 0.9, 0.5)
    plot = plot_of(frequency, 0, transmission, transmission, 0)
    found = figures_of(plot, tmp_path, monkeypatch)
    assert found["mu_min"] == pytest.approx(4.0)
    assert found["mu_freq_ghz"] >= 0.1

    # The printed figure
    assert stability.main(["--folder", str(tmp_path)]) == 0
    printed = dict(FIGURE.match(line).groups() for line in capsys.readouterr().out.splitlines())
    assert printed["mu_min"] == "4.0000"
    assert float(printed["mu_freq_ghz"]) >= 0.1


@pytest.mark.parametrize("value, expected", [(0.99996, "0.9999"), (1.00004, "1.0000"), (1.0, "1.0000")])
def test_rounding_never_lifts_mu_to_the_limit(value, expected):
    assert stability.printed(value, 4) == expected


@pytest.mark.parametrize("low, high", [(0.1e9 * (1 + 1e-10), 20e9), (0.1e9, 20e9 * (1 - 1e-10))],
                         ids=["start within rounding", "end within rounding"])
def test_sweep_ends_within_rounding_pass(tmp_path, monkeypatch, low, high):
    # The damaged cases below miss an end by 0.1 percent. Within the simulator's rounding the end still counts.
    frequency = grid()
    frequency[0], frequency[-1] = low, high
    found = figures_of(plot_of(frequency, 0.2, 3.0, 0.01, 0.3), tmp_path, monkeypatch)
    assert found["mu_min"] > 1


# Damaged runs

def damaged(case):
    frequency = grid()
    parts = dict(s11=0.2, s21=3.0, s12=0.01, s22=0.3)
    if case == "nan":
        parts["s22"] = np.where(np.arange(frequency.size) == 40, np.nan, 0.3)
    elif case == "inf":
        parts["s11"] = np.where(np.arange(frequency.size) == 7, np.inf, 0.2)
    elif case == "no reverse path":
        parts["s12"] = 0.0
    elif case == "short of 20 GHz":
        frequency = grid(high=19.98e9)
    elif case == "above 0.1 GHz":
        frequency = grid(low=0.1001e9)
    elif case == "coarse":
        frequency = grid(points_per_decade=stability.POINTS_PER_DECADE - 1)
    elif case == "not increasing":
        frequency = frequency.copy()
        frequency[100] = frequency[99]
    plot = plot_of(frequency, **parts)
    if case == "missing vector":
        del plot["s_2_2"]
    elif case == "unequal lengths":
        plot["s_1_2"] = plot["s_1_2"][:-1]
    elif case == "time scale":
        plot = {"time": plot.pop("frequency"), **plot}
    return plot


@pytest.mark.parametrize("case, reason", [
    ("nan", "s_2_2 is not finite at point 40"),
    ("inf", "s_1_1 is not finite at point 7"),
    ("no reverse path", r"\|S12 S21\| is zero at point 0"),
    ("short of 20 GHz", "does not cover 0.1 to 20 GHz"),
    ("above 0.1 GHz", "does not cover 0.1 to 20 GHz"),
    ("coarse", "coarser than 1/3000 decade"),
    ("not increasing", "does not increase after point 99"),
    ("missing vector", "no vector s_2_2"),
    ("unequal lengths", "hold different numbers of points"),
    ("time scale", "the scale is time, not frequency"),
])
def test_damaged_run_refused(tmp_path, monkeypatch, case, reason):
    with pytest.raises((stability.StabilityError, spice.SpiceError), match=reason):
        figures_of(damaged(case), tmp_path, monkeypatch)


def test_missing_and_garbled_raw_files_fail(tmp_path, capsys):
    assert stability.main(["--folder", str(tmp_path / "absent")]) == 1
    assert "no such run folder" in capsys.readouterr().err

    deck = case_deck("attenuator", tmp_path / "run")
    assert stability.main(["--folder", str(deck.parent)]) == 1
    assert "ngspice wrote no raw file" in capsys.readouterr().err

    spice.run(deck)
    raw = deck.parent / stability.RAW
    raw.write_bytes(raw.read_bytes()[:-100])
    assert stability.main(["--folder", str(deck.parent)]) == 1
    assert "unreadable raw file" in capsys.readouterr().err


# The bench

def element_lines(deck):
    return [line for line in deck.read_text().splitlines()[1:]
            if line.strip() and not line.startswith(("*", ".control", ".endc", ".end", "sp ", "write "))]


def test_bench_holds_the_sparam_tile_with_its_ports():
    sparam = [line for line in element_lines(bench.BENCHES / "sparam.sp")
              if not re.match(r"^\S*(use|3)\s", line)]
    assert element_lines(DECK) == sparam


def run_with(points_per_decade, corner, folder):
    text = DECK.read_text()
    assert len(SWEEP_LINE.findall(text)) == 1, "the stability bench must hold one dec sweep from 0.1 to 20 GHz"
    folder.mkdir(parents=True)
    deck = folder / "stability.sp"
    deck.write_text(SWEEP_LINE.sub(f"sp dec {points_per_decade} 0.1g 20g", text))
    return stability.figures(bench.run(deck, corner, folder / "run"))


def test_halved_step_moves_neither_figure(tmp_path, capsys, figure):
    corner = CORNERS["ss_wcs_m40"]
    points = int(SWEEP_LINE.search(DECK.read_text())[1])
    assert points == stability.POINTS_PER_DECADE
    with ThreadPoolExecutor(2) as pool:
        step, half = pool.map(lambda count: run_with(count, corner, tmp_path / str(count)), (points, 2 * points))

    for name in ("mu_min", "k_min"):
        figure(f"stability: {name} at {corner.name} is {step[name]:.4f} at {step[name.replace('min', 'freq_ghz')]:.4f} GHz "
               f"with {points} points per decade and {half[name]:.4f} with {2 * points}")
        assert abs(step[name] - half[name]) <= 0.01

    # The post script on the committed step prints four figures in fixed decimals
    assert stability.main(["--folder", str(tmp_path / str(points) / "run")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [FIGURE.match(line)[1] for line in printed] == ["mu_min", "mu_freq_ghz", "k_min", "k_freq_ghz"]

