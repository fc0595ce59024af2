#!/usr/bin/env python3
"""Whole-circuit conversion bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time as clock
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhasar import blocks, codes, corners, drive, kickback, model, ngspice, offset, rawfile, stress, trim  # noqa: E402

ANALOG = ROOT / "spice/dhasar_analog.spice"

PERIOD = 100e-9
RESET_RELEASE = 520e-9
WAIT_CLOCKS = 50
INPUTS = [(0, 5e3, 0), (51, 5e3, 0), (102, 5e3, 0), (153, 5e3, 0), (204, 5e3, 0), (255, 5e3, 0),
          (5, 40e3, 1), (128, 40e3, 1), (250, 40e3, 1)]

# One run from power-up: the 1 MS/s inputs, one more 8-clock sample at 0 that EN cuts short, the
# 588.2 kS/s inputs once EN has returned, and one more 8-clock sample at 2 VDD that RST_N cuts
# short. The power-up and the 50-clock wait cost about a third of a run, so they are simulated once.
GROUPS = [INPUTS[0:6], INPUTS[6:9]]
EVENTS = [{"event": "en", "vin": 0.0}, {"event": "reset", "vin": 2.0}]

# VIN through power-up and the wait, in units of VDD
POWER_UP_VIN = 2.0

# Mode change 4.3 clocks into its conversion, so 3.3 clocks into its sample, and the clocks
# of zero that follow it before EN returns or the run ends
EVENT_CLOCKS = 4.3
AFTER_EVENT_CLOCKS = 3

# Supply and sensor rise from zero together over 1 us at power-up. A sensor hub's regulator
# brings its rail up in tens of us or more and a sensor's output follows its own supply, so
# the edge is faster than either, which gives the junctions more displacement current than
# they will see, and it still leaves 4.5 us of full supply before the first sample.
POWER_UP_RISE = 1e-6

PIN_CAPACITANCE = 10e-15
SENSE_RESISTANCE = 1e3
SENSE_CAPACITANCE = 0.5e-12
SENSE_EDGE = 1e-9
PROGRESS_SECONDS = 60

# Print step of the run, which also sets its first time step
# With 1 ns, the run at fast_hot with 1.5 pF on the DAC array's well node VMAX stopped with
# "timestep too small" at the first time point.
FIRST_STEP = 10e-12

SAVED = ["i(vvdd)", "v(xtop.t1)", "v(xtop.t2)", "v(phi_s)", "v(xtop.vdd2x)", "v(vin)",
         "v(xtop.xcmp.gp)", "v(xtop.xcmp.gn)", "v(xtop.xcmp.xp)", "v(xtop.xcmp.xn)"]
CONTROL_OUTPUTS = (["phi_z", "phi_s", "phi_c", "phi_ser", "comp_en", "trim_en"]
                   + [f"c1_{bit}" for bit in range(11, -1, -1)] + [f"c2_{bit}" for bit in range(11, -1, -1)])

# Edges around the end of sampling
SAMPLE_END_EDGES = ["v(xtop.phser_h)", "v(xtop.phsb_h)", "v(xtop.phs_h)", "v(xtop.xdac.gs)", "v(xtop.p1b_7)",
                    "v(xtop.p2b_7)", "v(xtop.phc_h)", "v(xtop.xdac.gc)"]


def log(message):
    print(f"conversion: {message}", flush=True)


def spent(step):
    """Log the processor time used so far, by the bench and by the simulators it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{step}: processor time so far {(children.ru_utime + children.ru_stime) / 60:.2f} min in simulators, "
        f"{(own.ru_utime + own.ru_stime) / 60:.2f} min in the bench, peak {own.ru_maxrss / 1e6:.2f} GB in the bench "
        f"and {children.ru_maxrss / 1e6:.2f} GB in one simulator")


def schedule(inputs, first_start, first_apply=None):
    """Start time and length of each conversion, with the time its input is applied."""
    plan, start = [], first_start
    for code, ohms, slow in inputs:
        clocks = 17 if slow else 10
        plan.append({"code": code, "ohms": ohms, "slow": slow, "start": start, "clocks": clocks})
        start += clocks * PERIOD

    # Change each input in the middle of the previous conversion's bit cycles, and the first one
    # as long before its start unless told
    for index, entry in enumerate(plan):
        before = plan[index - 1] if index else None
        if before:
            entry["apply"] = before["start"] + (before["clocks"] - 4) * PERIOD
        else:
            entry["apply"] = first_start - 4 * PERIOD if first_apply is None else first_apply
    return plan


def ending(plan, event, level):
    """One more conversion at 588.2 kS/s after a plan, cut short by a mode change inside its sample.

    After EN falls, zero lasts until EN returns, and the next conversion samples from the first
    clock edge after that, so its zero clock starts one period before.
    """
    if event not in ("en", "reset"):
        raise ValueError(f"unknown mode change {event!r}")
    last = plan[-1]
    start = last["start"] + last["clocks"] * PERIOD
    when = start + EVENT_CLOCKS * PERIOD
    resume = when + AFTER_EVENT_CLOCKS * PERIOD
    return {"code": None, "ohms": 40e3, "slow": 1, "start": start, "clocks": 17, "level": level, "event": event,
            "apply": last["start"] + (last["clocks"] - 4) * PERIOD, "when": when, "resume": resume,
            "stop": resume, "next_start": codes.first_edge(resume, PERIOD) - PERIOD, "next_apply": when + PERIOD}


def timeline():
    """The conversions of the run in the order of INPUTS, and its two mode changes.

    The zero clock of the first conversion is the last of the wait after reset.
    """
    plan, events = [], []
    start, apply = codes.first_edge(RESET_RELEASE, PERIOD) + (WAIT_CLOCKS - 1) * PERIOD, None
    for group, event in zip(GROUPS, EVENTS):
        part = schedule(group, start, apply)
        events.append(ending(part, event["event"], event["vin"]))
        plan += part
        start, apply = events[-1]["next_start"], events[-1]["next_apply"]
    for event in events[:-1]:
        if event["event"] != "en":
            raise ValueError("only EN can cut a sample short before the run's end, since a reset restarts the wait")
        if event["next_apply"] >= event["next_start"] + PERIOD:
            raise ValueError("the input after EN returns is applied after its sample starts")
    return plan, events


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def steps(plan, key, width=2e-9, rise=None):
    """PWL of a per-conversion value, stepping at each conversion's apply time.

    With rise, the first value is reached from zero over that time, as at power-up.
    """
    points, level = [], None
    for entry in plan:
        value = entry[key]
        if level is None:
            points += [(0.0, 0.0), (rise, value)] if rise else [(0.0, value)]
        elif value != level:
            points += [(entry["apply"], level), (entry["apply"] + width, value)]
        level = value
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError(f"the steps of {key} overlap the power-up rise")
    return pwl(points)


def pin(name, source, ohms):
    return f"VPIN_{name} {name}_S 0 {source}\nRPIN_{name} {name}_S {name} {ohms:.4g}"


def sensed(name):
    """A pin as the controller's input stage sees it."""
    return (f"ESENSE_{name} {name}_E 0 {name} 0 1\nRSENSE_{name} {name}_E {name}_C {SENSE_RESISTANCE:.4g}\n"
            f"CSENSE_{name} {name}_C 0 {SENSE_CAPACITANCE:.4g}")


def top_instance():
    """The analog part's instance line, as the deck holds it and the device list is read from."""
    analog = " ".join(CONTROL_OUTPUTS)
    return f"XTOP VIN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 {analog} DEC VDD 0 dhasar_analog"


def deck(header, netlist, vdd, trim_code, plan, events, vvp, cell, saved):
    stop = events[-1]["stop"]
    rise, fall, ohms = cell["rise"], cell["fall"], cell["resistance"]
    for entry in plan:
        entry["vin"] = codes.centre_voltage(entry["code"], vdd)
    for event in events:
        event["vin"] = event["level"] * vdd
    held = {"apply": 0.0, "vin": POWER_UP_VIN * vdd, "slow": plan[0]["slow"]}
    stimulus = [held] + sorted(plan + events, key=lambda entry: entry["apply"])
    for entry in stimulus:
        entry["slow_level"] = entry["slow"] * vdd
        entry["bypass_level"] = 0.0 if entry["slow"] else vdd
    trim_bits = [(trim_code >> bit) & 1 for bit in range(4, -1, -1)]

    # Pins, with EN or RST_N falling inside each event's sample, and EN returning after a
    # mode change that does not end the run
    reset = [(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + rise, vdd)]
    enable = [(0, vdd)]
    for index, event in enumerate(events):
        wave = enable if event["event"] == "en" else reset
        wave.extend([(event["when"], vdd), (event["when"] + fall, 0)])
        if index < len(events) - 1:
            wave.extend([(event["resume"], 0), (event["resume"] + rise, vdd)])
    pins = [pin("CLK", f"pulse(0 {vdd} 50n {rise:.4e} {fall:.4e} {50e-9 - rise:.4e} 100n)", ohms),
            pin("RSTN", pwl(reset), ohms),
            pin("EN", pwl(enable), ohms),
            pin("SLOW", steps(stimulus, "slow_level", width=rise), ohms)]
    pins += [pin(f"TRIM{4 - index}", f"{bit * vdd}", ohms) for index, bit in enumerate(trim_bits)]
    senses = "\n".join(sensed(name) for name in ("RSTN", "EN", "SLOW"))
    start = 50e-9 + rise / 2 - SENSE_EDGE / 2
    width = 50e-9 - SENSE_EDGE + (fall - rise) / 2
    clock_copy = f"VSENSE_CLK CLK_C 0 pulse(0 {vdd} {start:.6e} {SENSE_EDGE:.4g} {SENSE_EDGE:.4g} {width:.6e} 100n)"

    # Controller outputs
    outputs = " ".join(f"{name}_d" for name in CONTROL_OUTPUTS)
    bridges = "\n".join(f"adrive_{name} [{name}_d] [{name}_b] drive\nRDRIVE_{name} {name}_b {name} {ohms:.4g}"
                        for name in CONTROL_OUTPUTS)
    data = " ".join(f"data{bit}" for bit in range(7, -1, -1))
    return f"""* conversion at {os.environ.get('SIGNOFF_CORNER', 'unknown')}
.include {header}
.include {netlist}
.include {ANALOG}

* Supply, rising from zero
VVDD VDD 0 pwl(0 0 {POWER_UP_RISE:.4e} {vdd})

* Pins, each driven as by {drive.CELL}
{chr(10).join(pins)}

* Sensor, 5 kOhm or 40 kOhm, and the route to the pin
VSENSOR SENSOR 0 {steps(stimulus, "vin", rise=POWER_UP_RISE)}
RSOURCE SENSOR MID 5k
RSLOW MID VIN 35k
SBYPASS MID VIN BYPASS 0 bypass
VBYPASS BYPASS 0 {steps(stimulus, "bypass_level")}
.model bypass sw(vt={vdd / 2} vh=0.1 ron=1m roff=1e12)
XCPIN VIN 0 cparasitic c={PIN_CAPACITANCE:.4g}

* Controller input stage
* The controller is clocked from a copy of the CLK source with 1 ns edges and the same mid-swing
* times. Clocked from the pin, with or without the 0.5 ns filter that the other inputs pass, ngspice
* stopped with "timestep too small" on a CLK edge.
{clock_copy}
{senses}

* Controller in Icarus, each output through {drive.CELL}'s ramp and resistance
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise={rise:.4e} t_fall={fall:.4e})
.model control d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay=0.3n
asense [CLK_C RSTN_C EN_C SLOW_C DEC] [clk_d rstn_d en_d slow_d dec_d] sense
acontrol [clk_d rstn_d en_d slow_d dec_d] [{data} done {outputs}] control
{bridges}

* Analog part
{top_instance()}

* Solve with KLU, which took 6 % less processor time than the default solver over the first
* 6.5 us at fast_hot, on the same time points and within 14 nV
.option klu

.control
* Keep the truncation tolerance of every other bench, 7, which the XSPICE devices would lower to 1
set xtrtol=7
save {" ".join(saved)}
tran {FIRST_STEP:.4g} {stop:.6e} 0 2n uic
write conversion.raw {" ".join(saved)}
eprvcd {data} done > conversion.vcd
.endc
.end
"""


def reached(path):
    """Simulated time that an ngspice log last reported, in us."""
    try:
        with open(path, "rb") as handle:
            handle.seek(max(0, path.stat().st_size - 4096))
            tail = handle.read().decode(errors="replace")
    except OSError:
        return 0.0
    found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", tail)
    return float(found[-1]) * 1e6 if found else 0.0


def simulate(runs):
    """Run every deck at once, one ngspice each, and stop the rest when one fails."""
    started = clock.monotonic()
    for run in runs:
        run["output"] = open(run["folder"] / "conversion.log", "w")
        run["process"] = subprocess.Popen(["ngspice", "-b", "conversion.sp"], cwd=run["folder"],
                                          stdout=run["output"], stderr=subprocess.STDOUT)
        log(f"run {run['name']}: ngspice {run['process'].pid} on codes "
            f"{', '.join(str(entry['code']) for entry in run['plan'])}, {run['stop'] * 1e6:.2f} us")

    failed, report = None, clock.monotonic()
    while failed is None and any("seconds" not in run for run in runs):
        clock.sleep(2)
        for run in runs:
            if "seconds" in run or run["process"].poll() is None:
                continue
            run["seconds"] = clock.monotonic() - started
            run["output"].close()
            try:
                ngspice.check((run["folder"] / "conversion.log").read_text(), run["process"].returncode)
                log(f"run {run['name']}: done in {run['seconds'] / 60:.1f} min")
            except ngspice.SimulationError as error:
                failed = f"run {run['name']}: {error}, see {run['folder'].name}/conversion.log"
                break
        going = [run for run in runs if "seconds" not in run]
        if failed is None and going and clock.monotonic() - report >= PROGRESS_SECONDS:
            report = clock.monotonic()
            log("at " + ", ".join(f"run {run['name']} {reached(run['folder'] / 'conversion.log'):.1f} of "
                                  f"{run['stop'] * 1e6:.1f} us" for run in going))

    # Stop the runs still going once one has failed
    for run in runs:
        if run["process"].poll() is None:
            run["process"].terminate()
            run["process"].wait()
        run["output"].close()
    log(f"simulations took {(clock.monotonic() - started) / 60:.1f} min")
    return failed


def explain(run, kick, side):
    """Log one pin extreme after a sampling end with the edges around it."""
    volts, when = kick[side]
    waves, end = run["waves"], kick["sample_end"]
    time = waves["time"]
    before = end + codes.KICK_WINDOW[0]
    vin = float(np.interp(before, time, waves["v(vin)"]))
    transitions = {name[2:-1]: kickback.transition(time, waves[name], before, end + 20e-9)
                   for name in SAMPLE_END_EDGES}
    try:
        start = kickback.onset(time, waves["v(vin)"], before, when)
    except kickback.KickbackError:
        start = when
    edges = ", ".join(f"{name} {(span[0] - end) * 1e9:+.2f} to {(span[1] - end) * 1e9:+.2f}"
                      for name, span in transitions.items() if span is not None)
    edge = kickback.cause(start, transitions) or "no edge"
    log(f"run {run['name']}: VIN {side}est {volts:.3f} V for code {kick['code']}, "
        f"{(when - end) * 1e9:+.2f} ns from the fall of phi_s; it leaves {vin:.3f} V at "
        f"{(start - end) * 1e9:+.2f} ns during {edge}; edges 10 to 90 % (ns): {edges}")
    return volts, kick["code"], edge


def main():
    began = clock.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER')} at {vdd} V in {folder}")

    # Find the trim code at the typical corner, once for the three corners
    typical, sections = corners.typical_header(header.read_text())
    for library, section in sections:
        log(f"typical header loads {library} {section}")
    untrimmed, step = offset.typical_search(typical, str(netlist), str(folder), str(ROOT / "build/cache/conversion"),
                                            log=log)
    code = trim.trim_code(untrimmed, step)
    log(f"offset {untrimmed:.3f} mV, step {step:.3f} mV at typical, trim code {code}")
    spent("trim search")

    # Measure the standard-cell drive at this corner
    try:
        cell = drive.measure(header, netlist, folder / "drive", vdd)
    except drive.DriveError as error:
        log(f"drive: {error}")
        return 1
    log(f"{drive.CELL}: ramps {cell['rise'] * 1e12:.0f} / {cell['fall'] * 1e12:.0f} ps, "
        f"{cell['resistance'] / 1e3:.2f} kOhm (rise {cell['fits']['rise']['resistance'] / 1e3:.2f}, "
        f"fall {cell['fits']['fall']['resistance'] / 1e3:.2f}), plate input {cell['fits']['rise']['load'] * 1e15:.1f} fF")
    for edge in drive.EDGES:
        log(f"{drive.CELL} {edge} into a plate input: cell {cell['cell'][edge][0] * 1e12:.0f} ps to half swing, "
            f"edge {cell['cell'][edge][1] * 1e12:.0f} ps; model {cell['model'][edge][0] * 1e12:.0f} ps, "
            f"{cell['model'][edge][1] * 1e12:.0f} ps")

    # List every MOS device of the simulated netlist and save its terminals
    # Save VDD as well, because it rises at power-up and the device check reads it as a node.
    try:
        devices = stress.walk([(str(netlist), netlist.read_text()),
                               (str(ANALOG), ANALOG.read_text())], top_instance())
    except stress.StressError as error:
        log(f"device list: {error}")
        return 1
    saved = list(dict.fromkeys(SAVED + SAMPLE_END_EDGES + stress.vectors(devices)))
    classes = Counter(value[0] for value in devices.values())
    log(f"device list: {len(devices)} MOS devices ("
        + ", ".join(f"{count} {oxide}" for oxide, count in sorted(classes.items())) + f"), {len(saved)} vectors saved")

    # Write the run
    compiled = folder / "control.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl/sar_control.sv"),
                    str(ROOT / "benches/cosim/sar_control_cosim.sv")], check=True)
    plan, events = timeline()
    run = {"name": "1", "folder": folder / "run1", "plan": plan, "events": events, "stop": events[-1]["stop"]}
    run["folder"].mkdir(exist_ok=True)
    vvp = Path(shutil.copy(compiled, run["folder"] / compiled.name))
    (run["folder"] / "conversion.sp").write_text(deck(header, netlist, vdd, code, plan, events, vvp, cell, saved))
    ngspice.write_spiceinit(run["folder"])
    log(f"run {run['name']}: VIN at {POWER_UP_VIN:g} VDD through power-up; "
        + "; ".join(f"{'EN' if event['event'] == 'en' else 'RST_N'} falls at {event['when'] * 1e9:.0f} ns inside an "
                    f"8-clock sample at {event['level']:g} VDD" for event in events))
    runs = [run]

    spent("drive fit and set-up")
    failed = simulate(runs)
    spent("conversion runs")
    if failed:
        log(failed)
        return 1

    # Read codes and waveforms of each run
    reports, extremes, devices_found = [], [], []
    for run in runs:
        raw = run["folder"] / "conversion.raw"
        log(f"run {run['name']}: {raw.stat().st_size / 1e6:.0f} MB of waveforms")
        run["waves"] = rawfile.read(raw, SAVED + SAMPLE_END_EDGES)
        results = codes.read_vcd(run["folder"] / "conversion.vcd")
        report = codes.judge(run["plan"], results, run["waves"], vdd, PERIOD)
        for line in report["lines"]:
            log(line)
        volts, input_code, edge = explain(run, max(report["kicks"], key=lambda kick: kick["high"][0]), "high")
        extremes.append((volts - 2 * vdd, f"{volts:.3f} V for code {input_code}, during {edge}"))
        volts, input_code, edge = explain(run, min(report["kicks"], key=lambda kick: kick["low"][0]), "low")
        extremes.append((-volts, f"{volts:.3f} V for code {input_code}, during {edge}"))
        reports.append(report)

        # Check every device over the whole run, from power-up, and after each sampling end
        windows = [(kick["sample_end"] + codes.KICK_WINDOW[0], kick["sample_end"] + codes.KICK_WINDOW[1])
                   for kick in report["kicks"]]
        try:
            found = stress.scan(rawfile.blocks(raw), devices, vdd, windows, run["plan"][0]["start"])
            blocks_found = stress.by_block(rawfile.blocks(raw), devices, vdd)
        except (stress.StressError, rawfile.RawError) as error:
            log(f"run {run['name']}: device check: {error}")
            return 1

        # Log the worst of each block, so that a fix in one block can be judged on its own
        for name, entry in sorted(blocks_found.items()):
            for oxide, (volts, device, node, other, when) in sorted(entry["pairs"].items()):
                log(f"run {run['name']}: block {name}, worst {oxide} pair {volts:.3f} V on {device} between {node} "
                    f"and {other} at {when * 1e9:.1f} ns")
            if entry["forward"] is not None:
                volts, device, bulk, diffusion, when = entry["forward"]
                log(f"run {run['name']}: block {name}, largest forward bias {volts:.3f} V on {device} from its "
                    f"bulk {bulk} to {diffusion} at {when * 1e9:.1f} ns")
        for window, pairs in (("whole run", found["run"]), ("sampling ends", found["windows"])):
            for (oxide, kind), (volts, device, node, other, when) in sorted(pairs.items()):
                verdict = "within" if volts <= stress.RATING_V[oxide] else "over"
                log(f"run {run['name']}: {oxide} {kind} pair, worst over the {window}, {volts:.3f} V on {device} "
                    f"between {node} and {other} at {when * 1e9:.1f} ns, {verdict} {stress.RATING_V[oxide]:.2f} V")
        for span, key in (("whole run", "forward"), ("conversions", "converting")):
            volts, device, bulk, diffusion, when = found[key]
            log(f"run {run['name']}: largest forward bias over the {span}, {volts:.3f} V on {device} from its bulk "
                f"{bulk} to {diffusion} at {when * 1e9:.1f} ns")
        devices_found.append(found)
        del run["waves"]

    beyond, where = max(extremes)
    log(f"VIN pin furthest outside 0 to 2 VDD by {beyond:.3f} V at {where}")
    for name, value in codes.merge(reports).items():
        print(f"{name} = {value:.6g}")

    # Device figures over both runs
    for oxide in ("lv", "hv"):
        candidates = [(found["classes"][oxide], run["name"]) for run, found in zip(runs, devices_found)
                      if oxide in found["classes"]]
        if not candidates:
            log(f"no {oxide} device was checked")
            return 1
        (volts, device, node, other, when), name = max(candidates, key=lambda item: item[0][0])
        log(f"worst {oxide} pair over every device and run: {volts:.3f} V on {device} between {node} and {other} "
            f"at {when * 1e9:.1f} ns of run {name}")
        print(f"{oxide}_pair_max_v = {volts:.6g}")
    (volts, device, bulk, diffusion, when), name = max(
        ((found["forward"], run["name"]) for run, found in zip(runs, devices_found)), key=lambda item: item[0][0])
    log(f"largest forward bias over every device and run: {volts:.3f} V on {device} from its bulk {bulk} to "
        f"{diffusion} at {when * 1e9:.1f} ns of run {name}")
    print(f"junction_forward_max_v = {volts:.6g}")

    spent("waveforms read")

    # Run the model at the same inputs with this corner's block parameters and trim code
    try:
        parameters, _, _ = blocks.measure(header.read_text(), None, str(netlist), str(folder / "model"),
                                          float(os.environ["SIGNOFF_TEMP"]), 1, mismatch=False, trim_code=code,
                                          log=log, workers=2)
        compiled = model.compile_model(str(folder / "model"))
        inputs = [(codes.centre_voltage(input_code, vdd), slow) for input_code, _, slow in INPUTS]
        model_codes = model.run(compiled, str(folder / "model"), "agreement", parameters, code, ("list", inputs),
                                log=log)
        transistor_codes = [read for report in reports for read in report["read"]]
        for (input_code, _, _), model_code, transistor_code in zip(INPUTS, model_codes, transistor_codes):
            log(f"code {input_code}: model {model_code}, transistors {transistor_code}")
        print(f"model_disagreement_codes = {codes.disagreement(model_codes, transistor_codes)}")
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        log(f"model: {error}")
        return 1
    spent("model agreement")
    log(f"bench took {(clock.monotonic() - began) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
