"""Code-centre inputs and their results."""

import math
import re

import numpy as np

from . import kickback, rawfile, residue


class CodeError(ValueError):
    pass


def centre_voltage(code, vdd):
    """Input at the centre of a code: the range is 0 to 2*VDD in 256 codes, thresholds at whole LSB."""
    if not 0 <= code <= 255 or int(code) != code:
        raise CodeError(f"code {code!r} is outside 0..255")
    if not vdd > 0:
        raise CodeError(f"supply {vdd!r} is not positive")
    return (code + 0.5) * 2 * vdd / 256


def first_edge(after, period, clock_delay=50e-9):
    """The first rising clock edge at or after a time."""
    edges = math.ceil((after - clock_delay) / period - 1e-9)
    return clock_delay + edges * period


def read_vcd(path):
    """Return the samples of DATA at every rising edge of DONE, as [(time in s, code or None)]."""
    text = open(path).read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise CodeError(f"{path}: no timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = dict(re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", text))
    wanted = [f"data{bit}" for bit in range(7, -1, -1)] + ["done"]
    codes = {name.lower(): symbol for symbol, name in names.items()}
    if missing := [name for name in wanted if name not in codes]:
        raise CodeError(f"{path}: no signal {', '.join(missing)}")
    symbol_of = {codes[name]: name for name in wanted}

    state = dict.fromkeys(wanted, "x")
    found, time = [], 0.0
    body = text[text.index("$enddefinitions"):].split("\n")[1:]
    for line in body:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:]) * unit
            continue
        match = re.fullmatch(r"([01xXzZ])(\S+)", line) or re.fullmatch(r"[bB]([01xXzZ]+)\s+(\S+)", line)
        if not match:
            raise CodeError(f"{path}: unread line {line!r}")
        value, symbol = match[1].lower(), match[2]
        name = symbol_of.get(symbol)
        if name is None:
            continue
        if name == "done" and value == "1" and state["done"] != "1":
            bits = "".join(state[f"data{bit}"] for bit in range(7, -1, -1))
            found.append((time, int(bits, 2) if set(bits) <= {"0", "1"} else None))
        state[name] = value
    return found


# Window after each sampling end in which the VIN pin and the input path are checked
KICK_WINDOW = (-2e-9, 30e-9)


def judge(plan, results, waves, vdd, period):
    """Figures of one run: code and residue errors, analog power over its 1 MS/s part, review voltages."""
    lines, kicks = [], []
    time = waves["time"]
    sample = waves["v(phi_s)"] > vdd / 2
    rises = time[1:][sample[1:] & ~sample[:-1]]
    falls = time[1:][~sample[1:] & sample[:-1]]
    difference = waves["v(xtop.t2)"] - waves["v(xtop.t1)"]
    worst, worst_residue = 0, 0.0
    read = []
    for index, entry in enumerate(plan):
        # Sampling window of this conversion
        clocks = 8 if entry["slow"] else 1
        start, end = entry["start"] + period, entry["start"] + (1 + clocks) * period
        inside = [rise for rise in rises if abs(rise - start) < period / 2]
        closing = [fall for fall in falls if abs(fall - end) < period / 2]
        if not inside or not closing:
            raise CodeError(f"conversion {index + 1} did not sample where planned (near {start * 1e9:.0f} ns)")
        after = plan[index + 1]["apply"] if index + 1 < len(plan) else math.inf
        if not (entry["apply"] < inside[0] and closing[0] < after):
            raise CodeError(f"conversion {index + 1} sampled outside its input's plateau")
        entry["sample_end"] = closing[0]

        # Result loaded at the edge that ends the last bit clock
        due = entry["start"] + entry["clocks"] * period
        got = [code for when, code in results if abs(when - due) < period / 2]
        label = f"input {index + 1}: code {entry['code']}"
        if not got or got[0] is None:
            error = residue_error = 256
            lines.append(f"{label} gave no result at {due * 1e9:.0f} ns")
        else:
            error = abs(got[0] - entry["code"])
            residues = residue.sample(time, difference, residue.read_times(entry["start"], clocks, period))
            steps = residue.steps(residues, got[0])
            residue_error = residue.error(residues, got[0], entry["code"])
            lines.append(f"{label} through {entry['ohms'] / 1e3:g} kOhm "
                         f"{'588.2 kS/s' if entry['slow'] else '1 MS/s'}: read {got[0]}, "
                         f"{residue_error:.3f} LSB from its centre, steps "
                         + " ".join(f"{step:.2f}" for step in steps) + " of the last")
        worst = max(worst, error)
        read.append(got[0] if got else None)
        worst_residue = max(worst_residue, residue_error)

        # Pin extremes after sampling
        high, low = kickback.peaks(time, waves["v(vin)"], closing[0] + KICK_WINDOW[0], closing[0] + KICK_WINDOW[1])
        kicks.append({"index": index, "code": entry["code"], "sample_end": closing[0], "high": high, "low": low})

    running = time >= plan[0]["start"]
    figures = {
        "code_error_lsb": float(worst),
        "residue_error_lsb": float(worst_residue),
        "vin_excursion_v": kickback.excursion(waves["v(vin)"][running], 0.0, 2 * vdd),
        "lowest_top_plate_v": float(min(waves["v(xtop.t1)"][running].min(), waves["v(xtop.t2)"][running].min())),
        "lowest_rail_v": float(np.min(waves["v(xtop.vdd2x)"][running])),
        "input_pair_vgd_v": float(max(np.max(waves["v(xtop.xcmp.gp)"][running] - waves["v(xtop.xcmp.xp)"][running]),
                                      np.max(waves["v(xtop.xcmp.gn)"][running] - waves["v(xtop.xcmp.xn)"][running]))),
    }
    report = {"lines": lines, "figures": figures, "kicks": kicks, "read": read}

    # Analog supply over the 1 MS/s part
    fast = [entry for entry in plan if not entry["slow"]]
    if fast:
        window = (fast[0]["start"], fast[-1]["start"] + fast[-1]["clocks"] * period)
        if any(entry["slow"] for entry in plan if window[0] < entry["start"] < window[1]):
            raise CodeError("the 1 MS/s conversions of a run are not contiguous")
        current = rawfile.average(time, -waves["i(vvdd)"], *window)
        figures["analog_power_uw"] = current * vdd * 1e6
        report["power_window"] = window[1] - window[0]
    return report


# How the figures of several runs combine
WORST = {"code_error_lsb": max, "residue_error_lsb": max, "vin_excursion_v": max, "lowest_top_plate_v": min,
         "lowest_rail_v": min, "input_pair_vgd_v": max}


def disagreement(model_codes, transistor_codes):
    """Largest difference between the model's code and the transistors' code for the same inputs."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise CodeError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    if None in transistor_codes:
        raise CodeError("a transistor conversion gave no result, so the model has nothing to agree with")
    return max(abs(int(model) - int(transistor)) for model, transistor in zip(model_codes, transistor_codes))


def merge(reports):
    """Figures of several runs: the worst of each, and power averaged over every 1 MS/s window."""
    if not reports:
        raise CodeError("no run to merge")
    figures = {}
    for name, pick in WORST.items():
        values = [report["figures"][name] for report in reports if name in report["figures"]]
        if values and len(values) != len(reports):
            raise CodeError(f"{name} is missing from {len(reports) - len(values)} of {len(reports)} runs")
        if values:
            figures[name] = pick(values)
    timed = [report for report in reports if "power_window" in report]
    if not timed:
        raise CodeError("no run has a 1 MS/s part, so the analog power is unmeasured")
    figures["analog_power_uw"] = (sum(report["figures"]["analog_power_uw"] * report["power_window"]
                                      for report in timed) / sum(report["power_window"] for report in timed))
    return figures
