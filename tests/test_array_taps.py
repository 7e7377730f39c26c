import pytest

from helpers import CASES, fails, figures, rewrite_taps, swap_lines
from helpers import run as run_script


def run(log):
    return run_script("array_taps.py", log)


# transitions from column 1 (27 ps) to column 63 (1512 ps) step by 1485 / 62 ps; column 21 sits at 567 ps
STEP = 1485 / 62
INL = (540 - 20 * STEP) / STEP
DNL = 27 / STEP - 1


def test_bowed_array():
    found = figures(run(CASES / "array_bowed.log"))
    assert found["lsb_ps"] == pytest.approx(24.0)
    assert found["t1_ps"] == pytest.approx(80.0)
    assert found["t2_ps"] == pytest.approx(56.0)
    assert found["inl_taps_lsb"] == pytest.approx(INL, rel=1e-3)
    assert found["dnl_taps_lsb"] == pytest.approx(DNL, rel=1e-3)
    assert found["column_lsb_min_ps"] == pytest.approx(22.5)
    assert found["column_lsb_max_ps"] == pytest.approx(27.0)
    assert found["code"] == 33


def test_swapped_lines_give_negative_lsb(tmp_path):
    found = figures(run(rewrite_taps(CASES / "array_bowed.log", tmp_path / "swapped.log", swap_lines)))
    assert found["lsb_ps"] == pytest.approx(-24.0)
    assert found["inl_taps_lsb"] == pytest.approx(INL, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("missing.log", "cannot read"),
    ("array_two_labels.log", "2 labels with taps"),
    ("array_no_conversion.log", "no conversion for label c1"),
    ("transfer_no_taps.log", "0 labels with taps"),
    ("garbled_number.log", "not a number"),
])
def test_bad_input_fails(case, message):
    fails(run(CASES / case), message)


def test_equal_lines_fail(tmp_path):
    def same_times(words):
        words[4] = words[3]

    fails(run(rewrite_taps(CASES / "array_bowed.log", tmp_path / "equal.log", same_times)), "LSB is zero")
