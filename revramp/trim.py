#-------------------------------------------------------------------------------
# trim.py  production trim of the fine current from a tester record
#-------------------------------------------------------------------------------
"""Reads a tester record and solves for the I2 trim code.

The tester converts two DC levels at trim codes 4 and 8 first. The mean error
of the two levels is the converter's offset at mid-scale (a gain error moves
the two levels in opposite directions and drops out). The offset is taken as
linear in I2, whose DAC follows ((15 + code) / 23)^2, and the zero of that law
gives the code nearest to it and the neighbour on the zero's other side. The
tester then converts both levels at those two codes, and the code whose
measured offset is the smaller is kept. One trim code moves the offset by 3 to
4 LSB while each measured offset is known to 0.5 LSB, so a code picked from
the first two codes alone can be the worse neighbour.
"""

import sys

from . import converter

HEADER = "revramp tester record 2"
FORMER_HEADER = "revramp tester record 1"
COLUMNS = ["level_v", "trim", "code"]
TRIM_CODES = 16
FIRST_CODES = (4, 8)

# I2 follows I2(8) ((15 + code) / 23)^2, so the offset per code between two
# codes grows with them. The window is stated on codes 0 and 8 and scaled to
# the first two codes that a record holds (1.105 times for codes 4 and 8).
# On codes 0 and 8 it is -0.5 to -4 LSB a code. The first circuit gave -1.9 to
# -2.3 there and the extracted core -2.5 to -3.2 (-2.75 to -3.5 on codes 4 and
# 8), and I2 may be retuned to about -1, so -0.5 leaves room for the spread of
# a retuned circuit and for the 1/8 LSB a code that quantization of the
# codes can add, while a DAC that does not act gives nearly zero. Beyond -4 the
# overshoot is nearly twice the first circuit's, and half a trim step would
# take 2 LSB of the code-error limit.
WINDOW_PAIR = (0, 8)
SLOPE_WINDOW = (-4.0, -0.5)                     # LSB a code on codes 0 and 8


class RecordError(ValueError):
    """A tester record that can't be trimmed from."""


def read_record(text):
    """Rows (level, trim, code) of a tester record, checked."""
    lines = [(number, line.split("#", 1)[0].strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line]
    if lines and lines[0][1] == FORMER_HEADER:
        raise RecordError(f"a record of format 1 holds no conversions at the codes around the zero; "
                          f"the record must start with '{HEADER}'")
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


def law_step(low, high):
    """Mean rise of ((15 + code) / 23)^2 a code between two trim codes."""
    return ((15 + high) ** 2 - (15 + low) ** 2) / (high - low) / 23 ** 2


def slope_window(low, high):
    """Lowest and highest offset per code that the design allows between two trim codes."""
    scale = law_step(low, high) / law_step(*WINDOW_PAIR)
    return SLOPE_WINDOW[0] * scale, SLOPE_WINDOW[1] * scale


def law(code):
    """I2 against its value at code 8."""
    return ((15 + code) / 23) ** 2


def first_step(found):
    """(zero, nearest code, neighbour across the zero or None, offset per code) from the first codes.

    The neighbour is None where the nearest code is at an end of the range.
    """
    low, high = FIRST_CODES
    missing = [code for code in FIRST_CODES if code not in found]
    if missing:
        raise RecordError(f"the record needs conversions at trim codes {low} and {high}; "
                          f"code {missing[0]} is missing")
    slope = (found[high] - found[low]) / (high - low)
    steepest, flattest = slope_window(low, high)
    if slope > flattest:
        raise RecordError(f"the offset moves by {slope:+.3f} LSB per code between codes {low} and {high}, "
                          f"outside {steepest:.2f} to {flattest:.2f} by design, so I2 is not acting")
    if slope < steepest:
        raise RecordError(f"the offset moves by {slope:+.3f} LSB per code between codes {low} and {high}, "
                          f"outside {steepest:.2f} to {flattest:.2f} by design, so the fine overshoot is too large")

    # offset = a + b law(code), zero at law(code) = -a / b
    rise = (found[high] - found[low]) / (law(high) - law(low))
    current = law(high) - found[high] / rise
    if current <= 0:
        raise RecordError(f"the offset of {found[high]:+.3f} LSB at code {high} needs less I2 than any code gives, "
                          f"so the part cannot be trimmed")
    zero = 23 * current ** 0.5 - 15
    nearest = round(zero)
    if not 0 <= nearest < TRIM_CODES:
        raise RecordError(f"the offset of {found[high]:+.3f} LSB at code {high} needs trim code {nearest}, "
                          f"outside 0 to {TRIM_CODES - 1}, so the part cannot be trimmed")
    neighbour = nearest + 1 if zero >= nearest else nearest - 1
    return zero, nearest, neighbour if 0 <= neighbour < TRIM_CODES else None, slope


def next_codes(rows):
    """The codes around the zero at which the tester converts both levels next."""
    _, nearest, neighbour, _ = first_step(offsets(rows))
    return sorted(code for code in (nearest, neighbour) if code is not None)


def solve(rows):
    """(trim code, offset per code in LSB, offsets by code) for a checked record."""
    found = offsets(rows)
    _, nearest, neighbour, slope = first_step(found)
    candidates = [code for code in (nearest, neighbour) if code is not None]
    missing = [code for code in candidates if code not in found]
    if missing:
        raise RecordError(f"the record needs conversions at trim codes {' and '.join(map(str, sorted(candidates)))}, "
                          f"around the zero that codes {FIRST_CODES[0]} and {FIRST_CODES[1]} give; "
                          f"code {missing[0]} is missing")
    best = min(candidates, key=lambda code: abs(found[code]))
    return best, slope, found


def record_text(rows):
    """A tester record of (level, trim, code) rows."""
    return "\n".join([HEADER, " ".join(COLUMNS)] + [f"{level} {trim} {code}" for level, trim, code in rows]) + "\n"


def take(convert, path, between=None):
    """The tester's two steps on one part; returns the record's rows.

    convert(codes) gives (level, trim, code) rows of both tester levels at each
    trim code. The record is written to path after each step and read back as
    the procedure reads it. between, if given, is called with the codes of the
    second step before they are converted.
    """
    path.write_text(record_text(convert(FIRST_CODES)))
    rows = read_record(path.read_text())
    more = [code for code in next_codes(rows) if code not in FIRST_CODES]
    if between:
        between(more)
    if more:
        path.write_text(record_text(rows + list(convert(more))))
        rows = read_record(path.read_text())
    return rows


def end_note(code):
    """A note for a code at either end of the range, else None."""
    if code in (0, TRIM_CODES - 1):
        return f"note: trim code {code} is at the end of the range, with no code to spare"
    return None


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
    if note := end_note(code):
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
