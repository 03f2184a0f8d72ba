#-------------------------------------------------------------------------------
# trim.py  production trim of the fine current from a tester record
#-------------------------------------------------------------------------------
"""Reads a tester record and solves for the I2 trim code.

The record holds conversions at two DC levels, each at two trim codes. The mean
error of the two levels is the converter's offset at mid-scale (a gain error
moves the two levels in opposite directions and drops out). The offset is
linear in the trim code by design, so the two codes give its slope and the code
that brings it to the ideal converter's mean error.
"""

import sys

from . import converter

HEADER = "revramp tester record 1"
COLUMNS = ["level_v", "trim", "code"]
TRIM_CODES = 16


class RecordError(ValueError):
    """A tester record that can't be trimmed from."""


def read_record(text):
    """Rows (level, trim, code) of a tester record, checked."""
    lines = [(number, line.split("#", 1)[0].strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines or lines[0][1] != HEADER:
        raise RecordError(f"the record must start with '{HEADER}'")
    if len(lines) < 2 or lines[1][1].split() != COLUMNS:
        raise RecordError(f"the second line must name the columns {' '.join(COLUMNS)}")

    rows = []
    for number, line in lines[2:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RecordError(f"line {number}: expected {len(COLUMNS)} fields, found {len(fields)}")
        try:
            level = float(fields[0])
            trim, code = int(fields[1]), int(fields[2])
        except ValueError:
            raise RecordError(f"line {number}: '{line}' is not a level in volts and two integers") from None
        if not converter.VREFN <= level <= converter.VREFP:
            raise RecordError(f"line {number}: level {level} V lies outside {converter.VREFN} to {converter.VREFP} V")
        if not 0 <= trim < TRIM_CODES:
            raise RecordError(f"line {number}: trim code {trim} lies outside 0 to {TRIM_CODES - 1}")
        if not 0 <= code < converter.FULL_SCALE:
            raise RecordError(f"line {number}: code {code} lies outside 0 to {converter.FULL_SCALE - 1}")
        rows.append((level, trim, code))
    return rows


def offsets(rows):
    """Mid-scale offset in LSB for each trim code of the record."""
    levels = sorted({level for level, _, _ in rows})
    codes = sorted({trim for _, trim, _ in rows})
    if len(levels) != 2:
        raise RecordError(f"the record needs conversions at exactly two DC levels, not {len(levels)}")
    if len(codes) != 2:
        raise RecordError(f"the record needs conversions at exactly two trim codes, not {len(codes)}")

    found = {}
    for trim in codes:
        means = []
        for level in levels:
            errors = [converter.code_error(level, code) for at, t, code in rows if at == level and t == trim]
            if not errors:
                raise RecordError(f"no conversion at {level} V with trim code {trim}")
            means.append(sum(errors) / len(errors))
        found[trim] = sum(means) / 2 - converter.IDEAL_MEAN_ERROR
    return found


def solve(rows):
    """(trim code, offset per code in LSB, offsets by code) for a checked record."""
    found = offsets(rows)
    (low, low_offset), (high, high_offset) = sorted(found.items())
    slope = (high_offset - low_offset) / (high - low)
    if slope >= 0:
        raise RecordError(f"the offset does not fall as the trim code rises ({slope:+.2f} LSB per code), so I2 is not acting")
    best = round(low - low_offset / slope)
    return min(max(best, 0), TRIM_CODES - 1), slope, found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m revramp.trim RECORD", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as file:
            code, slope, found = solve(read_record(file.read()))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for trim, offset in sorted(found.items()):
        print(f"offset_code{trim}_lsb = {offset:.3f}")
    print(f"offset_per_code_lsb = {slope:.3f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
