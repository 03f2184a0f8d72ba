#-------------------------------------------------------------------------------
# test_trim.py  production trim on known and garbled tester records
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from revramp import trim

CASES = Path(__file__).parent / "cases"


def solve(name):
    return trim.solve(trim.read_record((CASES / name).read_text()))


# known answers
def test_high_offset_needs_more_current():
    code, slope, found = solve("trim_high_offset.txt")
    assert found == {0: pytest.approx(16.75), 8: pytest.approx(3.75)}
    assert slope == pytest.approx(-1.625)
    assert code == 10


def test_low_offset_needs_less_current():
    code, slope, found = solve("trim_low_offset.txt")
    assert found == {8: pytest.approx(-3.25), 15: pytest.approx(-14.25)}
    assert code == 6


def test_row_order_does_not_matter():
    assert solve("trim_high_offset_reordered.txt") == solve("trim_high_offset.txt")


def test_command_prints_code(capsys):
    assert trim.main([str(CASES / "trim_high_offset.txt")]) == 0
    assert "trim_code = 10" in capsys.readouterr().out


# garbled records
@pytest.mark.parametrize("name, words", [
    ("trim_bad_header.txt", "must start with"),
    ("trim_not_numeric.txt", "is not a level"),
    ("trim_code_out_of_range.txt", "code 1024 lies outside"),
    ("trim_level_missing.txt", "exactly two DC levels"),
    ("trim_truncated.txt", "expected 3 fields"),
    ("trim_one_code.txt", "exactly two trim codes"),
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
    rows = [(0.65, 8, 259), (1.15, 8, 772), (0.65, 0, 259), (1.15, 0, 772)]
    with pytest.raises(trim.RecordError, match="not acting"):
        trim.solve(rows)
