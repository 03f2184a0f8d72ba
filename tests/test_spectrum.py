#-------------------------------------------------------------------------------
# test_spectrum.py  FFT figures on known tones and model records
#-------------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from revramp import spectrum

CASES = Path(__file__).parent / "cases"
AMPLITUDE = 400.0                               # LSB
MID = 512.0


def tone(count, cycles, amplitude):
    index = numpy.arange(count)
    return amplitude * numpy.sin(2 * numpy.pi * cycles * index / count)


def below(dbc):
    return AMPLITUDE * 10 ** (dbc / 20)


# test sine
def test_sine_levels_span_and_phase():
    levels = spectrum.sine_levels(8, 1, 0.0)
    assert levels[[0, 2, 6]] == pytest.approx([0.9, 1.4, 0.4])
    assert spectrum.sine_levels(8, 1, -20 * numpy.log10(2))[2] == pytest.approx(1.15)


@pytest.mark.parametrize("count, cycles, words", [
    (4096, 128, "128 cycles is even"),
    (4096, 2048, "outside 1 to 2047"),
    (4000, 31, "not a power of two"),
])
def test_incoherent_sine_fails(count, cycles, words):
    with pytest.raises(spectrum.SpectrumError, match=words):
        spectrum.sine_levels(count, cycles, -1.0)


# ideal quantizer
def test_ideal_quantizer_gives_known_sndr():
    assert spectrum.IDEAL_SNDR_DB == pytest.approx(60.96)
    result = spectrum.measure(spectrum.ideal_codes(spectrum.sine_levels(4096, 31, -1.0)), 31)
    assert result.sndr_db == pytest.approx(60.96, abs=0.3)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02)
    spectrum.check_ideal(result.sndr_db)


def test_ideal_quantizer_transfer():
    codes = spectrum.ideal_codes([0.3, 0.4, 0.4 + 1.5 / 1024, 0.9, 1.4, 1.5])
    assert list(codes) == [0, 0, 1, 512, 1023, 1023]


def test_small_frequency_error_is_measured():
    index = numpy.arange(4096)
    levels = 0.9 + 0.5 * 10 ** (-1 / 20) * numpy.sin(2 * numpy.pi * 31 * (1 + 2e-6) * index / 4096)
    spectrum.check_ideal(spectrum.measure(spectrum.ideal_codes(levels), 31).sndr_db)


def test_even_cycles_fail_in_measure():
    codes = spectrum.ideal_codes(spectrum.sine_levels(4096, 31, -1.0))
    with pytest.raises(spectrum.SpectrumError, match="32 cycles is even"):
        spectrum.measure(codes, 32)


def test_sine_in_another_bin_fails():
    codes = spectrum.ideal_codes(spectrum.sine_levels(4096, 31, -1.0))
    with pytest.raises(spectrum.SpectrumError, match="largest bin is 31, not the sine's bin 33"):
        spectrum.measure(codes, 33)


def test_constant_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="single code"):
        spectrum.measure(numpy.full(64, 512), 3)


@pytest.mark.parametrize("sndr", [60.6, 61.3])
def test_check_ideal_rejects_either_side(sndr):
    with pytest.raises(spectrum.SpectrumError, match="outside 60.96"):
        spectrum.check_ideal(sndr)


@pytest.mark.parametrize("sndr", [60.7, 61.2])
def test_check_ideal_accepts_within_tolerance(sndr):
    spectrum.check_ideal(sndr)


# known tones
def test_aliased_third_harmonic_sets_sfdr():
    # 3 x 401 = 1203 folds to bin 179 of 1024
    codes = MID + tone(1024, 401, AMPLITUDE) + tone(1024, 3 * 401, below(-70))
    result = spectrum.measure(codes, 401)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert result.sndr_db == pytest.approx(70.0, abs=0.1)


def test_nyquist_spur_counted_once():
    spur = below(-60) * (-1.0) ** numpy.arange(1024)
    result = spectrum.measure(MID + tone(1024, 401, AMPLITUDE) + spur, 401)
    assert result.sfdr_db == pytest.approx(60 + 10 * numpy.log10(0.5), abs=0.1)


def test_gaussian_noise_sets_sndr():
    rms = 2.0
    noise = numpy.random.default_rng(20240).normal(0.0, rms, 16384)
    result = spectrum.measure(MID + tone(16384, 1001, AMPLITUDE) + noise, 1001)
    expected = 10 * numpy.log10(AMPLITUDE ** 2 / 2 / rms ** 2)
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.04)


@pytest.mark.parametrize("low, high", [(-60, -66), (-66, -60)])
def test_largest_spur_in_either_order(low, high):
    codes = MID + tone(1024, 401, AMPLITUDE) + tone(1024, 5, below(low)) + tone(1024, 9, below(high))
    assert spectrum.measure(codes, 401).sfdr_db == pytest.approx(60.0, abs=0.1)


# model records
def read(name, count=8):
    return spectrum.read_codes((CASES / name).read_text(), count)


def test_sound_record():
    codes = read("spectrum_record.txt")
    assert list(codes) == list(spectrum.ideal_codes(spectrum.sine_levels(8, 3, -1.0)))


@pytest.mark.parametrize("name, words", [
    ("spectrum_bad_header.txt", "line 2: the record must start with"),
    ("spectrum_garbled_line.txt", "line 7: '3 8x4' is not an index and a code"),
    ("spectrum_missing_index.txt", "line 8: conversion 4 is missing before conversion 5"),
    ("spectrum_code_1024.txt", "line 10: code 1024 lies outside 0 to 1023"),
    ("spectrum_short.txt", "line 9: the record ends after 6 of 8 conversions"),
])
def test_garbled_record_fails(name, words):
    with pytest.raises(spectrum.RecordError, match=words):
        read(name)


@pytest.mark.parametrize("text, count, words", [
    ("", 2, "the record is empty"),
    ("# nothing\n\n", 2, "the record is empty"),
    ("revramp model codes 1\n", 2, "line 1: the record ends after its header"),
    ("revramp model codes 1\nn code\n0 512\n", 1, "line 2: the second line must name"),
    ("revramp model codes 1\nindex code\n0 512\n0 513\n", 2, "line 4: conversion 0 is repeated"),
    ("revramp model codes 1\nindex code\n0 512\n1 512\n", 1, "line 4: conversion 1 is beyond the 1"),
    ("revramp model codes 1\nindex code\n0 512.5\n", 1, "line 3: '0 512.5' is not"),
    ("revramp model codes 1\nindex code\n-1 512\n", 1, "line 3: conversion index -1 is negative"),
    ("revramp model codes 1\nindex code\n0 -1\n", 1, "line 3: code -1 lies outside"),
])
def test_garbled_text_fails(text, count, words):
    with pytest.raises(spectrum.RecordError, match=words):
        spectrum.read_codes(text, count)
