"""ngspice run support"""

import pytest

from dhasar import ngspice


# Supply parameter
def test_header_vdd():
    assert ngspice.header_vdd(".temp 27\n.param vdd=1.32\n") == pytest.approx(1.32)
    assert ngspice.header_vdd(".param temp_k=300 VDD = 1.08 vss=0\n") == pytest.approx(1.08)


@pytest.mark.parametrize("text", [".temp 27\n", ".param vddio=3.3\n", "* .param vdd=1.2\n", ".param vdd=high\n"])
def test_header_without_vdd_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.header_vdd(text)


# Failure detector, the union of the benches' earlier two
@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "fatal: d_cosim could not load the library",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-20",
    "tran simulation(s) aborted",
    "Error: no such vector decision",
    "no such vector v(out)",
    "measure decision failed",
])
def test_failures_found(line):
    log = f"Circuit: bench\n{line}\nDone\n"
    assert ngspice.failures(log) == [line.strip()]
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(log, 0)


def test_clean_log_passes():
    log = "Circuit: bench\nNote: Starting dynamic gmin stepping\ndecision = 1.2\n"
    assert ngspice.failures(log) == []
    ngspice.check(log, 0)


def test_exit_code_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check("", 1)


# Start-up file
def test_spiceinit_has_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    ngspice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert any(line.startswith("osdi ") and line.endswith("psp103.osdi") for line in lines)


def test_spiceinit_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_spiceinit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_spiceinit(tmp_path)
