import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS, figures


def run(*logs):
    return subprocess.run([sys.executable, SCRIPTS / "mismatch_spread.py", *logs], capture_output=True, text=True)


def samples(name, order=(1, 2, 3)):
    return [CASES / f"mismatch_{name}_{index}.log" for index in order]


# Line figures of the three samples: t1 82, 79, 79 ps; t2 56.5, 56.25, 55.25 ps; LSB 25.5, 22.75, 23.75 ps.
# Columns 5-8 and 40 lie 1.94 and 2.05 ps apart over the samples; the other columns follow the line LSB.
# About the line LSB, column 40 spreads by 3 ** 0.5 ps and columns 5-12 by 3 ** -0.5 ps.
@pytest.mark.parametrize("name, order, column, inl_sample, dnl_sample", [
    ("late", (1, 2, 3), 40, 1, 3),
    ("late", (3, 2, 1), 40, 3, 1),
    ("early", (1, 2, 3), 24, 1, 3),
    ("early", (3, 2, 1), 24, 3, 1),
])
def test_known_spread(name, order, column, inl_sample, dnl_sample):
    found = figures(run(*samples(name, order)))
    assert found["samples"] == 3
    assert found["t1_mean_ps"] == pytest.approx(80.0)
    assert found["t1_sigma_ps"] == pytest.approx(3 ** 0.5, rel=1e-3)
    assert found["t1_worst_deviation_ps"] == pytest.approx(2.0)
    assert found["t2_mean_ps"] == pytest.approx(56.0)
    assert found["t2_sigma_ps"] == pytest.approx(0.4375 ** 0.5, rel=1e-3)
    assert found["t2_worst_deviation_ps"] == pytest.approx(-0.75)
    assert found["lsb_mean_ps"] == pytest.approx(24.0)
    assert found["lsb_sigma_ps"] == pytest.approx(1.9375 ** 0.5, rel=1e-3)
    assert found["lsb_worst_deviation_ps"] == pytest.approx(1.5)
    assert found["column_lsb_sigma_max_ps"] == pytest.approx(4.1875 ** 0.5, rel=1e-3)
    assert found["column_lsb_sigma_max_column"] == column
    assert found["column_lsb_sigma_rms_ps"] == pytest.approx((129.3958 / 63) ** 0.5, rel=1e-3)
    assert found["column_lsb_sigma_about_line_max_ps"] == pytest.approx(3 ** 0.5, rel=1e-3)
    assert found["column_lsb_sigma_about_line_max_column"] == column
    assert found["column_lsb_sigma_about_line_rms_ps"] == pytest.approx((22 / 3 / 63) ** 0.5, rel=1e-3)
    assert found["column_lsb_sigma_within_ps"] == pytest.approx(((8 + 14) / 62 / 3) ** 0.5, rel=1e-3)
    assert found["inl_taps_lsb_worst"] == pytest.approx(4 / 25.5, rel=1e-3)
    assert found["inl_taps_lsb_worst_sample"] == inl_sample
    assert found["dnl_taps_lsb_worst"] == pytest.approx(3 / 23.75, rel=1e-3)
    assert found["dnl_taps_lsb_worst_sample"] == dnl_sample
    assert found["code_min"] == 32
    assert found["code_max"] == 34


def test_estimate_names_what_it_leaves_out():
    result = run(*samples("late"))
    assert "leave out the arbiters' offsets" in result.stdout


def test_swapped_lines_swap_the_means(tmp_path):
    logs = []
    for index, log in enumerate(samples("late"), 1):
        swapped = []
        for line in log.read_text().splitlines():
            words = line.split()
            if words and words[0] == "taps":
                words[3], words[4] = words[4], words[3]
            swapped.append(" ".join(words))
        logs.append(tmp_path / f"swapped_{index}.log")
        logs[-1].write_text("\n".join(swapped) + "\n")
    found = figures(run(*logs))
    assert found["t1_mean_ps"] == pytest.approx(56.0)
    assert found["t2_mean_ps"] == pytest.approx(80.0)
    assert found["lsb_mean_ps"] == pytest.approx(-24.0)
    assert found["lsb_worst_deviation_ps"] == pytest.approx(-1.5)


@pytest.mark.parametrize("logs, message", [
    (["missing.log", "mismatch_late_2.log"], "cannot read"),
    (["mismatch_late_1.log", "mismatch_garbled.log"], "not a number"),
    (["mismatch_late_1.log", "mismatch_no_stage.log"], "no taps for stage 37"),
    (["mismatch_no_conversion.log", "mismatch_late_2.log"], "no conversion for label c1"),
    (["mismatch_late_1.log", "transfer_no_taps.log"], "0 labels with taps"),
    (["mismatch_late_1.log", "array_two_labels.log"], "2 labels with taps"),
    (["mismatch_late_1.log", "mismatch_late_2.log", "mismatch_late_1.log"], "not another sample"),
    (["mismatch_late_1.log"], "at least 2 samples"),
])
def test_bad_input_fails(logs, message):
    result = run(*(CASES / log for log in logs))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_no_log_fails():
    result = run()
    assert result.returncode == 2
    assert result.stdout == ""
