#-------------------------------------------------------------------------------
# test_logic.py  reading the logic bench's output, and its ramp
#-------------------------------------------------------------------------------
import pytest

from revramp import converter, logic

SECTIONS = ("reset", "patterns")

GOOD = """section reset
unknown reset: code has 10 of 10 bits x or z after the asynchronous reset
end reset conversions=0 checks=3 failures=0 unknown=10 valid=0
section patterns
fail patterns: pattern ----------: CODE 1, reference 0
end patterns conversions=59049 checks=118099 failures=1 unknown=0 valid=59049
done
"""


def test_sections_are_read():
    sections = logic.parse(GOOD, SECTIONS)
    assert sections["reset"].unknown == 10
    assert sections["reset"].unknowns == [("code has 10 of 10 bits x or z after the asynchronous reset", 10)]
    assert sections["patterns"].conversions == 59049
    assert sections["patterns"].failures == 1
    assert sections["patterns"].fails == ["pattern ----------: CODE 1, reference 0"]


def test_missing_section_fails():
    with pytest.raises(logic.BenchError, match="no section timing"):
        logic.parse(GOOD, SECTIONS + ("timing",))


def test_stray_line_fails():
    text = GOOD.replace("section patterns\n", "section patterns\nWARNING: something\n")
    with pytest.raises(logic.BenchError, match="not bench output"):
        logic.parse(text, SECTIONS)


def test_empty_failure_message_fails():
    text = GOOD.replace("fail patterns: pattern ----------: CODE 1, reference 0", "fail patterns: ")
    with pytest.raises(logic.BenchError):
        logic.parse(text, SECTIONS)


def test_failure_count_must_match_lines():
    text = GOOD.replace("failures=1", "failures=2")
    with pytest.raises(logic.BenchError, match="printed 1"):
        logic.parse(text, SECTIONS)


def test_unknown_count_must_match_lines():
    text = GOOD.replace("unknown=10", "unknown=0")
    with pytest.raises(logic.BenchError, match="unknown bits"):
        logic.parse(text, SECTIONS)


def test_run_cut_short_fails():
    with pytest.raises(logic.BenchError, match="before 'done'"):
        logic.parse(GOOD.replace("done\n", ""), SECTIONS)
    with pytest.raises(logic.BenchError, match="no end line"):
        logic.parse(GOOD.split("end patterns")[0], SECTIONS)


def test_repeated_section_fails():
    text = GOOD.replace("done\n", "section reset\nend reset conversions=0 checks=1 failures=0 unknown=0 valid=0\ndone\n")
    with pytest.raises(logic.BenchError, match="repeated"):
        logic.parse(text, SECTIONS)


def test_codes_in_order_and_unknown():
    text = "section ramp\ncode 0 5\ncode 1 x\nend ramp conversions=2 checks=3 failures=0 unknown=0 valid=2\ndone\n"
    assert logic.parse(text, ("ramp",))["ramp"].codes == [5, None]
    with pytest.raises(logic.BenchError, match="out of order"):
        logic.parse(text.replace("code 1 x", "code 2 x"), ("ramp",))


def test_ramp_reaches_every_code_away_from_transitions():
    levels = logic.ramp_levels()
    codes = [converter.ideal_transfer(level) for level in levels]
    assert set(codes) == set(range(converter.FULL_SCALE))
    assert codes[levels.index(0.35)] == 0 and codes[levels.index(1.45)] == 1023
    notes, checks = logic.ramp_notes(levels, codes)
    assert notes == [] and checks == len(levels) + len(logic.ENDS) + 1


def test_ramp_counts_each_wrong_code():
    levels = logic.ramp_levels()
    codes = [converter.ideal_transfer(level) for level in levels]
    codes[100] += 1
    codes[levels.index(1.45)] = None
    notes, _ = logic.ramp_notes(levels, codes)
    assert len(notes) == 3
    assert any("unknown code" in note for note in notes)
    with pytest.raises(logic.BenchError, match="codes for"):
        logic.ramp_notes(levels, codes[:-1])


def test_missing_icarus_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.main()
