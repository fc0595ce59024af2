"""What signoff gives a command bench."""

import os
from dataclasses import dataclass


class BenchInputError(RuntimeError):
    pass


@dataclass
class Inputs:
    corner: str
    seed: str
    header_path: str
    netlist_path: str
    workdir: str
    header: str


def read(cell):
    """Read the corner's header and check that the netlist holds the cell."""
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchInputError(f"{missing.args[0]} is not set") from None
    with open(header_path) as handle:
        header = handle.read()
    with open(netlist_path) as handle:
        if f".subckt {cell} " not in handle.read().lower():
            raise BenchInputError(f"{netlist_path} has no {cell}")
    return Inputs(corner, os.environ.get("SIGNOFF_SEED", "none"), header_path, netlist_path, workdir, header)
