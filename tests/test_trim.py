#-------------------------------------------------------------------------------
# test_trim.py  production trim on known and garbled tester records
#-------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from revramp import convert, trim

CASES = Path(__file__).parent / "cases"


def solve(name):
    return trim.solve(trim.read_record((CASES / name).read_text()))


# known answers
def test_high_offset_needs_more_current():
    code, slope, found = solve("trim_high_offset.txt")
    assert found == {0: pytest.approx(16.75), 8: pytest.approx(3.75), 12: pytest.approx(-2.25)}
    assert slope == pytest.approx(-19 / 12)
    assert code == 10


def test_low_offset_needs_less_current():
    code, slope, found = solve("trim_low_offset.txt")
    assert found == {8: pytest.approx(-3.25), 12: pytest.approx(-10.25), 15: pytest.approx(-14.25)}
    assert code == 6


def test_parabola_through_the_measured_codes():
    found = {4: 10.0, 8: -2.0, 12: -18.0}
    assert [trim.predicted(found, code) for code in (4, 8, 12)] == [pytest.approx(10.0), pytest.approx(-2.0), pytest.approx(-18.0)]
    assert trim.predicted(found, 6) == pytest.approx(4.5)
    assert trim.predicted(found, 2) == pytest.approx(16.0)
    assert trim.predicted(found, 14) == pytest.approx(-26.0)


def test_code_nearer_the_zero_is_kept_in_both_directions():
    rows = lambda offsets: [(level, code, 256 + round(offset) if level == 0.65 else 768 + round(offset))
                            for code, offset in offsets.items() for level in (0.65, 1.15)]
    # the line through codes 4 and 8 puts the zero at 7.4 in both; the step steepens in the first
    assert trim.solve(rows({4: 10, 8: -2, 12: -22}))[0] == 8
    assert trim.solve(rows({4: 10, 8: -2, 12: -18}))[0] == 7
    # zero between codes 8 and 12, where the step flattens or stays
    assert trim.solve(rows({4: 26, 8: 6, 12: -2}))[0] == 10
    assert trim.solve(rows({4: 18, 8: 2, 12: -10}))[0] == 9


def test_row_order_does_not_matter():
    assert solve("trim_high_offset_reordered.txt") == solve("trim_high_offset.txt")


def test_command_prints_code(capsys):
    assert trim.main([str(CASES / "trim_high_offset.txt")]) == 0
    out = capsys.readouterr().out
    assert "trim_code = 10" in out
    assert "note:" not in out


def test_code_at_end_of_range_gets_note(capsys):
    code, slope, _ = solve("trim_at_code_15.txt")
    assert (code, slope) == (15, pytest.approx(-2.0))
    assert trim.main([str(CASES / "trim_at_code_15.txt")]) == 0
    assert "note: trim code 15 is at the end of the range" in capsys.readouterr().out


# design window of the offset per code
def test_window_follows_design_law():
    assert trim.slope_window(0, 8) == (pytest.approx(-4.0), pytest.approx(-0.5))
    steepest, flattest = trim.slope_window(8, 15)
    assert steepest == pytest.approx(-4.0 * 53 / 38)
    assert flattest == pytest.approx(-0.5 * 53 / 38)


# garbled records
@pytest.mark.parametrize("name, words", [
    ("trim_bad_header.txt", "must start with"),
    ("trim_not_numeric.txt", "is not a level"),
    ("trim_code_out_of_range.txt", "code 1024 lies outside"),
    ("trim_level_missing.txt", "exactly two DC levels"),
    ("trim_truncated.txt", "expected 3 fields"),
    ("trim_one_code.txt", "exactly 3 trim codes"),
    ("trim_two_codes.txt", "exactly 3 trim codes"),
    ("trim_former_format.txt", "format 1 holds two trim codes only"),
    ("trim_pair_missing.txt", "no conversion at 1.15 V with trim code 0"),
])
def test_garbled_record_fails(name, words, capsys):
    with pytest.raises(trim.RecordError, match=words):
        solve(name)
    assert trim.main([str(CASES / name)]) == 1
    assert words in capsys.readouterr().err


def test_missing_record_fails(capsys):
    assert trim.main([str(CASES / "no_such_record.txt")]) == 1
    assert "error:" in capsys.readouterr().err


def test_current_that_does_not_act_fails():
    rows = [(0.65, 8, 259), (1.15, 8, 772), (0.65, 0, 259), (1.15, 0, 772), (0.65, 12, 259), (1.15, 12, 772)]
    with pytest.raises(trim.RecordError, match="not acting"):
        trim.solve(rows)


# parts that cannot be trimmed
@pytest.mark.parametrize("name, words", [
    ("trim_dac_not_acting.txt", "-0.042 LSB per code between codes 0 and 12, outside -4.42 to -0.55 by design, so I2 is not acting"),
    ("trim_steep_step.txt", "-5.750 LSB per code between codes 0 and 12, outside -4.42 to -0.55 by design, so the fine overshoot"),
    ("trim_beyond_code_15.txt", "needs trim code 18, outside 0 to 15"),
    ("trim_below_code_0.txt", "needs trim code -3, outside 0 to 15"),
])
def test_untrimmable_part_fails(name, words, capsys):
    with pytest.raises(trim.RecordError, match=re.escape(words)):
        solve(name)
    assert trim.main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert words in captured.err
    assert "trim_code" not in captured.out


def test_trim_from_converted_tester_points(tmp_path):
    points = convert.tester_points()
    # code 8: 0.65 V and 1.15 V read 2 LSB high; code 4: 10 LSB high; code 12: 6 LSB low
    codes = {(0.65, 8): 258, (1.15, 8): 770, (0.65, 4): 266, (1.15, 4): 778, (0.65, 12): 250, (1.15, 12): 762}
    code, slope, offsets = convert.trim_from(points, [codes[(level, trim_code)] for _, level, trim_code in points], tmp_path)
    assert slope == pytest.approx(-2.0)
    assert offsets[8] == pytest.approx(2.25)
    assert code == 9
    assert (tmp_path / "tester_record.txt").read_text().startswith(trim.HEADER)
