#!/usr/bin/env python3
"""Whole-circuit conversion bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhasar import codes, corners, ngspice, offset, rawfile, trim  # noqa: E402

PERIOD = 100e-9
RESET_RELEASE = 520e-9
WAIT_CLOCKS = 50
INPUTS = [(0, 5e3, 0), (51, 5e3, 0), (102, 5e3, 0), (153, 5e3, 0), (204, 5e3, 0), (255, 5e3, 0),
          (5, 40e3, 1), (128, 40e3, 1), (250, 40e3, 1)]
SAVED = ["i(vvdd)", "v(xtop.t1)", "v(xtop.t2)", "v(phi_s)", "v(xtop.vdd2x)", "v(vin)",
         "v(xtop.xcmp.gp)", "v(xtop.xcmp.gn)", "v(xtop.xcmp.xp)", "v(xtop.xcmp.xn)"]
CONTROL_OUTPUTS = (["phi_z", "phi_s", "phi_c", "phi_ser", "comp_en", "trim_en"]
                   + [f"c1_{bit}" for bit in range(11, -1, -1)] + [f"c2_{bit}" for bit in range(11, -1, -1)])


def log(message):
    print(f"conversion: {message}", flush=True)


def schedule(first_start):
    """Start time and length of each conversion, with the time its input is applied."""
    plan, start = [], first_start
    for code, ohms, slow in INPUTS:
        clocks = 17 if slow else 10
        plan.append({"code": code, "ohms": ohms, "slow": slow, "start": start, "clocks": clocks})
        start += clocks * PERIOD

    # Change each input in the middle of the previous conversion's bit cycles
    for index, entry in enumerate(plan):
        before = plan[index - 1] if index else None
        entry["apply"] = before["start"] + (before["clocks"] - 4) * PERIOD if before else 0.0
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def steps(plan, key, vdd, width=2e-9):
    """PWL of a per-conversion value, stepping at each conversion's apply time."""
    points, level = [], None
    for entry in plan:
        value = entry[key](vdd) if callable(entry[key]) else entry[key]
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(entry["apply"], level), (entry["apply"] + width, value)]
        level = value
    return pwl(points)


def deck(header, netlist, vdd, trim, plan, vvp):
    stop = plan[-1]["start"] + (plan[-1]["clocks"] + 2) * PERIOD
    for entry in plan:
        entry["vin"] = codes.centre_voltage(entry["code"], vdd)
    vin = steps(plan, "vin", vdd)
    slow = steps([dict(entry, level=entry["slow"] * vdd) for entry in plan], "level", vdd)
    # The 35 kOhm part of the 40 kOhm source is shorted by a bench switch during the 1 MS/s part
    bypass = steps([dict(entry, level=0.0 if entry["slow"] else vdd) for entry in plan], "level", vdd)
    trim_bits = [(trim >> bit) & 1 for bit in range(4, -1, -1)]
    outputs = " ".join(f"{name}_d" for name in CONTROL_OUTPUTS)
    analog = " ".join(CONTROL_OUTPUTS)
    bridges = "\n".join(f"adrive_{name} [{name}_d] [{name}] drive" for name in CONTROL_OUTPUTS)
    data = " ".join(f"data{bit}" for bit in range(7, -1, -1))
    return f"""* conversion at {os.environ.get('SIGNOFF_CORNER', 'unknown')}
.include {header}
.include {netlist}
.include {ROOT}/spice/dhasar_analog.spice

* Supply and clock
VVDD VDD 0 {vdd}
VCLK CLK 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST RSTN 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 1e-9:.6e} {vdd})
VEN EN 0 {vdd}
VSLOW SLOW 0 {slow}
{chr(10).join(f"VTRIM{4 - index} TRIM{4 - index} 0 {bit * vdd}" for index, bit in enumerate(trim_bits))}

* Sensor: 5 kOhm, or 40 kOhm for the slow-sampling inputs
VSENSOR SENSOR 0 {vin}
RSOURCE SENSOR MID 5k
RSLOW MID VIN 35k
SBYPASS MID VIN BYPASS 0 bypass
VBYPASS BYPASS 0 {bypass}
.model bypass sw(vt={vdd / 2} vh=0.1 ron=1m roff=1e12)

* Controller in Icarus
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=0.3n t_fall=0.3n)
.model control d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay=0.3n
asense [CLK RSTN EN SLOW DEC] [clk_d rstn_d en_d slow_d dec_d] sense
acontrol [clk_d rstn_d en_d slow_d dec_d] [{data} done {outputs}] control
{bridges}

* Analog part
XTOP VIN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 {analog} DEC VDD 0 dhasar_analog

.control
save {" ".join(SAVED)}
tran 1n {stop:.6e} 0 2n uic
write conversion.raw {" ".join(SAVED)}
eprvcd {data} done > conversion.vcd
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER')} at {vdd} V in {folder}")

    # Find the trim code at the typical corner
    typical, sections = corners.typical_header(header.read_text())
    for library, section in sections:
        log(f"typical header loads {library} {section}")
    offsets, step = offset.measure(typical, str(netlist), str(folder), "typical", searches=(0,))
    code = trim.trim_code(offsets[0], step)
    log(f"offset {offsets[0]:.3f} mV, step {step:.3f} mV at typical, trim code {code}")

    # Compile the controller
    vvp = folder / "control.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/sar_control.sv"),
                    str(ROOT / "benches/cosim/sar_control_cosim.sv")], check=True)

    # Run the whole circuit
    # The zero clock of the first conversion is the last of the wait after reset
    plan = schedule(codes.first_edge(RESET_RELEASE, PERIOD) + (WAIT_CLOCKS - 1) * PERIOD)
    (folder / "conversion.sp").write_text(deck(header, netlist, vdd, code, plan, vvp))
    ngspice.write_spiceinit(folder)
    log(f"simulating {len(plan)} conversions, {plan[-1]['start'] * 1e6 + 2:.1f} us")
    with open(folder / "conversion.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    try:
        ngspice.check((folder / "conversion.log").read_text(), done.returncode)
    except ngspice.SimulationError as error:
        log(f"{error}, see conversion.log")
        return 1

    # Read codes and waveforms
    waves = rawfile.read(folder / "conversion.raw")
    results = codes.read_vcd(folder / "conversion.vcd")
    report = codes.judge(plan, results, waves, vdd, PERIOD)
    for line in report["lines"]:
        log(line)
    for name, value in report["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
