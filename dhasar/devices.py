"""MOS devices of a subcircuit, flattened from a SPICE netlist."""

import re

# Kit MOS models by oxide class
CLASSES = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}


class DeviceError(ValueError):
    pass


def subcircuits(text):
    """Return {name: (ports, instance lines)} of every subcircuit in a netlist, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())

    found, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise DeviceError(f"subcircuit {current} has no .ends")
            if len(fields) < 2:
                raise DeviceError(f"garbled subcircuit line {line!r}")
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            if current is None:
                raise DeviceError(".ends outside a subcircuit")
            current = None
        elif current is not None and fields[0].startswith("x"):
            found[current][1].append(fields)
    if current is not None:
        raise DeviceError(f"subcircuit {current} has no .ends")
    return found


def flatten(text, cell, instance, nets):
    """Return {device: (class, (drain, gate, source, bulk))} of every kit MOS device under one instance.

    instance is the saved name of the cell's instance (xdut) and nets maps each of its ports
    to the saved net that it connects to. Internal nets take ngspice's dotted names.
    """
    circuits = subcircuits(text)
    devices = {}

    def expand(name, prefix, mapping, depth):
        if depth > 8:
            raise DeviceError(f"subcircuit {name} nests too deep")
        if name not in circuits:
            raise DeviceError(f"no subcircuit {name} in the netlist")
        ports, instances = circuits[name]
        if set(mapping) != set(ports):
            raise DeviceError(f"subcircuit {name} has ports {ports}, given {sorted(mapping)}")

        def net(node):
            if node in mapping:
                return mapping[node]
            return "0" if node == "0" else f"{prefix}.{node}"

        for fields in instances:
            words = [field for field in fields[1:] if "=" not in field]
            if not words:
                raise DeviceError(f"garbled instance {' '.join(fields)!r}")
            model, nodes = words[-1], words[:-1]
            if model in CLASSES:
                if len(nodes) != 4:
                    raise DeviceError(f"{fields[0]} has {len(nodes)} terminals, 4 expected")
                devices[f"{prefix}.{fields[0]}"] = (CLASSES[model], tuple(net(node) for node in nodes))
            elif model in circuits:
                inner_ports = circuits[model][0]
                if len(nodes) != len(inner_ports):
                    raise DeviceError(f"{fields[0]} gives {len(nodes)} nets to {model}, which has {len(inner_ports)}")
                expand(model, f"{prefix}.{fields[0]}", {port: net(node) for port, node in zip(inner_ports, nodes)},
                       depth + 1)
            elif re.match(r"^(sg13|cap_|cparasitic|rppd|rsil|rhigh)", model) is None:
                raise DeviceError(f"{fields[0]} uses {model}, which is neither a kit device nor a subcircuit here")

    expand(cell.lower(), instance.lower(), {port.lower(): node.lower() for port, node in nets.items()}, 0)
    if not devices:
        raise DeviceError(f"no MOS device under {cell}")
    return devices
