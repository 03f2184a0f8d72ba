#-------------------------------------------------------------------------------
# spectrum.py  SNDR, SFDR and ENOB of a coherent sine record
#-------------------------------------------------------------------------------
"""Dynamic figures of the converter model from a coherent sine.

The model converts a sine of an odd number of cycles over a power-of-two
number of conversions. The sine then falls exactly on one bin, so no window is
needed, and every conversion sees a different phase, so the quantization error
spreads over the bins instead of piling into a few harmonics.
"""

import re
from typing import NamedTuple

import numpy

from . import converter

HEADER = "revramp model codes 1"
COLUMNS = ["index", "code"]
INTEGER = re.compile(r"-?[0-9]+")

FULL_SCALE_AMPLITUDE = (converter.VREFP - converter.VREFN) / 2    # V
TEST_LEVEL_DBFS = -1.0
IDEAL_SNDR_DB = 6.02 * converter.BITS + 1.76 + TEST_LEVEL_DBFS    # 60.96 dB
IDEAL_TOLERANCE_DB = 0.3


class RecordError(ValueError):
    """A model record that can't be measured."""


class SpectrumError(ValueError):
    """Codes that are not the coherent sine they should be."""


class Measurement(NamedTuple):
    sndr_db: float
    sfdr_db: float
    enob: float


def _check_coherent(count, cycles):
    if count < 8 or count & (count - 1):
        raise SpectrumError(f"{count} conversions is not a power of two of at least 8")
    if cycles != int(cycles):
        raise SpectrumError(f"{cycles} is not a whole number of cycles")
    if not 0 < cycles < count // 2:
        raise SpectrumError(f"{cycles} cycles lies outside 1 to {count // 2 - 1} for {count} conversions")
    if cycles % 2 == 0:
        raise SpectrumError(f"{cycles} cycles is even and shares a factor with {count} conversions, "
                            f"so the sine repeats within {count // 2} conversions")


#---------------------------------------- test sine
def sine_levels(count, cycles, dbfs):
    """Input of each conversion in volts for a coherent sine."""
    _check_coherent(count, cycles)
    amplitude = FULL_SCALE_AMPLITUDE * 10 ** (dbfs / 20)

    # The phase is taken from the conversion index and not from time, because
    # a sine in time at the 6 MHz clock does not fall on the simulator's 1 ps grid.
    index = numpy.arange(count)
    return converter.VCM + amplitude * numpy.sin(2 * numpy.pi * cycles * index / count)


def ideal_codes(levels):
    """Codes of a noiseless quantizer with the converter's transfer."""
    codes = numpy.floor((numpy.asarray(levels, dtype=float) - converter.VREFN) / converter.LSB)
    return numpy.clip(codes, 0, converter.FULL_SCALE - 1).astype(int)


#---------------------------------------- model record
def read_codes(text, count):
    """Codes of a model record of exactly count conversions, checked."""
    lines = [(number, line.split("#", 1)[0].strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines:
        raise RecordError(f"the record is empty, it must start with '{HEADER}'")
    if lines[0][1] != HEADER:
        raise RecordError(f"line {lines[0][0]}: the record must start with '{HEADER}'")
    if len(lines) < 2:
        raise RecordError(f"line {lines[0][0]}: the record ends after its header")
    if lines[1][1].split() != COLUMNS:
        raise RecordError(f"line {lines[1][0]}: the second line must name the columns {' '.join(COLUMNS)}")

    codes = []
    for number, line in lines[2:]:
        fields = line.split()
        if len(fields) != len(COLUMNS) or not all(INTEGER.fullmatch(field) for field in fields):
            raise RecordError(f"line {number}: '{line}' is not an index and a code, both integers")
        index, code = int(fields[0]), int(fields[1])
        if index < 0:
            raise RecordError(f"line {number}: conversion index {index} is negative")
        if index < len(codes):
            raise RecordError(f"line {number}: conversion {index} is repeated")
        if index > len(codes):
            raise RecordError(f"line {number}: conversion {len(codes)} is missing before conversion {index}")
        if index >= count:
            raise RecordError(f"line {number}: conversion {index} is beyond the {count} of the record")
        if not 0 <= code < converter.FULL_SCALE:
            raise RecordError(f"line {number}: code {code} lies outside 0 to {converter.FULL_SCALE - 1}")
        codes.append(code)

    if len(codes) < count:
        raise RecordError(f"line {lines[-1][0]}: the record ends after {len(codes)} of {count} conversions")
    return numpy.array(codes, dtype=int)


#---------------------------------------- FFT figures
def measure(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent sine in the given bin."""
    codes = numpy.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise SpectrumError(f"the codes must form one record, not an array of shape {codes.shape}")
    count = len(codes)
    _check_coherent(count, cycles)
    cycles = int(cycles)

    # One-sided power of bins 0 to N/2. The Nyquist bin has no mirror, so it
    # is counted once while every bin below it is doubled.
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:count // 2] *= 2
    power[0] = 0.0

    largest = int(numpy.argmax(power))
    if power[largest] == 0:
        raise SpectrumError("the record holds a single code, with no sine in it")
    if largest != cycles:
        raise SpectrumError(f"the largest bin is {largest}, not the sine's bin {cycles}, "
                            f"so the record is not the sine it should be")

    signal = power[cycles]
    others = numpy.delete(power[1:], cycles - 1)
    noise = others.sum()
    if noise == 0:
        raise SpectrumError("the record holds no noise or distortion at all, so it cannot be a converter's")

    sndr = 10 * numpy.log10(signal / noise)
    sfdr = 10 * numpy.log10(signal / others.max())
    return Measurement(float(sndr), float(sfdr), float((sndr - 1.76) / 6.02))


def check_ideal(sndr_db):
    """Raises unless an ideal quantizer's SNDR lies at the known value."""
    if abs(sndr_db - IDEAL_SNDR_DB) > IDEAL_TOLERANCE_DB:
        raise SpectrumError(f"the ideal quantizer measures {sndr_db:.2f} dB SNDR, outside "
                            f"{IDEAL_SNDR_DB:.2f} +/- {IDEAL_TOLERANCE_DB} dB, so the measurement is wrong")
