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
