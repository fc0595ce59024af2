#!/usr/bin/env python3
"""OpenROAD flow bench of the conversion controller."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_DIR = ROOT / "flow" / "sar_control"
CONFIG = DESIGN_DIR / "config.mk"
TESTBENCH = ROOT / "benches" / "flow_activity_tb.sv"
CORNERS = ("slow", "fast")
CONVERSIONS = 100
NUM_CORES = 2


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def run(command, log_path, env=None, progress=None):
    """Run a command into a log file.

    The bench's own time limit in the sign-off configuration bounds the run.
    """
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            log_file.write(line)
            if progress:
                progress(line)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {process.returncode}, see {log_path}")
    return Path(log_path).read_text()


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def number(pattern, text, source, last=False):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no match for '{pattern}' in {source}")
    match = matches[-1] if last else matches[0]
    try:
        value = float(match)
    except ValueError:
        raise FlowError(f"unreadable number in {source}: {match}") from None
    if not math.isfinite(value):
        raise FlowError(f"{source} gives {value} for '{pattern}'")
    return value


def make_variables(base_command, names, env):
    output = subprocess.run(
        base_command + [f"print-{name}" for name in names], capture_output=True, text=True,
        env=env).stdout
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", output, re.MULTILINE)
        if not match or not match.group(1).strip():
            raise FlowError(f"ORFS does not say {name}")
        values[name] = match.group(1).split()
    return values


def flow_progress(line):
    stage = re.match(r"Running \S+, stage (\S+)", line) or re.search(
        r"synth\.sh \S+ \S+/(1_\w+)\.log", line)
    if stage:
        log(f"stage {stage.group(1)}")


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work_home = Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow"
    work_home = work_home.resolve()
    work_home.mkdir(parents=True, exist_ok=True)

    # Ask ORFS for its folders and Liberty files
    # A calling make's jobserver is dropped, because ORFS runs a make of its own.
    flow_env = {key: value for key, value in os.environ.items()
                if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    base = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
            f"NUM_CORES={NUM_CORES}"]
    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR", "PLATFORM_DIR",
             "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES")
    variables = make_variables(base, names, flow_env)
    results, reports, logs, objects = (
        Path(variables[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"))

    # Leave make no result of an earlier run to reuse
    for folder in (results, reports, logs, objects):
        shutil.rmtree(folder, ignore_errors=True)
    objects.mkdir(parents=True)

    # Run the stock flow once, from RTL to the final layout
    log(f"ORFS in {work_home}")
    run(base, work_home / "flow.log", flow_env, flow_progress)
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    log(f"flow done in {time.monotonic() - start:.0f} s")

    tool_env = dict(os.environ, RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
                    SDC_FILE=variables["SDC_FILE"][0])
    openroad = ["openroad", "-no_init", "-exit"]

    # Time the routed design at each corner on its own, with the 5 % derate of the SDC
    setup_slacks, hold_slacks = [], []
    for corner in CORNERS:
        path = reports / f"final_timing_{corner}.rpt"
        corner_env = dict(tool_env, CORNER_LIB_FILES=" ".join(variables[f"{corner.upper()}_LIB_FILES"]))
        text = run(openroad + [str(DESIGN_DIR / "timing.tcl")], path, env=corner_env)
        unchecked = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
        if unchecked:
            raise FlowError(f"the constraints leave paths unchecked at {corner}: {unchecked[0]}")
        setup = number(r"^worst slack max (\S+)$", text, path)
        hold = number(r"^worst slack min (\S+)$", text, path)
        log(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
        setup_slacks.append(setup)
        hold_slacks.append(hold)

    # Count routing, antenna and unrouted-net violations
    # The detailed router's report lists its last violations, and is empty when
    # there are none, so its count must agree with the route log.
    drc_report = reports / "5_route_drc.rpt"
    drc_count = len(re.findall(r"^\s*violation type:", read(drc_report), re.MULTILINE))
    route_log = logs / "5_2_route.log"
    drc_logged = number(r"Number of violations = (\d+)", read(route_log), route_log, last=True)
    if drc_logged != drc_count:
        raise FlowError(f"{route_log} ends with {drc_logged:.0f} violations, {drc_report} lists {drc_count}")
    path = reports / "final_routing.rpt"
    text = run(openroad + [str(DESIGN_DIR / "routing.tcl")], path, env=tool_env)
    antenna_count = number(r"Found (\d+) net violations", text, path, last=True)
    unrouted_count = len(re.findall(r"Net \S+ is not routed", text))
    routed = number(r"^routed = (\d)$", text, path)
    if (routed == 1) != (unrouted_count == 0):
        raise FlowError(f"{path} lists {unrouted_count} unrouted nets against routed {routed:.0f}")
    log(f"routing: {drc_count} DRC, {antenna_count:.0f} antenna, {unrouted_count} unrouted")

    # Measure power at 1 MS/s
    # Typical Liberty (1.2 V, 25 C) with the routed parasitics. Activity comes from
    # the flow's synthesised netlist in Icarus, converting continuously with en
    # high, slow_sample low and pseudo-random decisions, over 100 conversions.
    simulation = objects / "activity"
    simulation.mkdir()
    vvp_file, vcd_file = simulation / "activity.vvp", simulation / "activity.vcd"
    cell_models = Path(variables["PLATFORM_DIR"][0]) / "verilog" / "sg13g2_stdcell.v"
    run(["iverilog", "-g2012", "-s", "flow_activity_tb", "-o", str(vvp_file), str(TESTBENCH),
         str(results / "1_2_yosys.v"), str(cell_models)], simulation / "compile.log")
    text = run(["vvp", "-n", str(vvp_file), f"+vcd={vcd_file}"], simulation / "simulate.log")
    if f"recorded {CONVERSIONS} conversions" not in text or not vcd_file.is_file():
        raise FlowError(f"the activity testbench recorded no VCD, see {simulation / 'simulate.log'}")
    path = reports / "final_power.rpt"
    power_env = dict(tool_env, TYP_LIB_FILES=" ".join(variables["TYP_LIB_FILES"]),
                     VCD_FILE=str(vcd_file), VCD_SCOPE="flow_activity_tb/dut")
    text = run(openroad + [str(DESIGN_DIR / "power.tcl")], path, env=power_env)
    annotated = number(r"^vcd\s+(\d+)", text, path)
    unannotated = number(r"^unannotated\s+(\d+)", text, path)
    if annotated == 0:
        raise FlowError(f"no pin of the routed design took the VCD's activity, see {path}")
    power_w = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, path)
    log(f"power: {annotated:.0f} pins from the VCD, {unannotated:.0f} propagated")

    print(f"setup_slack_ns = {min(setup_slacks):.3f}")
    print(f"hold_slack_ns = {min(hold_slacks):.3f}")
    print(f"route_violations = {drc_count + antenna_count + unrouted_count:.0f}")
    print(f"logic_power_uw = {power_w * 1e6:.2f}")
    log(f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
