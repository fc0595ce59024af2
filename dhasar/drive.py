"""Standard-cell drive of the controller's outputs and the pins"""

import math
import os
import subprocess
from pathlib import Path

from dhasar import ngspice

CELL = "sg13g2_buf_1"
EXTRA_CAP = 20e-15
INPUT_EDGE = 0.3e-9
EDGES = ("rise", "fall")
LOADS = ("free", "near", "far")

# The buffer alone, the buffer into one plate input of the phase driver, and the same with
# EXTRA_CAP more. The bridge edge drives each buffer's input.
_MEASURE = """\
* standard-cell drive
.include {header}
.include {netlist}
.include {stdcell}

Vvdd vdd 0 {{vdd}}
Vin in 0 {source}

Xfree free in vdd 0 {cell}
Xnear near in vdd 0 {cell}
Xnear_load near near_out vdd 0 pd_plate
Xfar far in vdd 0 {cell}
Xfar_load far far_out vdd 0 pd_plate
Xfar_extra far 0 cparasitic c={extra}

.control
tran 1p 11n 0 5p
{measures}
quit
.endc
.end
"""

# The model of the buffer, a ramp behind a resistor, into the same plate input
_CHECK = """\
* standard-cell drive model
.include {header}
.include {netlist}

Vvdd vdd 0 {{vdd}}
Vramp ramp 0 {source}
Rout ramp near {resistance}
Xnear_load near near_out vdd 0 pd_plate

.control
tran 1p 11n 0 5p
{measures}
quit
.endc
.end
"""


class DriveError(RuntimeError):
    pass


def _measures(loads, vdd):
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    lines = []
    for load in loads:
        for edge in EDGES:
            lines.append(f"meas tran {load}_{edge}_mid when v({load})={half:.5g} {edge}=1")
            lines.append(f"echo RESULT {load}_{edge}_mid $&{load}_{edge}_mid")
        lines.append(f"meas tran {load}_rise_edge trig v({load}) val={low:.5g} rise=1 targ v({load}) val={high:.5g} rise=1")
        lines.append(f"meas tran {load}_fall_edge trig v({load}) val={high:.5g} fall=1 targ v({load}) val={low:.5g} fall=1")
        lines += [f"echo RESULT {load}_{edge}_edge $&{load}_{edge}_edge" for edge in EDGES]
    return "\n".join(lines)


def parse(log, loads):
    """Return {name: seconds} from the RESULT lines of a log, every one present and positive."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise DriveError(f"garbled result line {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise DriveError(f"result out of range: {line!r}")
        found[fields[1]] = value
    wanted = [f"{load}_{edge}_{kind}" for load in loads for edge in EDGES for kind in ("mid", "edge")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise DriveError(f"no result for {', '.join(missing)}")
    return found


def ramp_midpoint(ramp, tau):
    """Time at which a linear ramp of length ramp through one RC of tau reaches half its swing."""
    if tau <= 0:
        return ramp / 2

    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau / ramp * math.expm1(ramp / tau) * math.exp(-time / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return (low + high) / 2


def time_constant(ramp, delay):
    """The RC that puts the half-swing point delay after the start of the ramp."""
    if delay < ramp / 2:
        raise DriveError(f"half swing at {delay * 1e12:.1f} ps, before the middle of a {ramp * 1e12:.1f} ps ramp")
    low, high = 0.0, 10 * delay
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_midpoint(ramp, middle) < delay else (low, middle)
    return (low + high) / 2


def fit(free_edge, free_mid, near_mid, far_mid, extra=EXTRA_CAP):
    """Ramp length, source resistance and load capacitance of one edge of the buffer.

    The free buffer's 10-90 % edge gives the ramp, and its half-swing point the middle of
    the ramp. The two loads, which differ by extra, then give the resistance.
    """
    ramp = free_edge / 0.8
    start = free_mid - ramp / 2
    near = time_constant(ramp, near_mid - start)
    far = time_constant(ramp, far_mid - start)
    if far <= near:
        raise DriveError(f"the larger load is not slower ({far * 1e12:.1f} ps against {near * 1e12:.1f} ps)")
    resistance = (far - near) / extra
    return {"ramp": ramp, "resistance": resistance, "load": near / resistance}


def _pulse(rise_start, rise, fall_start, fall):
    return (f"pwl(0 0 {rise_start:.4e} 0 {rise_start + rise:.4e} {{vdd}} "
            f"{fall_start:.4e} {{vdd}} {fall_start + fall:.4e} 0)")


def _run(folder, name, text, loads):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    try:
        ngspice.check(output, done.returncode)
    except ngspice.SimulationError as error:
        raise DriveError(f"{error}, see {name}.log") from None
    return parse(output, loads)


def measure(header, netlist, folder, vdd):
    """Measure the buffer into one plate input of the phase driver and check its model there.

    Returns the ramps of both edges, one source resistance (the weaker edge's, since one
    resistor serves both) and the buffer's and the model's half-swing delay and edge.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DriveError("PDK_ROOT is not set")
    stdcell = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcell.is_file():
        raise DriveError(f"no standard-cell netlist at {stdcell}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)

    # Measure the buffer
    source = _pulse(1e-9, INPUT_EDGE, 6e-9, INPUT_EDGE)
    cell = _run(folder, "drive", _MEASURE.format(header=header, netlist=netlist, stdcell=stdcell, cell=CELL,
                                                 extra=f"{EXTRA_CAP:.4e}", source=source,
                                                 measures=_measures(LOADS, vdd)), LOADS)
    fits = {edge: fit(cell[f"free_{edge}_edge"], cell[f"free_{edge}_mid"], cell[f"near_{edge}_mid"],
                      cell[f"far_{edge}_mid"]) for edge in EDGES}
    resistance = max(fits[edge]["resistance"] for edge in EDGES)

    # Drive the same load from the model, each ramp centred where the free buffer crossed
    starts = {edge: cell[f"free_{edge}_mid"] - fits[edge]["ramp"] / 2 for edge in EDGES}
    source = _pulse(starts["rise"], fits["rise"]["ramp"], starts["fall"], fits["fall"]["ramp"])
    model = _run(folder, "drive_model", _CHECK.format(header=header, netlist=netlist, source=source,
                                                      resistance=f"{resistance:.4e}",
                                                      measures=_measures(("near",), vdd)), ("near",))

    return {"rise": fits["rise"]["ramp"], "fall": fits["fall"]["ramp"], "resistance": resistance,
            "fits": fits,
            "cell": {edge: (cell[f"near_{edge}_mid"] - cell[f"free_{edge}_mid"], cell[f"near_{edge}_edge"])
                     for edge in EDGES},
            "model": {edge: (model[f"near_{edge}_mid"] - cell[f"free_{edge}_mid"], model[f"near_{edge}_edge"])
                      for edge in EDGES}}
