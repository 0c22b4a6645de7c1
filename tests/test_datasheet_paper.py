# =============================================================================
# test_datasheet_paper.py  Comparison table with the source paper
# =============================================================================
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from datasheet_table import TableError, figure_of_merit, paper_table  # noqa: E402

LIMITS = (CASES / "paper_limits.toml",)


def table(values):
    """Rows of the generated list-table, keyed by their first cell."""
    rows, cells = {}, None
    for line in paper_table("test", CASES / values, LIMITS).splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows[cells[0]] = cells
        elif line.startswith("     - ") and cells is not None:
            cells.append(line[7:])
    return rows


# =============================================================================
# Figure of merit
# =============================================================================

def test_known_answer():
    # 20 dB is 10, 3.0103 dB is F = 2
    assert figure_of_merit(20.0, 1.8, 10 * math.log10(2), 12.0) == pytest.approx(1.5)


def test_merit_at_tt():
    # gain 20 dB, F = 2, 10 mA at 1.2 V
    rows = table("paper_values.csv")
    assert rows["Power"][2] == "12"
    assert rows["Figure of merit"][2] == "1.500"


def test_merit_of_paper():
    expected = 10 ** (13.2 / 20) * 2.0 / ((10 ** 0.32 - 1) * 17.2)
    assert float(table("paper_values.csv")["Figure of merit"][5]) == pytest.approx(expected, abs=5e-4)


# =============================================================================
# Worst corner
# =============================================================================

@pytest.mark.parametrize("values, gain_worst, flatness_worst",
                         [("paper_values.csv", "hot", "cold"), ("paper_values_swapped.csv", "cold", "hot")])
def test_worst_corner(values, gain_worst, flatness_worst):
    # gain, NF and S11 worst at one corner, flatness and P1dB at the other
    rows = table(values)
    assert (rows["Gain"][3], rows["Gain"][4]) == ("11", gain_worst)
    assert (rows["NF"][3], rows["NF"][4]) == ("4.4", gain_worst)
    assert (rows["S11"][3], rows["S11"][4]) == ("-8", gain_worst)
    assert (rows["Flatness"][3], rows["Flatness"][4]) == ("0.9", flatness_worst)
    assert (rows["Input P1dB"][3], rows["Input P1dB"][4]) == ("-13", flatness_worst)
    assert rows["Power"][4] == "tt"
    assert rows["Figure of merit"][4] == f"gain at {gain_worst}, NF at {gain_worst}, power at tt"


def test_worst_merit():
    expected = figure_of_merit(11.0, 1.8, 4.4, 12.0)
    assert float(table("paper_values.csv")["Figure of merit"][3]) == pytest.approx(expected, abs=5e-4)


# =============================================================================
# Missing values
# =============================================================================

def test_missing_value_fails():
    with pytest.raises(TableError, match="row nf has no value at cold"):
        table("paper_values_missing.csv")


def test_missing_run_fails():
    with pytest.raises(TableError, match="missing"):
        table("no_such_values.csv")
