import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS, fails, figures


def run(model_log, transistor_log=CASES / "agreement_transistors.log"):
    return subprocess.run([sys.executable, SCRIPTS / "agreement_codes.py", transistor_log, model_log],
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, worst, line", [
    ("agreement_model_last.log", 2, "a8 1330 ps transistors 54 model 56 error +2"),
    ("agreement_model_first.log", 2, "a1 120 ps transistors 4 model 2 error -2"),
])
def test_largest_error_wherever_it_lies(case, worst, line):
    result = run(CASES / case)
    assert figures(result)["code_error_lsb"] == worst
    assert line in result.stdout


def test_equal_codes_agree():
    assert figures(run(CASES / "agreement_transistors.log"))["code_error_lsb"] == 0


@pytest.mark.parametrize("case, message", [
    ("agreement_model_invalid.log", "a5 is not valid"),
    ("agreement_model_missing.log", "other conversions"),
    ("agreement_model_garbled.log", "5 fields"),
    ("missing.log", "cannot read"),
])
def test_bad_input_fails(case, message):
    fails(run(CASES / case), message)
