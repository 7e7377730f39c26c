import pytest

from helpers import CASES, fails, figures, rewrite_taps, swap_lines
from helpers import run as run_script


def run(log):
    return run_script("droop_shift.py", log)


# the largest shift is negative and comes last in one case, positive and first in the other
@pytest.mark.parametrize("case, shift, code_shift", [
    ("droop_largest_last.log", 1.3, 1),
    ("droop_largest_first.log", 1.6, 2),
    ("droop_short_taps.log", 1.3, 1),
])
def test_largest_shift(case, shift, code_shift):
    found = figures(run(CASES / case))
    assert found["shift_lsb"] == pytest.approx(shift, abs=1e-3)
    assert found["code_shift"] == code_shift
    assert found["code_mid"] == 32


def test_swapped_lines_fail(tmp_path):
    log = rewrite_taps(CASES / "droop_largest_last.log", tmp_path / "swapped.log", swap_lines)
    result = run(log)
    assert result.returncode != 0
    assert "never falls" in result.stderr


def test_quiet_code_at_full_scale_fails(tmp_path):
    text = (CASES / "droop_largest_last.log").read_text()
    log = tmp_path / "full_scale.log"
    log.write_text(text.replace("conversion quiet 800 " + "1" * 32 + "0" * 31, "conversion quiet 800 " + "1" * 63))
    result = run(log)
    assert result.returncode != 0
    assert "quiet code 63" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("missing.log", "cannot read"),
    ("droop_no_quiet.log", "label quiet"),
    ("droop_only_quiet.log", "no drooped label"),
    ("droop_tap_gap.log", "label between: no taps for stage 40"),
    ("garbled_bits.log", "63 characters"),
    ("garbled_number.log", "not a number"),
])
def test_bad_input_fails(case, message):
    fails(run(CASES / case), message)
