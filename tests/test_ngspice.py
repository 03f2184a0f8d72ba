#-------------------------------------------------------------------------------
# test_ngspice.py  reading figures and faults from ngspice logs
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from revramp import convert, ngspice

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_values_of_a_good_log():
    found = ngspice.values(log("log_conversion.txt"), ["valid_rise", "code9"])
    assert found["valid_rise"] == pytest.approx(1.853754e-06)
    assert found["handover"] == pytest.approx(0.06130131)
    assert "reference" not in found


def test_code_from_its_bits():
    # bits 0 and 3 to 8 high: 1 + 8 + 16 + 32 + 64 + 128 + 256
    assert convert.code_of(ngspice.values(log("log_conversion.txt"))) == 505


def test_conversion_that_ended_early_fails():
    found = ngspice.values(log("log_conversion.txt"))
    found["valid_rise"] = 1.0e-6
    with pytest.raises(ngspice.SimulationError, match="VALID rose"):
        convert.code_of(found)


def test_failed_measure_fails():
    with pytest.raises(ngspice.SimulationError, match="valid_rise"):
        ngspice.values(log("log_failed_measure.txt"), ["code0"])


def test_aborted_run_fails():
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.values(log("log_aborted.txt"))


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="no value for t_i"):
        ngspice.values(log("log_conversion.txt"), ["t_i"])


#---------------------------------------- stalled runs
def stand_in(tmp_path, monkeypatch, script):
    """An 'ngspice' on PATH that runs the given shell script."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\n{script}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{ngspice.os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "STALL", 2)


def test_stalled_run_is_restarted_then_fails(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, f"echo start >> {tmp_path}/starts\nsleep 30")
    with pytest.raises(ngspice.SimulationError, match="stalled 3 times"):
        ngspice.run("* deck\n.end\n", tmp_path / "run", "stuck")
    assert (tmp_path / "starts").read_text().count("start") == 3
    assert capsys.readouterr().out.count("started again") == 2


def test_busy_run_is_not_stopped(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "end=$(($(date +%s) + 4)); while [ $(date +%s) -lt $end ]; do :; done\necho 'answer = 42'")
    found, _ = ngspice.run("* deck\n.end\n", tmp_path / "run", "busy", ["answer"])
    assert found["answer"] == 42


# parallel devices of an extracted netlist
def merged(folder=Path("/cells")):
    cards = ngspice.merge_parallel(log("extracted_fingers.spice"), folder).splitlines()
    return {card.split()[0]: card for card in cards if card[0] in "XC"}, cards


def test_fingers_become_one_device():
    devices, _ = merged()
    assert devices["X0"].split() == ["X0", "A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8", "ad=0.29", "pd=2.29",
                                     "as=0.435", "ps=3.435", "w=2", "l=0.5", "m=4", "mult=4"]
    assert not {"X1", "X2", "X3"} & devices.keys()


def test_dummies_merge_and_keep_their_total_junction():
    devices, _ = merged()
    assert "m=2 mult=2" in devices["X7"] and "ad=0.2 " in devices["X7"] and "pd=2 " in devices["X7"]
    assert "X8" not in devices


def test_single_and_multiplied_devices_stay_as_written():
    devices, cards = merged()
    assert devices["X4"] == "X4 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5k pd=2.29 as=0.29 ps=2.29 w=2 l=0.5"
    assert devices["X5"].endswith("m=3 mult=3") and devices["X6"].endswith("m=3 mult=3")
    assert devices["C0"] == "C0 A B 0.1f"
    assert cards[0] == '.include "/cells/../models.spice"' and cards[-1] == ".ends pair"


def test_spice_numbers():
    assert ngspice.spice_number("1.5k") == pytest.approx(1500)
    assert ngspice.spice_number("2meg") == pytest.approx(2e6)
    assert ngspice.spice_number("0.4u") == pytest.approx(4e-7)
    assert ngspice.spice_number("3") == 3
    with pytest.raises(ngspice.SimulationError):
        ngspice.spice_number("wide")
