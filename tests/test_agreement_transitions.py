import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS, fails, figures, rewrite_taps, swap_lines

SWEEP = CASES / "linearity_ideal.txt"
PARAMETERS = CASES / "agreement_parameters.txt"


def run(taps, parameters=PARAMETERS, sweep=SWEEP):
    return subprocess.run([sys.executable, SCRIPTS / "agreement_transitions.py", taps, parameters, sweep],
                          capture_output=True, text=True)


def test_matching_transitions():
    found = figures(run(CASES / "agreement_taps_ideal.log"))
    assert found["lsb_taps_ps"] == pytest.approx(24.0, abs=1e-3)
    assert found["transition_error_lsb"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("case, code", [
    ("agreement_taps_early_first.log", 10),
    ("agreement_taps_late_first.log", 50),
])
def test_largest_error_wherever_it_lies(case, code):
    found = figures(run(CASES / case))
    assert found["transition_error_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert found["transition_error_peak_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert found["transition_error_code"] == code


def test_offsets_move_the_transistor_transitions():
    found = figures(run(CASES / "agreement_taps_ideal.log", CASES / "agreement_parameters_larger.txt"))
    assert found["transition_error_peak_lsb"] == pytest.approx(-0.5, abs=1e-3)
    assert found["transition_error_code"] == 1


def test_swapped_lines_fail(tmp_path):
    swapped = rewrite_taps(CASES / "agreement_taps_ideal.log", tmp_path / "swapped.log", swap_lines)
    fails(run(swapped), "not slower")


@pytest.mark.parametrize("taps, parameters, sweep, message", [
    ("agreement_taps_short.log", "agreement_parameters.txt", "linearity_ideal.txt", "no taps for stage 40"),
    ("agreement_taps_two_labels.log", "agreement_parameters.txt", "linearity_ideal.txt", "2 labels with taps"),
    ("agreement_transistors.log", "agreement_parameters.txt", "linearity_ideal.txt", "0 labels with taps"),
    ("agreement_taps_ideal.log", "agreement_parameters_no_offset.txt", "linearity_ideal.txt", "arbiter 63"),
    ("agreement_taps_ideal.log", "agreement_parameters_garbled.txt", "linearity_ideal.txt", "known name"),
    ("agreement_taps_ideal.log", "missing.txt", "linearity_ideal.txt", "cannot read"),
    ("agreement_taps_ideal.log", "agreement_parameters.txt", "linearity_truncated.txt", "truncated"),
    ("agreement_taps_ideal.log", "agreement_parameters.txt", "linearity_coarse.txt", "per LSB"),
    ("missing.log", "agreement_parameters.txt", "linearity_ideal.txt", "cannot read"),
])
def test_bad_input_fails(taps, parameters, sweep, message):
    fails(run(CASES / taps, CASES / parameters, CASES / sweep), message)
