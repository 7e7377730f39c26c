import sys
from pathlib import Path

import pytest

from helpers import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from characterise import (CharacteriseError, arbiter_deck, delays_from_log, line_figures,  # noqa: E402
                          offsets_from_log, sweep_range)


def delays(name):
    path = CASES / name
    return delays_from_log(path.read_text(), path)


def offsets(name):
    path = CASES / name
    return offsets_from_log(path.read_text(), path)[0]


def test_stage_delays_from_crossings():
    found = delays("characterise_taps.log")
    assert found["start"][0] == pytest.approx(83.5)
    assert found["stop"][0] == pytest.approx(84.0)
    assert found["start"][1] == pytest.approx(386.0)
    assert found["stop"][1] == pytest.approx(361.5)
    assert found["start"][10] == pytest.approx(150.0)
    assert found["start"][11] == pytest.approx(141.0)
    assert found["stop"][63] == pytest.approx(117.0)
    assert found["done"] == pytest.approx(280.0)
    assert found["falls"] == [95.0, 71.0]


def test_line_lsb_and_stop_line():
    found = line_figures(delays("characterise_taps.log"))
    # start stages 141 ps but column 10 at 150 ps, stop stages 117 ps; stages 1 and 2 left out
    assert found["lsb_ps"] == pytest.approx(24.0 + 9.0 / 61)
    # stop line input to tap 63: its first stage 361.5 ps and 62 stages of 117 ps
    assert found["stop_line_ns"] == pytest.approx(7.6155)


def test_swapped_lines_give_a_negative_lsb():
    found = delays("characterise_taps.log")
    swapped = line_figures({**found, "start": found["stop"], "stop": found["start"]})
    assert swapped["lsb_ps"] == pytest.approx(-24.0 - 9.0 / 61)
    assert swapped["stop_line_ns"] == pytest.approx((386.0 + 61 * 141.0 + 150.0) * 1e-3)


@pytest.mark.parametrize("case, message", [
    ("characterise_taps_missing.log", "no crossings for tap 40"),
    ("characterise_taps_repeated.log", "repeated record for tap 40"),
    ("characterise_taps_garbled.log", "not a number"),
])
def test_bad_tap_log_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        delays(case)


def test_offsets_from_brackets():
    found = offsets("characterise_offsets.log")
    assert len(found) == 63
    assert found[0] == pytest.approx(10.0881)
    assert found[62] == pytest.approx(10.7081)


def test_open_bracket_fails():
    with pytest.raises(CharacteriseError, match="arbiter 17 bracket"):
        offsets("characterise_offsets_open.log")


def test_offset_beyond_the_search_is_noted():
    path = CASES / "characterise_offsets_bound.log"
    found, notes = offsets_from_log(path.read_text(), path)
    assert found[16] == pytest.approx(-159.9219 - 20.0)
    assert notes == ["note: arbiter 17 offset lies beyond -160 ps at its inputs, taken as that"]


def test_arbiter_deck_takes_the_supply_and_the_stop_ramp(tmp_path):
    deck = arbiter_deck(tmp_path, tmp_path / "header.spice", tmp_path / "copies.spice", [95.0, 71.0], "1.71")
    text = deck.read_text()
    # the stop node's 71 ps fall, 90 to 10 %, stretched to a 0 to 100 % ramp
    assert "let stop_ramp = 8.875e-11\n" in text
    assert "let supply = 1.71\n" in text
    assert f".include {tmp_path / 'copies.spice'}\n" in text
    body = [line for line in text.splitlines() if not line.startswith("*")]
    assert not [line for line in body if "SUPPLY" in line or "STOP_RAMP" in line or "COPIES" in line]


def test_sweep_covers_every_transition():
    found = delays("characterise_taps.log")
    first, step, count = sweep_range(found, [10.0] * 63)
    # transition k lies at 24 k ps plus the offset, and the slow column moves 10 to 63 by 9 ps
    levels = [24.0 * k + 10.0 + (9.0 if k >= 10 else 0.0) for k in range(1, 64)]
    lsb = (levels[-1] - levels[0]) / 62
    assert step == pytest.approx(lsb / 64)
    assert first == pytest.approx(levels[0] - 3 * lsb)
    assert first + (count - 1) * step > levels[-1] + 3 * lsb - 1e-6


@pytest.mark.parametrize("low_column", [5, 60])
def test_sweep_starts_below_the_lowest_transition_wherever_it_lies(low_column):
    found = delays("characterise_taps.log")
    shifted = [10.0] * 63
    shifted[low_column - 1] = -200.0
    first, step, count = sweep_range(found, shifted)
    lowest = 24.0 * low_column - 200.0 + (9.0 if low_column >= 10 else 0.0)
    assert first < lowest


def test_swapped_lines_fail():
    found = delays("characterise_taps.log")
    swapped = {**found, "start": found["stop"], "stop": found["start"]}
    with pytest.raises(CharacteriseError, match="not slower"):
        sweep_range(swapped, [0.0] * 63)
