#-------------------------------------------------------------------------------
# test_residue.py  residue line fit and DAC step errors
#-------------------------------------------------------------------------------
import numpy
import pytest

from revramp import residue


def test_fit_of_a_bowed_line():
    levels = numpy.linspace(0.65, 1.15, 11)
    bow = 1e-3 * (1 - ((levels - 0.9) / 0.25) ** 2)
    slope, intercept, deviation = residue.fit(levels, 2 * levels - 0.9 + bow)
    assert slope == pytest.approx(2, abs=1e-9)
    # a parabola of height h leaves h/2 at its ends and middle against its own best line
    assert 0.5e-3 < deviation < 0.7e-3


@pytest.mark.parametrize("residues", [[0.4, 0.9], [0.4, float("nan"), 1.4]])
def test_fit_fails_on_too_few_or_garbled_points(residues):
    with pytest.raises(ValueError):
        residue.fit([0.65, 0.9, 1.15][:len(residues)], residues)


def test_step_errors_sign_and_size():
    # upper step 1.5 mV long, lower step 0.5 mV short
    lines = {-1: (2.0, -0.4 - 0.0005), 0: (2.0, -0.9), 1: (2.0, -1.4 - 0.0015)}
    errors = residue.step_errors(lines)
    assert errors[1] == pytest.approx(1.5e-3)
    assert errors[0] == pytest.approx(-0.5e-3)


def test_step_errors_need_every_segment():
    with pytest.raises(ValueError):
        residue.step_errors({0: (2.0, -0.9), 1: (2.0, -1.4)})


def test_every_segment_swept():
    points = residue.sweep_points()
    for segment, vdac in residue.DAC.items():
        outputs = sorted(2 * level - vdac for at, level in points if at == segment)
        assert outputs[0] == pytest.approx(residue.SWING[0])
        assert outputs[-1] == pytest.approx(residue.SWING[1])
