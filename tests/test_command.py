"""Command bench inputs"""

import pytest

from dhasar import command


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 27\n")
    netlist.write_text(".SUBCKT comparator INP INN OUT VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return netlist


def test_reads_header_and_corner(signoff_env):
    print("command: reading a complete set of inputs")
    bench = command.read("comparator")
    assert bench.corner == "typical"
    assert bench.seed == "none"
    assert ".temp 27" in bench.header


def test_missing_variable_fails(signoff_env, monkeypatch):
    print("command: SIGNOFF_DIR unset must fail")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(command.BenchInputError, match="SIGNOFF_DIR"):
        command.read("comparator")


def test_netlist_without_cell_fails(signoff_env):
    print("command: a netlist without the cell must fail")
    signoff_env.write_text(".subckt charge_pump CLK VDD2X VDD VSS\n.ends\n")
    with pytest.raises(command.BenchInputError, match="no comparator"):
        command.read("comparator")


def test_missing_header_fails(signoff_env, monkeypatch, tmp_path):
    print("command: a header that is not there must fail")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        command.read("comparator")
