# sar_control tests
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_control.sv"
WRAPPER = ROOT / "benches" / "cosim" / "sar_control_cosim.sv"
TESTBENCH = ROOT / "tests" / "sar_control_tb.sv"
PLANTED = [ROOT / "tests" / "faults" / "sar_control_split_swap.patch",
           ROOT / "tests" / "cases" / "sar_control_done_on_change.patch"]

VDD = 1.2
LSB = 2 * VDD / 256
PLATE_WEIGHTS = [64, 32, 16, 16, 64, 32, 16, 8, 4, 2, 1, 1]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def run(command, cwd, timeout):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def run_testbench(rtl, work):
    compiled = work / "tb.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", compiled, rtl, TESTBENCH], work, 120)
    assert build.returncode == 0, build.stderr
    return run([tool("vvp"), "-n", compiled], work, 600)


def test_testbench_passes(tmp_path):
    result = run_testbench(RTL, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "PASS" in lines
    assert any(line.endswith(" conversions checked, 0 errors") for line in lines)


@pytest.mark.parametrize("patch", PLANTED, ids=lambda path: path.name)
def test_planted_fault_is_caught(tmp_path, patch):
    copy = tmp_path / "rtl" / "sar_control.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)

    # Apply the deliberate bug to the copy only
    applied = run([tool("patch"), "-p1", "-i", patch], tmp_path, 60)
    assert applied.returncode == 0, f"{patch.name} no longer applies: {applied.stdout}"
    assert copy.read_text() != RTL.read_text()

    result = run_testbench(copy, tmp_path)
    print(result.stdout[-2000:])
    assert result.returncode != 0, f"the testbench passed with {patch.name} applied"
    assert "ERROR" in result.stdout


def cosim_deck(compiled, code):
    plates1 = [f"p1_{bit}" for bit in range(11, -1, -1)]
    plates2 = [f"p2_{bit}" for bit in range(11, -1, -1)]
    data = [f"d{bit}" for bit in range(7, -1, -1)]
    outputs = data + ["done", "phz", "phs", "phc", "phser", "compen", "trimen"] + plates1 + plates2
    levels = [f"v_{name}" for name in outputs]
    weight1 = " + ".join(f"{w}*v(v_{p})" for w, p in zip(PLATE_WEIGHTS, plates1))
    weight2 = " + ".join(f"{w}*v(v_{p})" for w, p in zip(PLATE_WEIGHTS, plates2))
    measures = "\n".join(f"meas tran {name} find v(v_{name}) at=6.42u" for name in data)
    return f"""sar_control d_cosim bit order
vclk clk 0 pulse(0 {VDD} 50n 0.5n 0.5n 49.5n 100n)
vrst rst 0 pwl(0 0 420n 0 421n {VDD})
ven en 0 {VDD}
vslow slow 0 0
vin vin 0 {(code + 0.5) * LSB}
bcomp decide 0 v = (v(vin) - {VDD} + ({weight2} - ({weight1})) / 256 > 0) ? {VDD} : 0
aclk [clk rst en slow decide] [dclk drst den dslow ddecide] to_digital
.model to_digital adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p
acontrol [dclk drst den dslow ddecide] [{" ".join(outputs)}] control
.model control d_cosim simulation="ivlng" sim_args=["{compiled}"] delay=0.3n
aout [{" ".join(outputs)}] [{" ".join(levels)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f
+ t_rise=0.2n t_fall=0.2n
.control
tran 1n 6.5u
{measures}
meas tran sample_start when v(v_phs)={VDD / 2} rise=1
meas tran done_rise when v(v_done)={VDD / 2} rise=1
.endc
.end
"""


def test_cosim_bit_order(tmp_path):
    compiled = tmp_path / "sar_control.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", compiled, WRAPPER, RTL], tmp_path, 120)
    assert build.returncode == 0, build.stderr

    # Convert the centre of code 178 (10110010) with an ideal comparator
    code = 178
    deck = tmp_path / "bit_order.cir"
    deck.write_text(cosim_deck(compiled, code))
    result = run([tool("ngspice"), "-b", deck], tmp_path, 300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            values[fields[0]] = float(fields[2])
    print({name: values.get(name) for name in ["sample_start", "done_rise"]})

    bits = [values[f"d{bit}"] for bit in range(7, -1, -1)]
    assert all(abs(level) < 0.05 or abs(level - VDD) < 0.05 for level in bits), bits
    read = int("".join("1" if level > VDD / 2 else "0" for level in bits), 2)
    assert read == code

    # First sample 51 edges after reset, done nine clocks later
    assert values["sample_start"] == pytest.approx(450e-9 + 50 * 100e-9, abs=1e-9)
    assert values["done_rise"] - values["sample_start"] == pytest.approx(900e-9, abs=0.1e-9)
