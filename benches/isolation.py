#!/usr/bin/env python3
"""Comparator isolation bench."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dhasar import command, isolation  # noqa: E402


def main():
    start = time.monotonic()
    try:
        bench = command.read("comparator")
    except (OSError, command.BenchInputError) as error:
        print(f"isolation: {error}", file=sys.stderr)
        return 2
    print(f"isolation: corner {bench.corner}, seed {bench.seed}")

    try:
        # search the offset after a sample at 0 and at 2 VDD
        offsets = isolation.measure(bench.header, bench.netlist_path, bench.workdir)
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
