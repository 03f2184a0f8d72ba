#-------------------------------------------------------------------------------
# test_converter.py  code error against the ideal line
#-------------------------------------------------------------------------------
import pytest

from revramp import converter


def test_ideal_line_ends():
    assert converter.ideal_code(0.4) == pytest.approx(0)
    assert converter.ideal_code(0.9) == pytest.approx(512)
    assert converter.ideal_code(1.4) == pytest.approx(1024)


def test_error_sign_and_size():
    assert converter.code_error(0.9, 515) == pytest.approx(3)
    assert converter.code_error(0.9, 509) == pytest.approx(-3)


@pytest.mark.parametrize("pairs", [
    [(0.65, 258), (1.15, 764)],
    [(1.15, 764), (0.65, 258)],
])
def test_worst_error_in_both_orders(pairs):
    assert converter.worst_error(pairs) == pytest.approx(-4)


@pytest.mark.parametrize("code", [1024, -1, 12.5])
def test_garbled_code_fails(code):
    with pytest.raises(ValueError):
        converter.code_error(0.9, code)


def test_no_conversion_fails():
    with pytest.raises(ValueError):
        converter.worst_error([])
