import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS

CONFIGURATION = "signoff/selkie_vernier.toml"


def run(values):
    return subprocess.run([sys.executable, SCRIPTS / "results_table.py", CONFIGURATION, values],
                          capture_output=True, text=True)


def row_cells(stdout, name):
    lines = stdout.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 7]]


def test_worst_sample_whichever_comes_first():
    result = run(CASES / "results_values.csv")
    assert result.returncode == 0, result.stderr
    limit, tt, ss, ff, source, status = row_cells(result.stdout, "inl (LSB)")
    assert (limit, tt, ss, ff) == ("at most 1.5", "1.72 (worst of 2)", "0.93 (worst of 2)", "")
    assert status == "unmet"


def test_least_value_under_a_min():
    limit, tt, ss, ff, source, status = row_cells(run(CASES / "results_values.csv").stdout, "headroom (mV)")
    assert (tt, ss, status) == ("146", "48", "unmet")


def test_row_within_both_limits():
    limit, tt, ss, ff, source, status = row_cells(run(CASES / "results_values.csv").stdout, "lsb (ps)")
    assert (limit, ff, status) == ("at least 16, at most 35", "21.6", "met")


def test_rows_without_values_are_not_measured():
    assert row_cells(run(CASES / "results_values.csv").stdout, "agreement (LSB)")[-1] == "not measured"


@pytest.mark.parametrize("case, message", [
    ("results_garbled.csv", "is not a number"),
    ("results_unknown_corner.csv", "unknown point"),
    ("results_no_columns.csv", "no row, where and value columns"),
    ("missing.csv", "cannot read"),
])
def test_bad_input_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "list-table" not in result.stdout
