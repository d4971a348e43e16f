import sys
from pathlib import Path

import pytest

from sitvane import characterise, inductor, sizer
from sitvane.table import Table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

FIGURES = []

# The README's main sizing
MAIN_FREQUENCY = 2.44e9
MAIN_POWER_CAP = 0.48e-3
MAIN_VOLTAGE_GAIN_DB = 22.0


@pytest.fixture
def figure():
    """Keeps a line for the summary at the end of the run."""
    return FIGURES.append


@pytest.fixture(scope="session")
def table():
    return Table(characterise.default_table())


@pytest.fixture(scope="session")
def network():
    return sizer.read_network()


@pytest.fixture(scope="session")
def bias():
    return sizer.read_bias()


@pytest.fixture(scope="session")
def model():
    return inductor.read()


@pytest.fixture(scope="session")
def main_design(table, network, bias, model):
    return sizer.size(MAIN_FREQUENCY, MAIN_POWER_CAP, MAIN_VOLTAGE_GAIN_DB, table, network, bias, model)


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("figures")
        for line in FIGURES:
            terminalreporter.write_line(line)
