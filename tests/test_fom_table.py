import json
import math
import subprocess
from typing import NamedTuple

import pytest

from conftest import CASES, ROOT, apply_patch, copy_project, run_in_copy
from sitvane.equations import fom

FIXTURE = ROOT / "tests" / "fixtures" / "one_stage_lna_table1.tsv"
SCRIPT = ROOT / "tests" / "fixtures" / "one_stage_lna_table1.sh"
NOISE_FACTOR_PATCH = ROOT / "tests" / "faults" / "noise_factor.patch"
BROKEN = CASES / "fom_table"
COPIED = ("tests/conftest.py", "tests/test_fom_table.py", "tests/fixtures/one_stage_lna_table1.tsv")

FREQUENCY = "Frequency (GHz)"
GAIN = "Gain (dB)"
NOISE_FIGURE = "Noise Figure (dB)"
POWER = "Power Consumption (mW)"
FOM = "FoM (GHz/mW)"
LABELS = (FREQUENCY, GAIN, NOISE_FIGURE, POWER, FOM, "Optimal Bias (V)", "Optimal Width (um)", "$C_{ex}$ (fF)")
TOLERANCE = 0.03


class TableError(ValueError):
    pass


class Column(NamedTuple):
    frequency_ghz: float
    table_fom: float
    recomputed_fom: float
    deviation: float


def read_table(path):
    """Rows of Table 1 by label, as one_stage_lna_table1.sh copies them.

    The table is Table 1 of "Design Optimization of a One-Stage Low Noise Amplifier
    below 20 GHz in 65 nm CMOS Technology".
    """
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path.name} is empty")
    if not lines[0].startswith("#"):
        raise TableError(f"{path.name}, line 1: expected the comment line that the fixture script writes")

    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        label, *fields = line.split("\t")
        if label not in LABELS:
            raise TableError(f"{path.name}, line {number}: unknown row {label!r}")
        if label in rows:
            raise TableError(f"{path.name}, line {number}: second {label} row")
        values = []
        for column, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path.name}, line {number}: column {column} of {label} is {field!r}, not a number")
            values.append(value)
        rows[label] = values

    missing = [label for label in LABELS if label not in rows]
    if missing:
        raise TableError(f"{path.name}: missing row {', '.join(missing)}")
    width = len(rows[FREQUENCY])
    if not width:
        raise TableError(f"{path.name}: {FREQUENCY} has no columns")
    for label, values in rows.items():
        if len(values) != width:
            raise TableError(f"{path.name}: {label} has {len(values)} columns, {FREQUENCY} has {width}")
    return rows


def recomputed_fom(table):
    """Eq. 1 for every column from its gain, noise figure and power, in GHz/mW."""
    columns = zip(table[FREQUENCY], table[GAIN], table[NOISE_FIGURE], table[POWER])
    return [
        fom(10 ** (gain / 10), 10 ** (noise_figure / 10), power * 1e-3, frequency * 1e9) / 1e12
        for frequency, gain, noise_figure, power in columns
    ]


def deviations(table):
    return [
        Column(frequency, printed, recomputed, recomputed / printed - 1)
        for frequency, printed, recomputed in zip(table[FREQUENCY], table[FOM], recomputed_fom(table))
    ]


def misses(table, tolerance=TOLERANCE):
    """Columns whose recomputed FoM is further than the tolerance from the FoM row of the table."""
    return [column for column in deviations(table) if abs(column.deviation) > tolerance]


def worst(columns):
    return max(columns, key=lambda column: abs(column.deviation))


# Reader

def test_fixture_has_every_row():
    table = read_table(FIXTURE)
    assert set(table) == set(LABELS)
    assert table[FREQUENCY] == [3, 5, 7, 9, 11, 13, 15]


@pytest.mark.parametrize("case, words", [
    ("empty", "is empty"),
    ("garbled_number", "column 4 of FoM (GHz/mW) is '24,64', not a number"),
    ("no_fom_row", "missing row FoM (GHz/mW)"),
    ("short_row", "Power Consumption (mW) has 6 columns, Frequency (GHz) has 7"),
])
def test_broken_table_is_refused(case, words):
    with pytest.raises(TableError) as error:
        read_table(BROKEN / f"{case}.tsv")
    assert f"{case}.tsv" in str(error.value)
    assert words in str(error.value)


# Fixture script

def test_script_copies_the_table(tmp_path):
    rows = FIXTURE.read_text().split("\n", 1)[1]
    reference = tmp_path / "paper.txt"
    reference.write_text(f"Table 1. Performance results.\n\n{rows}\nText after the table.\n")
    result = subprocess.run(["sh", str(SCRIPT), str(reference)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == FIXTURE.read_text()


@pytest.mark.parametrize("text, words", [
    (None, "usage"),
    ("", "no Table 1 rows"),
    ("Frequency (GHz)\t3\nGain (dB)\t16.33\n", "does not end with the C_ex row"),
])
def test_script_refuses(tmp_path, text, words):
    arguments = []
    if text is not None:
        reference = tmp_path / "paper.txt"
        reference.write_text(text)
        arguments.append(str(reference))
    result = subprocess.run(["sh", str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def test_script_refuses_a_missing_file(tmp_path):
    result = subprocess.run(["sh", str(SCRIPT), str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such reference text" in result.stderr


# Proof

def test_table_fom_is_recomputed(figure):
    table = read_table(FIXTURE)
    assert misses(table) == []
    column = worst(deviations(table))
    figure(
        f"Table 1 FoM recomputed with Eq. 1: worst deviation {column.deviation:+.2%} "
        f"at {column.frequency_ghz:g} GHz, bound {TOLERANCE:.0%}"
    )


@pytest.mark.parametrize("factor, missed", [(1.031, True), (0.969, True), (1.029, False), (0.971, False)])
def test_tolerance_edges(factor, missed):
    table = read_table(FIXTURE)
    for column, value in enumerate(recomputed_fom(table)):
        printed = list(table[FOM])
        printed[column] = value * factor
        found = [miss.frequency_ghz for miss in misses({**table, FOM: printed})]
        assert found == ([table[FREQUENCY][column]] if missed else [])


# Noise-factor patch

PROOF = """
import json
import sys
from pathlib import Path

copy = Path(sys.argv[1]).resolve()
sys.path[:0] = [str(copy), str(copy / "tests")]
import test_fom_table
from sitvane import equations

for module in (equations, test_fom_table):
    assert Path(module.__file__).resolve().is_relative_to(copy), module.__file__
table = test_fom_table.read_table(test_fom_table.FIXTURE)
print(json.dumps([column._asdict() for column in test_fom_table.misses(table)]))
"""


def run_proof(copy):
    return [Column(**column) for column in json.loads(run_in_copy(copy, PROOF))]


def test_unpatched_copy_holds(tmp_path):
    copy = copy_project(tmp_path / "project", COPIED)
    assert run_proof(copy) == []


def test_noise_factor_patch_fails_the_proof(tmp_path, figure):
    copy = copy_project(tmp_path / "project", COPIED)
    apply_patch(copy, NOISE_FACTOR_PATCH)

    missed = run_proof(copy)
    assert missed
    column = worst(missed)
    columns = len(read_table(FIXTURE)[FREQUENCY])
    figure(
        f"noise_factor.patch: FoM misses {len(missed)} of {columns} columns, "
        f"worst {column.deviation:+.1%} at {column.frequency_ghz:g} GHz"
    )
