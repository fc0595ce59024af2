"""Device voltages of the whole circuit"""

import re

import numpy as np

# Class voltages of the kit's two oxides, each with the 10 % that the supply range gives the lv devices
RATING_V = {"hv": 3.3 * 1.1, "lv": 1.2 * 1.1}

# The kit's MOS subcircuits, each as its oxide class and polarity
MOS_MODELS = {"sg13_lv_nmos": ("lv", "n"), "sg13_lv_pmos": ("lv", "p"),
              "sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p")}

# The kit's passive subcircuits, which hold no junction of a MOS device (rppd's third
# terminal is the substrate under its field oxide)
PASSIVE_MODELS = {"cap_cmim", "cparasitic", "rppd"}

# Element letters that are read as two-terminal passives
PASSIVE_ELEMENTS = "rcl"

GROUND = "0"


class StressError(ValueError):
    pass


def logical_lines(text, source="netlist"):
    """Lines of a SPICE text in lower case, with comments dropped and continuations joined.

    Returns [(line number, text)] with the number of each line's first physical line.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{source} line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _fields(line):
    """Node and name fields of an instance line, without its parameters."""
    line = re.sub(r"\s*=\s*", "=", line)
    return [field for field in line.split() if "=" not in field and field != "params:"]


def parse(texts):
    """Subcircuits of SPICE texts as {name: (ports, [(instance, fields, source line)])}."""
    subcircuits, current = {}, None
    for source, text in texts:
        for number, line in logical_lines(text, source):
            where = f"{source} line {number}"
            fields = line.split()
            if fields[0] == ".subckt":
                if len(fields) < 2:
                    raise StressError(f"{where}: .subckt with no name")
                if current is not None:
                    raise StressError(f"{where}: .subckt {fields[1]} inside .subckt {current}")
                current = fields[1]
                if current in subcircuits:
                    raise StressError(f"{where}: subcircuit {current} defined twice")
                ports = _fields(line)[2:]
                subcircuits[current] = (ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise StressError(f"{where}: .ends outside a subcircuit")
                current = None
            elif fields[0].startswith("."):
                continue
            elif current is not None:
                subcircuits[current][1].append((fields[0], _fields(line), where))
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return subcircuits


def walk(texts, top):
    """Every MOS device below a top instance line, with its terminals as saved vector names.

    texts is [(source name, SPICE text)] holding every subcircuit below the top instance, and
    top is the instance line of the testbench (such as "XTOP VIN ... VDD 0 dhasar_analog").
    Returns {device: (class, (drain, gate, source, bulk), polarity)}, polarity "n" or "p" and
    "0" for ground. A device of a model that is neither a kit MOS nor a kit capacitor, a
    subcircuit that is not defined, or a port count that does not match, raises StressError.
    """
    subcircuits = parse(texts)
    lines = logical_lines(top, "top instance")
    if len(lines) != 1:
        raise StressError(f"{len(lines)} top instance lines, 1 expected")
    fields = _fields(lines[0][1])
    if not fields[0].startswith("x") or len(fields) < 2:
        raise StressError(f"top instance {lines[0][1]!r} is not a subcircuit instance")
    devices = {}
    _expand(subcircuits, fields[0], fields[-1], fields[1:-1], devices, [], "top instance")
    if not devices:
        raise StressError(f"no MOS device below {fields[0]}")
    return devices


def _expand(subcircuits, path, name, nets, devices, stack, where):
    """Add the devices of one instance, whose ports connect to nets given by their saved names."""
    if name not in subcircuits:
        raise StressError(f"{where}: subcircuit {name} of {path} is not defined")
    if name in stack:
        raise StressError(f"{where}: subcircuit {name} contains itself")
    ports, instances = subcircuits[name]
    if len(ports) != len(nets):
        raise StressError(f"{where}: {path} gives {len(nets)} nodes to {name}, which has {len(ports)} ports")
    outside = dict(zip(ports, nets))

    def net(node):
        return GROUND if node == GROUND else outside.get(node, f"{path}.{node}")

    for instance, fields, line in instances:
        letter, full = instance[0], f"{path}.{instance}"
        if letter in PASSIVE_ELEMENTS:
            continue
        if letter != "x":
            raise StressError(f"{line}: element {instance} of kind {letter!r} is not read by the device check")
        if len(fields) < 3:
            raise StressError(f"{line}: instance {instance} has no nodes")
        model, terminals = fields[-1], [net(node) for node in fields[1:-1]]
        if model in MOS_MODELS:
            if len(terminals) != 4:
                raise StressError(f"{line}: {model} {instance} has {len(terminals)} terminals, 4 expected")
            oxide, polarity = MOS_MODELS[model]
            devices[full] = (oxide, tuple(terminals), polarity)
        elif model in PASSIVE_MODELS:
            continue
        elif model in subcircuits:
            _expand(subcircuits, full, model, terminals, devices, stack + [name], line)
        else:
            raise StressError(f"{line}: {instance} is of model {model}, which is neither a kit device that the "
                              f"device check reads nor a subcircuit of the netlist")


def vectors(devices, constant=()):
    """The node vectors that a run must save for these devices, less ground and constant nodes."""
    nodes = {node for value in devices.values() for node in value[1]}
    return sorted(f"v({node})" for node in nodes - {GROUND, *constant})


def _node(waves, node, mask):
    if node == GROUND:
        return np.zeros(int(np.count_nonzero(mask)))
    name = f"v({node})"
    if name not in waves:
        raise StressError(f"no vector {name} in the run")
    return waves[name][mask]


def _lookup(waves, supply):
    """Waves with the supply standing in for the node "vdd" when the run does not save it."""
    if supply is None or "v(vdd)" in waves:
        return waves
    flat = np.full(len(waves["time"]), float(supply))
    return _WithSupply(waves, flat)


class _WithSupply:
    def __init__(self, waves, flat):
        self.waves, self.flat = waves, flat

    def __contains__(self, name):
        return name == "v(vdd)" or name in self.waves

    def __getitem__(self, name):
        return self.flat if name == "v(vdd)" else self.waves[name]


def kind(first, second):
    """What a terminal pair stresses: the gate oxide, the channel or a junction to the bulk."""
    pair = {first, second}
    if 1 in pair:
        return "gate"
    return "channel" if pair == {0, 2} else "junction"


def _checked(devices):
    for device, value in devices.items():
        if len(value) < 2 or value[0] not in RATING_V:
            raise StressError(f"{device}: unknown oxide class {value[0]!r}")
        if len(value[1]) != 4:
            raise StressError(f"{device}: {len(value[1])} terminals, 4 expected")
        yield device, value


def worst(waves, devices, mask, supply=None):
    """Worst terminal pair of each oxide class and pair kind within a mask of time points.

    Returns {(class, kind): (volts, device, node, other node, time)}. Terminals are ordered
    drain, gate, source, bulk. supply stands in for the node "vdd" when the run does not
    save it.
    """
    if not np.any(mask):
        raise StressError("no time point to check")
    waves = _lookup(waves, supply)
    time = waves["time"][mask]

    # Group the devices by node pair, so that a pair shared by many devices is read once
    pairs = {}
    for device, (oxide, terminals, *_) in _checked(devices):
        for first in range(4):
            for second in range(first + 1, 4):
                if terminals[first] != terminals[second]:
                    key = (terminals[first], terminals[second])
                    pairs.setdefault(key, []).append((oxide, kind(first, second), device))

    found = {}
    for (node, other), users in pairs.items():
        gap = np.abs(_node(waves, node, mask) - _node(waves, other, mask))
        where = int(np.argmax(gap))
        for oxide, pair_kind, device in users:
            key = (oxide, pair_kind)
            if key not in found or gap[where] > found[key][0]:
                found[key] = (float(gap[where]), device, node, other, float(time[where]))
    if not found:
        raise StressError("no terminal pair to check")
    return found


def forward(waves, devices, mask, supply=None):
    """Largest forward bias of a junction from bulk to drain or source within a mask of time points.

    An NMOS junction is forward while its bulk sits above its drain or source, a PMOS junction
    while its drain or source sits above its bulk. Returns (volts, device, bulk node, diffusion
    node, time); the volts are negative when every junction is reversed.
    """
    if not np.any(mask):
        raise StressError("no time point to check")
    waves = _lookup(waves, supply)
    time = waves["time"][mask]
    junctions = {}
    for device, value in _checked(devices):
        if len(value) < 3 or value[2] not in ("n", "p"):
            raise StressError(f"{device}: no polarity, so its junctions cannot be checked")
        drain, _, source, bulk = value[1]
        for diffusion in (drain, source):
            if diffusion != bulk:
                junctions.setdefault((value[2], bulk, diffusion), []).append(device)
    if not junctions:
        raise StressError("no junction to check")

    best = None
    for (polarity, bulk, diffusion), users in junctions.items():
        bias = _node(waves, bulk, mask) - _node(waves, diffusion, mask)
        if polarity == "p":
            bias = -bias
        where = int(np.argmax(bias))
        if best is None or bias[where] > best[0]:
            best = (float(bias[where]), users[0], bulk, diffusion, float(time[where]))
    return best


def scan(blocks, devices, supply, windows, converting):
    """Worst pairs and forward bias of every device over successive blocks of a run's time points.

    Pairs are taken over the whole run and within windows of time (start, stop), the forward
    bias over the whole run and from the time that conversions start. Returns {"run": pairs,
    "windows": pairs, "forward": junction, "converting": junction, "classes": worst of each class}.
    """
    whole, near, bias, later = {}, {}, None, None
    for block in blocks:
        time = block["time"]
        if not len(time):
            continue
        every = np.ones(len(time), dtype=bool)
        whole = merge(whole, worst(block, devices, every, supply))
        bias = _larger(bias, forward(block, devices, every, supply))
        if time[-1] >= converting:
            later = _larger(later, forward(block, devices, time >= converting, supply))
        inside = np.zeros(len(time), dtype=bool)
        for start, stop in windows:
            inside |= (time >= start) & (time <= stop)
        if np.any(inside):
            near = merge(near, worst(block, devices, inside, supply))
    if bias is None or later is None:
        raise StressError("the run holds no time point from the first conversion on")
    if windows and not near:
        raise StressError("the run holds no time point within the windows")
    return {"run": whole, "windows": near, "forward": bias, "converting": later, "classes": by_class(whole)}


def block_of(device, depth=2):
    """The block that holds a device: the first depth names of its path, or its parent's path
    when it sits higher (xtop.xpd.xs1.xn1 is in xtop.xpd)."""
    parts = device.split(".")
    if len(parts) < 2:
        raise StressError(f"{device}: no block above the device")
    return ".".join(parts[:min(depth, len(parts) - 1)])


def by_block(blocks, devices, supply=None, depth=2):
    """Worst pair of each oxide class and largest forward bias of each block over a whole run.

    blocks are successive blocks of a run's time points, as rawfile.blocks gives them. Returns
    {block: {"pairs": {class: (volts, device, node, other, time)}, "forward": junction or None}},
    with None for a block whose devices have no junction apart from their bulk.
    """
    groups = {}
    for device, value in devices.items():
        groups.setdefault(block_of(device, depth), {})[device] = value
    if not groups:
        raise StressError("no device to check")
    pairs, junctions, seen = {name: {} for name in groups}, {name: None for name in groups}, False
    for block in blocks:
        if not len(block["time"]):
            continue
        seen = True
        every = np.ones(len(block["time"]), dtype=bool)
        for name, members in groups.items():
            pairs[name] = merge(pairs[name], worst(block, members, every, supply))
            try:
                junctions[name] = _larger(junctions[name], forward(block, members, every, supply))
            except StressError:
                if any(value[1][3] not in (value[1][0], value[1][2]) for value in members.values()):
                    raise
    if not seen:
        raise StressError("the run holds no time point")
    return {name: {"pairs": by_class(pairs[name]), "forward": junctions[name]} for name in groups}


def _larger(best, candidate):
    return candidate if best is None or candidate[0] > best[0] else best


def merge(first, second):
    """Worst pairs of two spans of time, as worst() gives them, in one."""
    found = dict(first)
    for key, value in second.items():
        if key not in found or value[0] > found[key][0]:
            found[key] = value
    return found


def by_class(found):
    """The worst pair of each oxide class, whatever its kind."""
    best = {}
    for (oxide, _), value in found.items():
        if oxide not in best or value[0] > best[oxide][0]:
            best[oxide] = value
    return best
