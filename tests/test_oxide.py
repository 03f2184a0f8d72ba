#-------------------------------------------------------------------------------
# test_oxide.py  time above the oxide rating from waveforms
#-------------------------------------------------------------------------------
import numpy
import pytest

from revramp import ngspice, oxide

LIMIT = oxide.RATING


def device_table(time, gate):
    """A table of one device with its gate on the given waveform and drain and source on VSS."""
    return {"time": numpy.asarray(time) * 1e-9, "g": numpy.asarray(gate, dtype=float)}


DEVICE = {"xm": ("0", "g", "0")}


#---------------------------------------- known crossings
def test_triangle_crosses_at_half_steps():
    found = oxide.excursions([0.0, 1.0, 2.0], [1.75, 2.15, 1.75])
    assert numpy.ravel(found).tolist() == pytest.approx([0.5, 1.5])


def test_trapezoid_edges_interpolated_from_the_right_sample():
    # rises 1.90 to 2.10 V over 1 ns and falls 2.10 to 1.80 V over 2 ns
    found = oxide.excursions([0.0, 1.0, 3.0, 5.0], [1.90, 2.10, 2.10, 1.80])
    assert numpy.ravel(found).tolist() == pytest.approx([0.25, 4.0])
    start, end = found[0]
    assert end - start == pytest.approx(3.75)


def test_limit_reached_but_not_passed():
    assert oxide.excursions([0.0, 1.0, 2.0], [1.0, LIMIT, 1.0]) == []


def test_stretch_open_at_the_ends_is_cut_there():
    found = oxide.excursions([0.0, 1.0, 2.0, 3.0], [2.0, 1.9, 1.9, 2.0])
    assert numpy.ravel(found).tolist() == pytest.approx([0.0, 0.5, 2.5, 3.0])


#---------------------------------------- longest of two
SHORT = [0.0, 2.05, 0.0]                        # 0.098 ns above
LONG = [0.0, 2.35, 2.35, 0.0]                   # 1.340 ns above


@pytest.mark.parametrize("gate, start", [(SHORT + LONG, 3.0), (LONG + SHORT, 0.0)])
def test_longest_stretch_is_picked_in_either_order(gate, start):
    table = device_table(numpy.arange(7.0), gate)
    rows = [row + (0.4,) for row in oxide.stretches(DEVICE, table)]
    assert len(rows) == 2

    note, figure = oxide.longest_lines(rows)
    first, last = start + 1.95 / 2.35, start + 2.0 + 0.4 / 2.35
    assert figure == "oxide_over_ns = 1.340"
    assert f"{first:.2f} to {last:.2f} ns" in note
    assert "on xm, VIN 0.40 V" in note


def test_stretch_names_the_quantity_at_its_peak():
    table = device_table([0.0, 1.0, 2.0], [0.0, 2.0, 0.0])
    table["d"] = numpy.array([0.0, -0.1, 0.0])
    (device, start, end, volts, quantity, at), = oxide.stretches({"xm": ("d", "g", "0")}, table)
    assert (device, quantity, volts, at) == ("xm", "vgd", pytest.approx(2.1), pytest.approx(1.0))


#---------------------------------------- nothing above
def test_no_crossing_gives_zero_and_says_so():
    table = device_table(numpy.arange(5.0), [0.0, 1.9, 1.94, 1.9, 0.0])
    assert oxide.stretches(DEVICE, table) == []

    note, figure = oxide.longest_lines([])
    assert figure == "oxide_over_ns = 0.000"
    assert note.startswith("note: no device goes above 1.95 V")


#---------------------------------------- unreadable input
@pytest.mark.parametrize("time, volts", [
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0], [2.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 1.0]),
])
def test_bad_waveform_fails(time, volts):
    with pytest.raises(ngspice.SimulationError):
        oxide.excursions(time, volts)


@pytest.mark.parametrize("text", [
    "",
    "time v(g)\n",
    "time v(g)\n0 1.0\n",
    "time v(g)\n0 1.0\n1e-9 2.0 3.0\n",
    "time v(g)\n0 1.0\n1e-9 two\n",
    "time v(g)\n0 1.0\n1e-9 nan\n",
    "v(g) time\n0 1.0\n1e-9 2.0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "cycle_low.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        oxide.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="can't be read"):
        oxide.read_table(tmp_path / "cycle_high.txt")


def test_table_read_back(tmp_path):
    path = tmp_path / "cycle_low.txt"
    path.write_text("time v(g)\n0 0\n1e-9 2.15\n2e-9 1.75\n")
    (device, start, end, volts, quantity, at), = oxide.stretches(DEVICE, oxide.read_table(path))
    assert (start, end, volts, at) == pytest.approx((1.95 / 2.15, 1.5, 2.15, 1.0))
