#!/usr/bin/env python3
"""Logic bench and reset test."""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dhasar import model  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "sar_control.sv")
MODEL_SOURCES = [os.path.join(ROOT, "model", name) for name in ("dhasar_analog_model.sv", "dhasar_model.sv")]
LOGIC_TESTBENCH = os.path.join(ROOT, "benches", "logic_tb.sv")
RESET_TESTBENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
FIGURES = ("failures", "unknown_outputs")
VDD = 1.2


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def show(line):
    print(line, flush=True)


def figure(text, name):
    """Return the count that a testbench printed as 'name = N', on exactly one line."""
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if re.match(rf"{re.escape(name)}(\s|=|$)", line)]
    if not found:
        raise BenchError(f"no {name} line in the testbench output")
    if len(found) > 1:
        raise BenchError(f"{len(found)} {name} lines in the testbench output")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if match is None:
        raise BenchError(f"unread {name} line: {found[0]!r}")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_testbench(sources, compiled):
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", compiled, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {os.path.basename(sources[-1])}: {result.stderr.strip()}")


def simulate(compiled, arguments, workdir, name, echo=show):
    """Run vvp, echo its output as it comes except the figure lines, and return the whole output."""
    command = [tool("vvp"), "-n", compiled, *arguments]
    lines = []
    with subprocess.Popen(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            lines.append(line)
            if not line.lstrip().startswith(FIGURES):
                echo(line.rstrip("\n"))
    output = "".join(lines)
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(output)

    # Take a FATAL message as a failure whatever the exit status
    if run.returncode != 0 or "FATAL" in output:
        raise BenchError(f"{name} failed with status {run.returncode}: {output.strip()[-400:]}")
    return output


def reset_test(workdir, rtl=RTL, echo=show):
    """Run the reset test on a controller source and return its count of unknown output bits."""
    compiled = os.path.join(workdir, "reset.vvp")
    compile_testbench([rtl, RESET_TESTBENCH], compiled)
    return figure(simulate(compiled, [], workdir, "reset", echo), "unknown_outputs")


def logic_test(workdir, parameters_path, rtl=RTL, echo=show):
    """Run the self-checking bench around the model and return its count of failed checks."""
    compiled = os.path.join(workdir, "logic.vvp")
    compile_testbench([rtl, *MODEL_SOURCES, LOGIC_TESTBENCH], compiled)
    return figure(simulate(compiled, [f"+dhasar_params={parameters_path}"], workdir, "logic", echo), "failures")


def main():
    began = time.monotonic()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    log(f"working in {workdir}")

    # Write the ideal model parameters
    parameters_path = os.path.join(workdir, "ideal.params")
    try:
        model.write_parameters(parameters_path, model.ideal_parameters(VDD))
    except (OSError, model.ModelError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2

    # Run both testbenches and print what each measured
    broken = False
    try:
        failures = logic_test(workdir, parameters_path)
        print(f"failures = {failures}", flush=True)
    except (OSError, BenchError) as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        broken = True
    try:
        unknown_outputs = reset_test(workdir)
        print(f"unknown_outputs = {unknown_outputs}", flush=True)
    except (OSError, BenchError) as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        broken = True

    log(f"{time.monotonic() - began:.1f} s")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
