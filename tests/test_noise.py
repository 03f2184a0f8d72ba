#-------------------------------------------------------------------------------
# test_noise.py  probe names, spectra and terms of the noise estimate
#-------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from revramp import ngspice, noise

CASES = Path(__file__).parent / "cases"
PROBES = ("xcmp.xthr.hold", "xcmp.xthr.det", "xcmp.outp", "xcmp.outn")


def test_schematic_names_by_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.core_net("xcmp.xthr.hold") == "xcore.xcmp.xthr.hold"


def test_flat_extraction_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt revramp_core VDD VSS\nC0 xcmp_xthr_hold VSS 1f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert noise.core_net("xcmp.xthr.hold") == "xcore.xcmp_xthr_hold"
    assert noise.core_net("xcmp.xthr.det") == "xcore.xcmp.xthr.det"


def test_every_probe_of_the_decks_on_a_flat_extraction(tmp_path, monkeypatch):
    # the names as Magic writes them for the extracted core, one of them only a prefix
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt revramp_core VDD VSS\n"
                       "X0 xcmp_outn xcmp_xthr_hold xcmp_xthr_ctail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2\n"
                       "X1 xcmp_xthr_det xcmp_outn VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.45\n"
                       "C0 xcmp_outp_1 VSS 1f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))          # where the deck's merged netlist goes
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert [noise.core_net(path) for path in PROBES] == [
        "xcore.xcmp_xthr_hold", "xcore.xcmp_xthr_det", "xcore.xcmp.outp", "xcore.xcmp_outn"]
    netlist.write_text(netlist.read_text().replace("xcmp_outp_1", "xcmp_outp"))
    deck = noise.hold_deck()
    assert "v(xcore.xcmp_xthr_hold) vvc" in deck
    assert "tf v(xcore.xcmp_outp, xcore.xcmp_outn) vhold" in deck
    assert "xcmp.x" not in deck.split(".control")[1]


def test_band_power_of_a_white_and_a_falling_density():
    frequency = numpy.logspace(3, 10, 141)
    assert noise.band_power(frequency, numpy.full(141, 4e-18), 3e6, 1e10) == pytest.approx(4e-18 * (1e10 - 3e6), rel=1e-9)
    # a single pole at 100 MHz: the integral above f is S0 f_p (pi/2 - atan(f / f_p))
    pole = 1e8
    density = 1e-16 / (1 + (frequency / pole) ** 2)
    exact = 1e-16 * pole * (math.pi / 2 - math.atan(3e6 / pole) - (math.pi / 2 - math.atan(1e10 / pole)))
    assert noise.band_power(frequency, density, 3e6, 1e10) == pytest.approx(exact, rel=0.01)


def test_band_power_of_the_closed_loop_at_tt():
    frequency, density = noise.read_spectrum(CASES / "noise_hold_spectrum.txt")
    held = noise.band_power(frequency, density, *noise.hold_band())
    assert math.sqrt(held) == pytest.approx(7.06e-3, rel=0.01)
    assert noise.band_power(frequency, density, 1e9, 1e10) < noise.ROLL_OFF * held
    assert noise.hold_band() == pytest.approx((3e6, 1e10))


@pytest.mark.parametrize("frequency, density, band", [
    ([1e3, 1e4, 1e5], [1.0, 1.0, 1.0], (1e2, 1e5)),               # band below the table
    ([1e3, 1e4, 1e5], [1.0, 1.0, 1.0], (1e3, 1e6)),               # band above the table
    ([1e3, 1e5, 1e4], [1.0, 1.0, 1.0], (1e3, 1e4)),               # frequencies out of order
    ([1e3, 1e4, 1e5], [1.0, float("nan"), 1.0], (1e3, 1e5)),      # not a number
    ([1e3, 1e4, 1e5], [1.0, -1.0, 1.0], (1e3, 1e5)),              # negative density
    ([1e3, 1e4, 1e5], [1.0, 1.0], (1e3, 1e4)),                    # a value missing
    ([1e3], [1.0], (1e3, 1e3)),                                   # one point
])
def test_band_power_refuses_a_bad_table(frequency, density, band):
    with pytest.raises(ngspice.SimulationError):
        noise.band_power(frequency, density, *band)


def test_spectrum_that_is_short_or_garbled_fails(tmp_path):
    lines = (CASES / "noise_hold_spectrum.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:50]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="rows"):
        noise.read_spectrum(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:80] + [" 1.0e+08  nan"] + lines[81:]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        noise.read_spectrum(garbled)
    torn = tmp_path / "torn.txt"
    torn.write_text("\n".join(lines[:80] + [" 1.0e+08  4.1e-07  3"] + lines[81:]) + "\n")
    with pytest.raises(ngspice.SimulationError):
        noise.read_spectrum(torn)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.warns(UserWarning), pytest.raises(ngspice.SimulationError):
        noise.read_spectrum(empty)
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "missing.txt")


def test_held_noise_at_vc():
    # 6.05 mV at HOLD with gains of -0.0414 from HOLD and 6.43 from VC
    assert noise.hold_to_vc(6.05e-3, -0.0414, 6.43) == pytest.approx(38.95e-6, rel=1e-3)


@pytest.mark.parametrize("gain_hold, gain_vc", [
    (0.0414, 6.43),            # HOLD acting with VC: positive feedback
    (-0.0414, -6.43),          # an inverting input pair
    (6.43, -0.0414),           # the gains swapped
    (-6.43, 0.0414),           # the pair stronger than the input
    (0.0, 6.43),               # the pair not acting
    (float("nan"), 6.43),
    (None, 6.43),
])
def test_held_noise_refuses_gains_that_are_not_a_correction_pair(gain_hold, gain_vc):
    with pytest.raises(ngspice.SimulationError):
        noise.hold_to_vc(6.05e-3, gain_hold, gain_vc)


def test_held_noise_refuses_a_negative_noise():
    with pytest.raises(ngspice.SimulationError):
        noise.hold_to_vc(-6.05e-3, -0.0414, 6.43)


def known_terms(offset_hold=40e-6):
    # kT / (C1 f) = 1e-8 V^2: 100 uV of residue kT/C at VO and 50 uV of sampling at the input
    return noise.terms(kt=2.5e-21, c1=500e-15, feedback=0.5, t_i=4e-9, thermal=30e-6, flicker=10e-6, offset_hold=offset_hold)


def test_terms_known_answer():
    found = known_terms()
    assert found["sampling"] == pytest.approx(50e-6)
    assert found["residue_ktc"] == pytest.approx(100e-6)
    # cycle at VO: 100, 30 / 0.5 and 40 / 0.5 uV, root-sum-square
    assert found["cycle"] == pytest.approx(math.sqrt(20000) * 1e-6)
    assert found["flicker"] == pytest.approx(20e-6)
    # 50^2 + 20000 / 3 + 20^2 uV^2
    assert found["total"] == pytest.approx(math.sqrt(9566.667) * 1e-6, rel=1e-5)
    assert (found["t_i"], found["feedback"], found["offset_hold_vc"]) == (4e-9, 0.5, 40e-6)


def test_held_offset_weighs_a_third_over_the_feedback_factor():
    assert known_terms(0.0)["total"] == pytest.approx(math.sqrt(7433.333) * 1e-6, rel=1e-5)
    added = known_terms()["total"] ** 2 - known_terms(0.0)["total"] ** 2
    assert added == pytest.approx((40e-6 / 0.5) ** 2 / 3)


@pytest.mark.parametrize("change", [
    {"offset_hold": None}, {"offset_hold": float("nan")}, {"thermal": -30e-6}, {"feedback": 0.0},
    {"feedback": 1.5}, {"t_i": 0.0}, {"kt": float("inf")}, {"c1": "500f"},
])
def test_terms_refuse_a_missing_or_garbled_input(change):
    given = dict(kt=2.5e-21, c1=500e-15, feedback=0.5, t_i=4e-9, thermal=30e-6, flicker=10e-6, offset_hold=40e-6)
    given.update(change)
    with pytest.raises(ngspice.SimulationError):
        noise.terms(**given)
