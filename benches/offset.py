#!/usr/bin/env python3
"""Comparator offset bench."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dhasar import command, corners, offset, trim  # noqa: E402

CACHE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build/cache/offset")


def main():
    start = time.monotonic()
    try:
        bench = command.read("comparator")
    except (OSError, command.BenchInputError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    print(f"offset: corner {bench.corner}, seed {bench.seed}")
    corner, header, netlist_path, workdir = bench.corner, bench.header, bench.netlist_path, bench.workdir

    try:
        # derive the typical header of this sample
        typical, sections = corners.typical_header(header)
        for library, section in sections:
            print(f"offset: typical header loads {library} {section}")
        if corners.header_seed(typical) != corners.header_seed(header):
            raise offset.MeasurementError("typical header lost the mismatch seed")

        # set the code at typical, once for every corner of this sample
        untrimmed, typical_step = offset.typical_search(typical, netlist_path, workdir, CACHE)
        code = trim.trim_code(untrimmed, typical_step)
        print(f"offset: untrimmed {untrimmed:.4f} mV, step {typical_step:.4f} mV at typical, code {code}")

        # search both samples at this corner with the code, and the step unless typical gave it
        at_typical = typical == header
        offsets, corner_step = offset.run(header, netlist_path, workdir, "corner", offset.sampled_searches(code),
                                          step=not at_typical)
        if at_typical:
            corner_step = typical_step
        shift = offset.shift(offsets)
        print(f"offset: left {offsets['low']:.4f} mV after 0, {offsets['high']:.4f} mV after 2 VDD, "
              f"{offsets['last']:.4f} mV at decision {offset.DECISIONS} after 0, step {corner_step:.4f} mV at {corner}")
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"offset: failed: {error}", file=sys.stderr)
        return 1

    print(f"untrimmed_offset_mv = {untrimmed:.4f}")
    print(f"trimmed_offset_mv = {trim.residual_figure(offsets['low']):.4f}")
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {corner_step:.4f}")
    print(f"offset_low_mv = {offsets['low']:.4f}")
    print(f"offset_high_mv = {offsets['high']:.4f}")
    print(f"offset_shift_mv = {abs(shift):.4f}")
    print(f"trimmed_offset_last_mv = {trim.residual_figure(offsets['last']):.4f}")
    print(f"offset_last_mv = {offsets['last']:.4f}")
    print(f"offset: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
