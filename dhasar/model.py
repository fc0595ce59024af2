"""Parameters and runs of the real-number model."""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/sar_control.sv", "model/dhasar_analog_model.sv", "model/dhasar_model.sv", "benches/model_tb.sv"]

# Plate units by bit: sd s1 s2 s4 s8 on B, then a1 a2 a4 mt m1 m2 m4 on T
PLATE_UNITS = (1, 1, 2, 4, 8, 1, 2, 4, 1, 1, 2, 4)
BRIDGE_BITS = 5
PLATE_NAMES = ("sd", "s1", "s2", "s4", "s8", "a1", "a2", "a4", "mt", "m1", "m2", "m4")
SCALARS = ("vdd", "temp_c", "seed", "offset_v", "trim_step_v", "noise_v")


class ModelError(RuntimeError):
    pass


def ideal_parameters(vdd, unit=25e-15, top_parasitic=80e-15, bridge_parasitic=8e-15, temp_c=27.0):
    """Return a parameter set with exact units, Cc sized for its bridge, and no offset or noise."""
    parameters = {"vdd": vdd, "temp_c": temp_c, "seed": 1, "offset_v": 0.0, "trim_step_v": 0.6e-3, "noise_v": 0.0}
    for dac in (1, 2):
        for bit, units in enumerate(PLATE_UNITS):
            parameters[f"c{dac}_{bit}"] = units * unit
        parameters[f"cc{dac}"] = (16 * unit + bridge_parasitic) / 15
        parameters[f"cp{dac}"] = top_parasitic
        parameters[f"cb{dac}"] = bridge_parasitic
    return parameters


def top_gain(parameters, dac):
    """Step of T for every plate of one DAC stepping by 1 V: the input's gain to the comparator."""
    def value(bit):
        return parameters[f"c{dac}_{bit}"]

    coupling = parameters[f"cc{dac}"]
    top_total = sum(value(bit) for bit in range(BRIDGE_BITS, len(PLATE_UNITS))) + parameters[f"cp{dac}"] + coupling
    bridge_total = sum(value(bit) for bit in range(BRIDGE_BITS)) + parameters[f"cb{dac}"] + coupling
    determinant = top_total * bridge_total - coupling ** 2
    return (sum(value(bit) for bit in range(BRIDGE_BITS, len(PLATE_UNITS))) * bridge_total
            + sum(value(bit) for bit in range(BRIDGE_BITS)) * coupling) / determinant


def check_parameters(parameters):
    """Refuse a parameter set with a missing, unknown or unphysical value."""
    wanted = set(SCALARS) | {f"{kind}{dac}" for kind in ("cc", "cp", "cb") for dac in (1, 2)}
    wanted |= {f"c{dac}_{bit}" for dac in (1, 2) for bit in range(len(PLATE_UNITS))}
    if missing := sorted(wanted - set(parameters)):
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    if unknown := sorted(set(parameters) - wanted):
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not a finite number: {value!r}")
    positive = [name for name in wanted - {"offset_v", "noise_v", "temp_c", "cb1", "cb2", "cp1", "cp2"}]
    if bad := sorted(name for name in positive if not parameters[name] > 0):
        raise ModelError(f"model parameters must be positive: {', '.join(bad)}")
    if bad := sorted(name for name in ("noise_v", "cb1", "cb2", "cp1", "cp2") if parameters[name] < 0):
        raise ModelError(f"model parameters must not be negative: {', '.join(bad)}")


def write_parameters(path, parameters):
    check_parameters(parameters)
    with open(path, "w") as handle:
        for name in sorted(parameters):
            handle.write(f"{name} {parameters[name]!r}\n")


def compile_model(workdir):
    """Compile the controller, the model and its testbench into workdir and return the vvp path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    os.makedirs(workdir, exist_ok=True)
    compiled = os.path.join(workdir, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", compiled, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return compiled


def build_compiled(folder, log=print):
    """Return the model and its testbench built by Verilator, from folder when built there already.

    The build takes about 12 s and a run of thousands of conversions a tenth of a second, against
    about 8 s in Icarus, so the runs of one bench share a build. A lock lets one run build while
    the others wait.
    """
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout.strip()
    digest = hashlib.sha256(version.encode())
    for source in SOURCES:
        with open(os.path.join(ROOT, source), "rb") as handle:
            digest.update(handle.read())
    target = os.path.join(folder, digest.hexdigest()[:20])
    binary = os.path.join(target, "Vmodel_tb")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "build.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(binary):
            return binary
        start = time.monotonic()
        sources = [os.path.join(ROOT, source) for source in SOURCES]
        result = subprocess.run(["verilator", "--binary", "--timing", "-O2", "-j", "1", "--top-module", "model_tb",
                                 "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir", target + ".part", *sources],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(os.path.join(target + ".part", "Vmodel_tb")):
            raise ModelError(f"verilator failed: {(result.stdout + result.stderr).strip()[-400:]}")
        os.replace(target + ".part", target)
        log(f"model: built by {version} in {time.monotonic() - start:.1f} s")
    return binary


def run(compiled, workdir, name, parameters, trim_code, stimulus, log=print):
    """Run the model on one stimulus and return its codes in order.

    compiled is Icarus's .vvp file or the binary that build_compiled returns.

    stimulus is ("ramp", conversions, low_v, high_v), ("sine", conversions, cycles, centre_v, amplitude_v)
    or ("list", [(vin, slow_sample), ...]).
    """
    parameters_path = os.path.join(workdir, f"{name}.params")
    codes_path = os.path.join(workdir, f"{name}.codes")
    write_parameters(parameters_path, parameters)
    arguments = [f"+dhasar_params={parameters_path}", f"+codes={codes_path}", f"+trim={int(trim_code)}",
                 f"+stimulus={stimulus[0]}"]
    if stimulus[0] == "ramp":
        _, conversions, low_v, high_v = stimulus
        arguments += [f"+conversions={conversions}", f"+low_v={low_v!r}", f"+high_v={high_v!r}"]
        expected = conversions
    elif stimulus[0] == "sine":
        _, conversions, cycles, centre_v, amplitude_v = stimulus
        arguments += [f"+conversions={conversions}", f"+cycles={cycles}", f"+centre_v={centre_v!r}",
                      f"+amplitude_v={amplitude_v!r}"]
        expected = conversions
    elif stimulus[0] == "list":
        inputs_path = os.path.join(workdir, f"{name}.inputs")
        with open(inputs_path, "w") as handle:
            for vin, slow in stimulus[1]:
                handle.write(f"{vin!r} {int(bool(slow))}\n")
        arguments.append(f"+inputs={inputs_path}")
        expected = len(stimulus[1])
    else:
        raise ModelError(f"unknown stimulus {stimulus[0]!r}")

    # run the model
    if os.path.exists(codes_path):
        os.remove(codes_path)
    start = time.monotonic()
    command = ["vvp", "-n", compiled] if compiled.endswith(".vvp") else [compiled]
    result = subprocess.run([*command, *arguments], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|%Fatal|%Error", result.stdout + result.stderr):
        raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    log(f"model: {name}, {expected} conversions in {time.monotonic() - start:.1f} s")

    # read the codes back
    with open(codes_path) as handle:
        lines = handle.read().split()
    try:
        codes = [int(line) for line in lines]
    except ValueError:
        raise ModelError(f"model run {name} wrote a garbled code") from None
    if len(codes) != expected:
        raise ModelError(f"model run {name} wrote {len(codes)} of {expected} codes")
    if any(not 0 <= code <= 255 for code in codes):
        raise ModelError(f"model run {name} wrote a code outside 0..255")
    return codes
