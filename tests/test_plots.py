# Datasheet plot tests
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plots.py"


def plots(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120)


def test_missing_model_folder_fails(tmp_path):
    print("plots: a model run folder that does not exist")
    missing = tmp_path / "typical_sample_1"
    result = plots("--model", missing, "--conversion", tmp_path, "--out", tmp_path)
    assert result.returncode != 0
    assert "model folder" in result.stderr and str(missing) in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_missing_conversion_folder_fails(tmp_path):
    print("plots: a conversion run folder that does not exist")
    missing = tmp_path / "typical"
    result = plots("--model", tmp_path, "--conversion", missing, "--out", tmp_path)
    assert result.returncode != 0
    assert "conversion folder" in result.stderr and str(missing) in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_garbled_ramp_fails(tmp_path):
    print("plots: a ramp record with a line that is not a code")
    model = tmp_path / "model"
    model.mkdir()
    (model / "header.spice").write_text("* typical sample 1\n.param vdd=1.2\n")
    (model / "cells.spice").write_text("* dac_array, extracted by Magic\n.subckt dac_array T1 T2\n.ends\n")
    (model / "ramp.codes").write_text("0\n0\nx1\n")
    result = plots("--model", model, "--conversion", tmp_path, "--out", tmp_path)
    assert result.returncode != 0
    assert "ramp.codes line 3" in result.stderr
    assert not list(tmp_path.glob("*.png"))
