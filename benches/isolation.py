#!/usr/bin/env python3
"""Comparator isolation bench."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dhasar import isolation  # noqa: E402


def main():
    start = time.monotonic()
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"isolation: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"isolation: corner {corner}, seed {seed}")

    try:
        # read both inputs
        with open(header_path) as handle:
            header = handle.read()
        with open(netlist_path) as handle:
            if ".subckt comparator " not in handle.read().lower():
                raise isolation.MeasurementError(f"{netlist_path} has no comparator")

        # search the offset after a sample at 0 and at 2 VDD
        offsets = isolation.measure(header, netlist_path, workdir)
        figure = isolation.shift_figure(offsets)
        print(f"isolation: offset {offsets['low']:.4f} mV after 0, {offsets['high']:.4f} mV after 2 VDD")
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"isolation: failed: {error}", file=sys.stderr)
        return 1

    print(f"offset_low_mv = {offsets['low']:.4f}")
    print(f"offset_high_mv = {offsets['high']:.4f}")
    print(f"offset_shift_mv = {figure:.4f}")
    print(f"isolation: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
