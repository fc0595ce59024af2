"""Terminal pairs of the comparator's devices through a sample at 2 VDD."""

import os

from dhasar import ngspice, offset, rawfile, stress

SAMPLE = 2

# Nets of the offset deck on the comparator's ports, in port order
PORT_NETS = ("inp", "inn", "clkc", "trimen", "phz", "phser", "trim4", "trim3", "trim2", "trim1", "trim0", "out",
             "vdd", "rail", "vss")


class StressRunError(RuntimeError):
    pass


def comparator_devices(netlist_text):
    """Every MOS device of the comparator in the offset deck, with its class and saved terminals."""
    try:
        return stress.walk([("netlist", netlist_text)], f"xdut {' '.join(PORT_NETS)} comparator")
    except stress.StressError as error:
        raise StressRunError(str(error)) from None


def build_deck(header_path, netlist_path, vdd, devices, raw_name):
    """Return the offset deck with one run at trim code 0 after a sample at 2 VDD, saving every terminal."""
    times = offset.timing(SAMPLE)
    control = "\n".join([
        "save " + " ".join(stress.vectors(devices)),
        offset._setup(0, SAMPLE, vdd),
        "alter @vdp[pwl] = [ 0 0 1n 0 ]",
        "alter @vdn[pwl] = [ 0 0 1n 0 ]",
        f"tran {offset.TIME_STEP} {times['stop']}n",
        f"write {raw_name}",
        ""])
    return offset._BENCH.format(header=header_path, netlist=netlist_path, dac=offset._dac_lines(),
                                load=offset.load_lines("{vdd}"), zero_end=offset.ZERO_END,
                                zero_edge=offset.ZERO_END + 0.3, control=control)


def summarize(waves, devices):
    """Return the worst pair of each class and the largest forward bias over a whole run.

    The pairs are {class: (volts, device, node, other, time)} and the bias is (volts, device,
    bulk, diffusion, time).
    """
    if "time" not in waves:
        raise StressRunError("the run saved no time vector")
    every = waves["time"] >= 0
    return stress.by_class(stress.worst(waves, devices, every)), stress.forward(waves, devices, every)


def measure(header_text, netlist_path, workdir, log=print):
    """Return (worst pair by class, largest forward bias, devices) over the whole run, as summarize gives them."""
    if not os.path.isfile(netlist_path):
        raise StressRunError(f"missing netlist {netlist_path}")
    with open(netlist_path) as handle:
        devices = comparator_devices(handle.read())
    vdd = ngspice.header_vdd(header_text)
    raw_name = "comparator_lv.raw"
    try:
        ngspice.run_deck(workdir, "comparator_lv", header_text,
                         lambda header_path: build_deck(header_path, os.path.abspath(netlist_path), vdd, devices,
                                                        raw_name),
                         note=f", {len(devices)} devices after a sample at {SAMPLE} VDD", log=log)
    except ngspice.SimulationError as error:
        raise StressRunError(str(error)) from None
    waves = rawfile.read(os.path.join(workdir, raw_name))
    return (*summarize(waves, devices), devices)
