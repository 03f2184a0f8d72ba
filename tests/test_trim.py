#-------------------------------------------------------------------------------
# test_trim.py  production trim on known and garbled tester records
#-------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from revramp import convert, converter, trim

CASES = Path(__file__).parent / "cases"


def solve(name):
    return trim.solve(trim.read_record((CASES / name).read_text()))


# known answers
def test_measured_neighbour_beats_the_law():
    code, slope, found = solve("trim_high_offset.txt")
    assert found == {4: pytest.approx(11.75), 8: pytest.approx(3.75), 9: pytest.approx(0.75), 10: pytest.approx(-1.75)}
    assert slope == pytest.approx(-2.0)
    assert code == 9


def test_law_code_kept_when_it_measures_better():
    code, slope, found = solve("trim_low_offset.txt")
    assert trim.next_codes(trim.read_record((CASES / "trim_low_offset.txt").read_text())) == [6, 7]
    assert code == 6


def test_zero_on_the_law_not_on_a_line():
    # the line through codes 4 and 8 gives 9.9; I2's square law puts the zero at 9.65
    found = {4: 11.75, 8: 3.75}
    zero, nearest, neighbour, slope = trim.first_step(found)
    assert zero == pytest.approx(23 * (1 + 3.75 / (8 / (1 - (19 / 23) ** 2))) ** 0.5 - 15)
    assert (nearest, neighbour) == (10, 9)
    zero, nearest, neighbour, _ = trim.first_step({4: 4.75, 8: -3.25})
    assert (nearest, neighbour) == (6, 7)


def test_worse_neighbour_of_a_line_is_not_kept():
    rows = trim.read_record((CASES / "trim_line_kept_worse_neighbour.txt").read_text())
    assert trim.next_codes([row for row in rows if row[1] in trim.FIRST_CODES]) == [7, 8]
    code, _, found = trim.solve(rows)
    assert found[7] == pytest.approx(2.25) and found[8] == pytest.approx(-1.75)
    assert code == 8


def test_offset_past_the_pair_is_measured_not_extended():
    rows = trim.read_record((CASES / "trim_line_past_pair.txt").read_text())
    assert trim.next_codes([row for row in rows if row[1] in trim.FIRST_CODES]) == [10, 11]
    code, _, found = trim.solve(rows)
    assert found[10] == pytest.approx(3.75) and found[11] == pytest.approx(0.25)
    assert code == 11


def test_tie_keeps_the_law_code():
    rows = [(0.65, 8, 259), (1.15, 8, 772), (0.65, 4, 267), (1.15, 4, 780),
            (0.65, 9, 257), (1.15, 9, 769), (0.65, 10, 255), (1.15, 10, 767)]
    assert trim.solve(rows)[0] == 10


def test_row_order_does_not_matter():
    assert solve("trim_high_offset_reordered.txt") == solve("trim_high_offset.txt")


def test_command_prints_code(capsys):
    assert trim.main([str(CASES / "trim_high_offset.txt")]) == 0
    out = capsys.readouterr().out
    assert "trim_code = 9" in out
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
    ("trim_one_code.txt", "needs conversions at trim codes 4 and 8; code 4 is missing"),
    ("trim_no_confirmation.txt", "needs conversions at trim codes 9 and 10, around the zero that codes 4 and 8 give"),
    ("trim_former_format.txt", "format 1 holds no conversions at the codes around the zero"),
    ("trim_pair_missing.txt", "no conversion at 1.15 V with trim code 4"),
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
    rows = [(0.65, 8, 259), (1.15, 8, 772), (0.65, 4, 259), (1.15, 4, 772)]
    with pytest.raises(trim.RecordError, match="not acting"):
        trim.solve(rows)


# parts that cannot be trimmed
@pytest.mark.parametrize("name, words", [
    ("trim_dac_not_acting.txt", "-0.125 LSB per code between codes 4 and 8, outside -4.42 to -0.55 by design, so I2 is not acting"),
    ("trim_steep_step.txt", "-6.000 LSB per code between codes 4 and 8, outside -4.42 to -0.55 by design, so the fine overshoot"),
    ("trim_beyond_code_15.txt", "needs trim code 18, outside 0 to 15"),
    ("trim_below_code_0.txt", "needs trim code -7, outside 0 to 15"),
])
def test_untrimmable_part_fails(name, words, capsys):
    with pytest.raises(trim.RecordError, match=re.escape(words)):
        solve(name)
    assert trim.main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert words in captured.err
    assert "trim_code" not in captured.out


def test_production_trim_takes_the_second_step(tmp_path, monkeypatch):
    # code 8: 1 LSB high; code 4: 9 LSB high; the law's zero lies at 8.56
    table = {8: 1, 4: 9, 9: -1}
    taken = []

    def converted(points, folder, workers=None, **deck):
        taken.append([code for _, _, code in points])
        return [round(converter.ideal_code(level)) + table.get(code, 0) for _, level, code in points], [1.0] * len(points)

    monkeypatch.setattr(convert, "convert", converted)
    code, slope, offsets, rows, side, cpu = convert.production_trim(tmp_path, [("beyond", 1.45, 15)])
    assert taken == [[4, 4, 8, 8, 15], [9, 9]]
    assert sorted(offsets) == [4, 8, 9]
    assert code == 9
    assert len(rows) == 6 and len(cpu) == 7 and len(side) == 1
    assert (tmp_path / "tester_record.txt").read_text().startswith(trim.HEADER)
