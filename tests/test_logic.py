# Logic bench tests
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLANTED_UNKNOWN = ROOT / "tests" / "cases" / "sar_control_trim_en_unreset.patch"
FATAL_TESTBENCH = ROOT / "tests" / "cases" / "logic_fatal_tb.sv"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

FAILING_OUTPUT = """logic_tb: every code at 1 MS/s
FAIL clock 84: code 1 read as 0
FAIL clock 94: code 2 read as 0
logic_tb: 325 conversions checked in 3690 clocks
failures = 2
logic_tb.sv:425: $finish called at 369001000 (1ps)
"""

CLEAN_OUTPUT = """reset_tb: 222 looks at the outputs
unknown_outputs = 0
reset_tb.sv:111: $finish called at 17572000 (1ps)
"""


def test_failures_are_read():
    print("reading a run with two failures")
    assert logic.figure(FAILING_OUTPUT, "failures") == 2


def test_clean_run_is_read():
    print("reading a clean reset run")
    assert logic.figure(CLEAN_OUTPUT, "unknown_outputs") == 0


@pytest.mark.parametrize("output", [
    "logic_tb: 325 conversions checked in 3690 clocks\n",
    "",
    "failures = \n",
    "failures = two\n",
    "failures = -1\n",
    "failures = 3.0\n",
    "failures: 3\n",
    "failures = 0 so far\n",
    "failures = 0\nfailures = 0\n",
], ids=["missing", "empty", "no number", "word", "negative", "real", "colon", "trailing words", "twice"])
def test_missing_or_garbled_figure_fails(output):
    print(f"reading {output!r}")
    with pytest.raises(logic.BenchError):
        logic.figure(output, "failures")


def test_other_figure_is_not_taken():
    print("reading unknown_outputs from a logic bench run")
    with pytest.raises(logic.BenchError):
        logic.figure(FAILING_OUTPUT, "unknown_outputs")


def test_fatal_run_fails(tmp_path):
    print("running a testbench that prints a figure and then calls $fatal")
    compiled = str(tmp_path / "fatal.vvp")
    logic.compile_testbench([str(FATAL_TESTBENCH)], compiled)
    with pytest.raises(logic.BenchError):
        logic.simulate(compiled, [], str(tmp_path), "fatal")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    print("running the reset test without iverilog on the path")
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.reset_test(str(tmp_path))


def test_reset_test_passes_on_the_controller(tmp_path):
    print("running the reset test on rtl/sar_control.sv")
    assert logic.reset_test(str(tmp_path)) == 0


def test_reset_test_counts_a_planted_unknown(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so this check cannot run")
    copy = tmp_path / "rtl" / "sar_control.sv"
    copy.parent.mkdir()
    shutil.copy(ROOT / "rtl" / "sar_control.sv", copy)

    # Apply the deliberate bug to the copy only
    print(f"applying {PLANTED_UNKNOWN.name} to a copy")
    applied = subprocess.run(["patch", "-p1", "-i", PLANTED_UNKNOWN], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, f"{PLANTED_UNKNOWN.name} no longer applies: {applied.stdout}"

    print("running the reset test on the patched copy")
    assert logic.reset_test(str(tmp_path), rtl=str(copy)) == 1
