import pytest

from helpers import CASES, fails, figures
from helpers import run as run_script


def run(name):
    return run_script("linearity.py", CASES / name)


def test_ideal_staircase():
    found = figures(run("linearity_ideal.txt"))
    assert found["inl_lsb"] == 0
    assert found["dnl_lsb"] == 0
    assert found["lsb_model_ps"] == pytest.approx(24.0)
    assert found["range_model_ns"] == pytest.approx(1.512)
    assert found["first_transition_ps"] == pytest.approx(-45.375, abs=0.01)


def test_code_twice_as_wide():
    # 63 nominal widths over 62 codes: the wide code is 124/63 LSB and every later transition is early
    found = figures(run("linearity_wide_code.txt"))
    assert found["dnl_lsb"] == pytest.approx(61 / 63, abs=1e-3)
    assert found["dnl_peak_code"] == 20
    assert found["inl_lsb"] == pytest.approx(2 / 3, abs=1e-3)
    assert found["inl_peak_lsb"] == pytest.approx(2 / 3, abs=1e-3)
    assert found["inl_peak_code"] == 21
    assert found["lsb_model_ps"] == pytest.approx(24.0 * 63 / 62, rel=1e-3)


def test_missing_code():
    found = figures(run("linearity_missing_code.txt"))
    assert found["dnl_lsb"] == pytest.approx(1.0)
    assert found["dnl_peak_lsb"] == pytest.approx(-1.0)
    assert found["dnl_peak_code"] == 30
    assert found["inl_peak_lsb"] == pytest.approx(-32 / 61, abs=1e-3)
    assert found["inl_peak_code"] == 31


@pytest.mark.parametrize("case, sign", [("linearity_late_bow.txt", 1), ("linearity_early_bow.txt", -1)])
def test_bow_keeps_its_sign(case, sign):
    found = figures(run(case))
    assert found["inl_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert found["inl_peak_lsb"] == pytest.approx(sign * 1.0, abs=1e-3)
    assert 28 <= found["inl_peak_code"] <= 36
    assert found["dnl_lsb"] == pytest.approx(2 / 32, abs=1e-3)


@pytest.mark.parametrize("case, code", [("linearity_bumps_late_first.txt", 45),
                                        ("linearity_bumps_early_first.txt", 15)])
def test_larger_early_bump_wins_in_either_order(case, code):
    found = figures(run(case))
    assert found["inl_lsb"] == pytest.approx(1.125, abs=1e-3)
    assert found["inl_peak_lsb"] == pytest.approx(-1.125, abs=1e-3)
    assert found["inl_peak_code"] == code
    assert found["dnl_lsb"] == pytest.approx(9 / 32, abs=1e-3)


@pytest.mark.parametrize("case, code", [("linearity_wide_first.txt", 50), ("linearity_narrow_first.txt", 10)])
def test_narrow_code_wins_in_either_order(case, code):
    lsb_steps = (60 * 32 + 48 + 6) / 62
    found = figures(run(case))
    assert found["dnl_lsb"] == pytest.approx(1 - 6 / lsb_steps, abs=1e-3)
    assert found["dnl_peak_lsb"] == pytest.approx(6 / lsb_steps - 1, abs=1e-3)
    assert found["dnl_peak_code"] == code


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"),
    ("linearity_empty.txt", "no intervals"),
    ("linearity_truncated.txt", "truncated"),
    ("linearity_short_count.txt", "counts 41 intervals, found 40"),
    ("linearity_never_full.txt", "ends at code 1, not 63"),
    ("linearity_non_monotonic.txt", "falls from 2 to 1"),
    ("linearity_unsorted.txt", "uneven spacing"),
    ("linearity_coarse.txt", "intervals per LSB"),
    ("linearity_garbled_code.txt", "code 'x'"),
    ("linearity_garbled_interval.txt", "not a number"),
    ("linearity_garbled_fields.txt", "2 fields"),
    ("linearity_code_too_large.txt", "code '64'"),
])
def test_bad_sweep_fails(case, message):
    fails(run(case), message)
