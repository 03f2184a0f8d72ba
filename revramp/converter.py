#-------------------------------------------------------------------------------
# converter.py  transfer-function constants and code error
#-------------------------------------------------------------------------------
"""The ideal transfer of the converter and the code error against it."""

VREFP = 1.4
VREFN = 0.4
VCM = 0.9
BITS = 10
FULL_SCALE = 2 ** BITS
LSB = (VREFP - VREFN) / FULL_SCALE

# CODE = floor((D + 1024) / 2) errs by -0.75 to +0.25 LSB on an ideal stage, so
# the trim aims the mean error of its two levels at this value, not at zero.
IDEAL_MEAN_ERROR = -0.25


def ideal_code(level):
    """The ideal line, in LSB, for a DC input in volts."""
    return (level - VREFN) / LSB


def code_error(level, code):
    """Error of one conversion against the ideal line, in LSB."""
    if not 0 <= code < FULL_SCALE or code != int(code):
        raise ValueError(f"code {code} is not a {BITS}-bit code")
    return code - ideal_code(level)


def worst_error(pairs):
    """The error of largest magnitude over (level, code) pairs, with its sign."""
    errors = [code_error(level, code) for level, code in pairs]
    if not errors:
        raise ValueError("no conversions to judge")
    return max(errors, key=abs)


def ideal_transfer(level, thresholds=(0.775, 1.025)):
    """The code of an ideal 1.5-bit stage with the sequencer's redundancy correction."""
    low, high = thresholds
    references = {-1: VREFN, 0: VCM, 1: VREFP}
    total, held = 0, level
    for weight in range(BITS - 1, -1, -1):
        decision = 1 if held > high else -1 if held <= low else 0
        total += decision << weight
        held = 2 * held - references[decision]
    return min(max((total + FULL_SCALE) // 2, 0), FULL_SCALE - 1)


def residual_offset(pairs):
    """Mean error against the ideal stage's own codes, in LSB, over (level, code) pairs inside the range."""
    inside = [(level, code) for level, code in pairs if VREFN < level < VREFP]
    if not inside:
        raise ValueError("no conversions inside the range")
    return sum(code - ideal_transfer(level) for level, code in inside) / len(inside)
