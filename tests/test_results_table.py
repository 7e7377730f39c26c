import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS

sys.path.insert(0, str(SCRIPTS))
import results_table  # noqa: E402

CONFIGURATION = "signoff/selkie_vernier.toml"


def run(values):
    return subprocess.run([sys.executable, SCRIPTS / "results_table.py", CONFIGURATION, values],
                          capture_output=True, text=True)


def row_cells(stdout, name):
    lines = stdout.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 8]]


def test_worst_sample_whichever_comes_first():
    result = run(CASES / "results_values.csv")
    assert result.returncode == 0, result.stderr
    limit, tt, ss, ff, margin, source, status = row_cells(result.stdout, "inl (LSB)")
    assert (limit, tt, ss, ff) == ("at most 1.5", "1.72 (worst of 2)", "0.93 (worst of 2)", "")
    assert (margin, status) == ("-14.7", "unmet")


def test_least_value_under_a_min():
    limit, tt, ss, ff, margin, source, status = row_cells(run(CASES / "results_values.csv").stdout, "headroom (mV)")
    assert (tt, ss, margin, status) == ("146", "48", "-4.0", "unmet")


def test_row_within_both_limits():
    limit, tt, ss, ff, margin, source, status = row_cells(run(CASES / "results_values.csv").stdout, "lsb (ps)")
    assert (limit, ff, margin, status) == ("at least 16, at most 35", "21.6", "35.0", "met")


def test_margin_from_the_nearer_limit():
    row = {"min": 16, "max": 35}
    assert results_table.margin_text(row, 33.25) == "5.0"
    assert results_table.margin_text(row, 17.6) == "10.0"
    assert results_table.margin_text({"max": 0}, 0) == ""
    assert results_table.margin_text({"max": -1}, -5.0) == "400.0"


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
