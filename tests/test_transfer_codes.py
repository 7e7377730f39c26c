import pytest

from helpers import CASES, fails, figures, rewrite_taps, swap_lines
from helpers import run as run_script


def run(log):
    return run_script("transfer_codes.py", log)


def test_clean_transfer():
    found = figures(run(CASES / "transfer_clean.log"))
    assert found["code_errors"] == 0
    assert found["offset_code"] == 2
    assert found["lsb_ps"] == pytest.approx(24.0)
    assert found["t1_ps"] == pytest.approx(80.0)
    assert found["t2_ps"] == pytest.approx(56.0)
    assert found["range_ns"] == pytest.approx(1.512)


def test_each_failure_kind_counts_once():
    result = run(CASES / "transfer_faulty.log")
    assert figures(result)["code_errors"] == 3
    assert "c4 400 ps code 21 logic 21 bubbled off-line" in result.stdout
    assert "c6 610 ps code 27 logic 27 non-monotonic" in result.stdout
    assert "c8 1000 ps code 42 logic 42 off-line" in result.stdout


def test_logic_outputs_are_judged():
    result = run(CASES / "transfer_logic_faults.log")
    assert figures(result)["code_errors"] == 3
    assert "c3 200 ps code 10 logic 10 invalid" in result.stdout
    assert "c5 600 ps code 27 logic 28 encoder" in result.stdout
    assert "c10 late 0 valid 1 not-late" in result.stdout
    assert "c9 late 1 valid 0 ok" in result.stdout


def test_taps_come_from_first_label_with_taps():
    assert figures(run(CASES / "transfer_faulty.log"))["lsb_ps"] == pytest.approx(24.0)


def test_swapped_lines_give_negative_lsb(tmp_path):
    log = rewrite_taps(CASES / "transfer_clean.log", tmp_path / "swapped.log", swap_lines)
    assert figures(run(log))["lsb_ps"] == pytest.approx(-24.0)


def test_no_line_makes_every_conversion_an_error():
    result = run(CASES / "transfer_no_line.log")
    assert figures(result)["code_errors"] == 3
    assert result.stdout.startswith("note:")


@pytest.mark.parametrize("case, message", [
    ("missing.log", "cannot read"),
    ("transfer_no_zero.log", "interval 0"),
    ("transfer_no_taps.log", "no taps"),
    ("garbled_bits.log", "63 characters"),
    ("garbled_fields.log", "5 fields"),
    ("garbled_number.log", "not a number"),
    ("transfer_no_logic.log", "no logic record"),
    ("transfer_no_late_case.log", "must set late"),
    ("garbled_logic.log", "5 fields"),
])
def test_bad_input_fails(case, message):
    fails(run(CASES / case), message)


def test_window_figures_pick_the_worst_conversion():
    found = figures(run(CASES / "transfer_clean.log"))
    assert found["done_margin_ns"] == pytest.approx(10.3)
    assert found["line_margin_ns"] == pytest.approx(1.6)
    assert found["window_ns"] == pytest.approx(10.9)
    assert found["done_ns"] == pytest.approx(9.6)
    assert found["range_ns"] == pytest.approx(1.512)


def test_late_done_is_negative_and_bounds_the_range():
    found = figures(run(CASES / "transfer_late.log"))
    assert found["done_margin_ns"] == pytest.approx(-0.2)
    assert found["line_margin_ns"] == pytest.approx(0.9)
    assert found["window_ns"] == pytest.approx(1.4)
    assert found["range_ns"] == pytest.approx(1.4)


def test_straight_taps_have_no_tap_inl():
    found = figures(run(CASES / "transfer_clean.log"))
    assert found["inl_taps_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["dnl_taps_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("transfer_no_done.log", "no completion record"),
    ("transfer_no_release.log", "no release record"),
    ("garbled_done.log", "4 fields"),
])
def test_missing_window_record_fails(case, message):
    fails(run(CASES / case), message)


def test_offset_is_the_transition_line_at_zero_interval():
    # code k begins at 24 k - 60 ps with a 40 ps threshold: the line reads +2.5 LSB at zero interval
    found = figures(run(CASES / "transfer_clean.log"))
    assert found["offset_lsb"] == pytest.approx(2.5)
    assert found["threshold_ps"] == pytest.approx(40.0)
    assert found["threshold_bracket_ps"] == pytest.approx(8.0)


def test_late_threshold_gives_a_negative_offset():
    # code k begins at 24 k + 20 ps: the codes read low and the offset is -20 / 24 LSB
    found = figures(run(CASES / "transfer_offset_low.log"))
    assert found["offset_lsb"] == pytest.approx(-20 / 24, abs=1e-3)
    assert found["threshold_ps"] == pytest.approx(120.0)


def test_offset_does_not_follow_the_taps_conversion():
    # the same codes with the taps taken at another interval give the same offset
    assert figures(run(CASES / "transfer_late.log"))["offset_lsb"] == pytest.approx(2.5)


def test_offset_does_not_follow_the_order_of_the_records(tmp_path):
    lines = (CASES / "transfer_clean.log").read_text().splitlines()
    reordered = tmp_path / "reordered.log"
    reordered.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert figures(run(reordered))["offset_lsb"] == pytest.approx(2.5)


def test_inconsistent_codes_are_noted():
    result = run(CASES / "transfer_faulty.log")
    assert "bracket the arbiters' threshold 40 ps apart" in result.stdout
    assert figures(result)["threshold_bracket_ps"] == pytest.approx(-40.0)


def test_no_bracketing_conversion_gives_no_offset():
    result = run(CASES / "transfer_no_line.log")
    assert "offset_lsb is not given" in result.stdout
    assert "offset_lsb" not in figures(result)


def test_taps_without_their_conversion_fail():
    fails(run(CASES / "transfer_taps_no_conversion.log"), "taps without a conversion record")
