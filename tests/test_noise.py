#-------------------------------------------------------------------------------
# test_noise.py  probe names of the comparator in both netlists
#-------------------------------------------------------------------------------
from revramp import noise


def test_schematic_names_by_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.core_net("xcmp.xthr.hold") == "xcore.xcmp.xthr.hold"


def test_flat_extraction_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt revramp_core VDD VSS\nC0 xcmp_xthr_hold VSS 1f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert noise.core_net("xcmp.xthr.hold") == "xcore.xcmp_xthr_hold"
    assert noise.core_net("xcmp.xthr.det") == "xcore.xcmp.xthr.det"
