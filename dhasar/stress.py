"""Device voltages on the input path"""

import numpy as np

# Class voltages of the kit's two oxides, each with the 10 % that the supply range gives the lv devices
RATING_V = {"hv": 3.3 * 1.1, "lv": 1.2 * 1.1}

PLATES = range(12)


class StressError(ValueError):
    pass


def reference_node(netlist, bit):
    """Saved name of a DAC1 plate's inverter output, which the extractor flattens."""
    if f"xp1_{bit}_ref" in netlist.lower():
        return f"xtop.xdac.xp1_{bit}_ref"
    if "subckt plate_switch" in netlist.lower():
        return f"xtop.xdac.xp1_{bit}.ref"
    raise StressError(f"the netlist has neither an extracted nor a schematic reference node for plate {bit}")


def input_path(netlist):
    """Devices from the VIN pin to the comparator's isolation switches.

    Each maps to its oxide class and its drain, gate, source and bulk as saved vectors
    ("0" is ground).
    """
    dac = "xtop.xdac"
    devices = {
        # Input gate and sampling bus
        "xdac.xnin": ("hv", (f"{dac}.sb", "xtop.phs_h", "vin", "0")),
        "xdac.xpin": ("hv", (f"{dac}.sb", f"{dac}.gs", "vin", "vin")),
        "xdac.xgs.xn": ("hv", (f"{dac}.gs", "xtop.phs_h", "0", "0")),
        "xdac.xgs.xp": ("hv", (f"{dac}.gs", "xtop.phs_h", "vin", "vin")),
        "xdac.xnsb": ("hv", (f"{dac}.sb", "xtop.phc", "0", "0")),

        # VIN-rail inverter and well selector
        "xdac.xgc.xn": ("hv", (f"{dac}.gc", "xtop.phc_h", "0", "0")),
        "xdac.xgc.xp": ("hv", (f"{dac}.gc", "xtop.phc_h", "vin", "vin")),
        "xdac.xsel.xpa": ("hv", (f"{dac}.vmax", "vin", "xtop.vdd2x", f"{dac}.vmax")),
        "xdac.xsel.xpb": ("hv", (f"{dac}.vmax", "xtop.vdd2x", "vin", f"{dac}.vmax")),

        # Series and zero switches on the top plates
        "xdac.xnser": ("hv", ("xtop.t1", "xtop.phser_h", "xtop.t2", "0")),
        "xdac.xpser": ("hv", ("xtop.t1", "xtop.phserb_h", "xtop.t2", "xtop.vdd2x")),
        "xdac.xzt1": ("hv", ("xtop.t1", "xtop.phz", "0", "0")),
        "xdac.xzt2": ("hv", ("xtop.t2", "xtop.phz", "0", "0")),

        # Comparator isolation switches
        "xcmp.xswp": ("lv", ("xtop.t2", "xtop.xcmp.swg", "xtop.xcmp.gp", "0")),
        "xcmp.xswn": ("lv", ("xtop.t1", "xtop.xcmp.swg", "xtop.xcmp.gn", "0")),
    }

    # Add every DAC1 plate switch
    for bit in PLATES:
        plate, reference, inverter = f"{dac}.d1_{bit}", reference_node(netlist, bit), f"xtop.p1b_{bit}"
        devices[f"xdac.xp1_{bit}.xns"] = ("hv", (plate, "xtop.phs_h", f"{dac}.sb", "0"))
        devices[f"xdac.xp1_{bit}.xps"] = ("hv", (plate, "xtop.phsb_h", f"{dac}.sb", f"{dac}.vmax"))
        devices[f"xdac.xp1_{bit}.xnr"] = ("hv", (plate, "xtop.phc_h", reference, "0"))
        devices[f"xdac.xp1_{bit}.xpr"] = ("hv", (plate, f"{dac}.gc", reference, f"{dac}.vmax"))
        devices[f"xdac.xp1_{bit}.xni"] = ("lv", (reference, inverter, "0", "0"))
        devices[f"xdac.xp1_{bit}.xpi"] = ("lv", (reference, inverter, "vdd", "vdd"))
    return devices


def vectors(devices):
    """The node vectors that a run must save for these devices."""
    nodes = {node for _, terminals in devices.values() for node in terminals if node != "0"}
    return sorted(f"v({node})" for node in nodes)


def _node(waves, node, mask):
    if node == "0":
        return np.zeros(int(np.count_nonzero(mask)))
    name = f"v({node})"
    if name not in waves:
        raise StressError(f"no vector {name} in the run")
    return waves[name][mask]


def kind(first, second):
    """What a terminal pair stresses: the gate oxide, the channel or a junction to the bulk."""
    pair = {first, second}
    if 1 in pair:
        return "gate"
    return "channel" if pair == {0, 2} else "junction"


def worst(waves, devices, mask, supply=None):
    """Worst terminal pair of each oxide class and pair kind within a mask of time points.

    Returns {(class, kind): (volts, device, node, other node, time)}. Terminals are ordered
    drain, gate, source, bulk. supply stands in for the node "vdd" when the run does not
    save it.
    """
    if not np.any(mask):
        raise StressError("no time point to check")
    if supply is not None and "v(vdd)" not in waves:
        waves = dict(waves, **{"v(vdd)": np.full_like(waves["time"], supply)})
    time = waves["time"][mask]
    found = {}
    for device, (oxide, terminals) in devices.items():
        if oxide not in RATING_V:
            raise StressError(f"{device}: unknown oxide class {oxide!r}")
        if len(terminals) != 4:
            raise StressError(f"{device}: {len(terminals)} terminals, 4 expected")
        for first in range(4):
            for second in range(first + 1, 4):
                if terminals[first] == terminals[second]:
                    continue
                gap = np.abs(_node(waves, terminals[first], mask) - _node(waves, terminals[second], mask))
                where = int(np.argmax(gap))
                key = (oxide, kind(first, second))
                if key not in found or gap[where] > found[key][0]:
                    found[key] = (float(gap[where]), device, terminals[first], terminals[second], float(time[where]))
    if not found:
        raise StressError("no terminal pair to check")
    return found


def by_class(found):
    """The worst pair of each oxide class, whatever its kind."""
    best = {}
    for (oxide, _), value in found.items():
        if oxide not in best or value[0] > best[oxide][0]:
            best[oxide] = value
    return best
