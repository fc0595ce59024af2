#!/usr/bin/env python3
"""Comparator device voltages after a full-scale sample."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dhasar import command, comparator_lv, rawfile, stress  # noqa: E402


def main():
    start = time.monotonic()
    try:
        bench = command.read("comparator")
    except (OSError, command.BenchInputError) as error:
        print(f"comparator_lv: {error}", file=sys.stderr)
        return 2
    print(f"comparator_lv: corner {bench.corner}")

    try:
        # run one sample at 2 VDD and take every terminal pair
        worst, bias, found = comparator_lv.measure(bench.header, bench.netlist_path, bench.workdir)
    except (OSError, ValueError, RuntimeError, KeyError, rawfile.RawError,
            stress.StressError) as error:
        print(f"comparator_lv: failed: {error}", file=sys.stderr)
        return 1
    counts = {oxide: sum(1 for value in found.values() if value[0] == oxide) for oxide in ("lv", "hv")}
    print(f"comparator_lv: {counts['lv']} lv and {counts['hv']} hv devices")
    if "lv" not in worst or "hv" not in worst:
        print("comparator_lv: failed: no lv or no hv device", file=sys.stderr)
        return 1
    for oxide in ("lv", "hv"):
        volts, device, node, other, when = worst[oxide]
        print(f"comparator_lv: worst {oxide} pair {volts:.4f} V on {device} between {node} and {other} "
              f"at {when * 1e9:.2f} ns")
    volts, device, bulk, diffusion, when = bias
    print(f"comparator_lv: largest forward bias {volts:.4f} V on {device} from {bulk} to {diffusion} "
          f"at {when * 1e9:.2f} ns")

    print(f"lv_pair_max_v = {worst['lv'][0]:.4f}")
    print(f"hv_pair_max_v = {worst['hv'][0]:.4f}")
    print(f"junction_forward_max_v = {volts:.4f}")
    print(f"comparator_lv: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
