#!/usr/bin/env python3
"""Model bench."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dhasar import blocks, command, corners, linearity, model, spectrum  # noqa: E402

RAMP_HITS = 32
RAMP_BEYOND_LSB = 2
SINE_POINTS = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE = 0.9

CACHE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build/cache/model")
BUILDS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build/cache/model_build")


def log(message):
    print(f"model: {message}", flush=True)


def main():
    began = time.monotonic()
    try:
        bench = command.read("dac_array")
        command.read("comparator")
        temp_c = float(os.environ["SIGNOFF_TEMP"])

        # A row without mismatch samples runs on the nominal capacitors
        mismatch = corners.header_mismatch(bench.header)
    except (OSError, KeyError, ValueError, command.BenchInputError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    seed = corners.header_seed(bench.header) or 1
    log(f"corner {bench.corner}, seed {bench.seed}, {'with' if mismatch else 'without'} mismatch")

    try:
        # measure the blocks
        typical, _ = corners.typical_header(bench.header)
        if corners.header_seed(typical) != corners.header_seed(bench.header):
            raise RuntimeError("typical header lost the mismatch seed")
        parameters, code, facts = blocks.measure(bench.header, typical, bench.netlist_path, bench.workdir, temp_c,
                                                 seed, mismatch=mismatch, log=log, workers=2, cache_folder=CACHE)
        if mismatch:
            log(f"1 Cu plates spread by {facts['unit_spread'] * 100:.3f} % of their mean")
        for dac in (1, 2):
            log(f"DAC{dac}: Cc {parameters[f'cc{dac}'] * 1e15:.2f} fF, Cp {parameters[f'cp{dac}'] * 1e15:.2f} fF, "
                f"Cb {parameters[f'cb{dac}'] * 1e15:.2f} fF, plates "
                + " ".join(f"{name} {parameters[f'c{dac}_{bit}'] * 1e15:.3f}"
                           for bit, name in reversed(list(enumerate(model.PLATE_NAMES)))))
        log(f"trim code {code}, offset left {facts['residual_mv']:.3f} mV (from the untrimmed offset), step {facts['trim_step_mv']:.3f} mV")
        log(f"noise {parameters['noise_v'] * 1e3:.3f} mV rms over {facts['integration_ns']:.2f} ns (estimate)")

        # run the model
        vdd = parameters["vdd"]
        lsb = 2 * vdd / 256
        compiled = model.build_compiled(BUILDS, log=log)
        conversions = (256 + 2 * RAMP_BEYOND_LSB) * RAMP_HITS
        low = -RAMP_BEYOND_LSB * lsb + lsb / (2 * RAMP_HITS)
        stimuli = {"ramp": ("ramp", conversions, low, low + conversions * lsb / RAMP_HITS),
                   "sine": ("sine", SINE_POINTS, SINE_CYCLES, vdd, SINE_AMPLITUDE * vdd)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(model.run, compiled, bench.workdir, name, parameters, code, stimulus, log)
                    for name, stimulus in stimuli.items()}
            ramp, sine = runs["ramp"].result(), runs["sine"].result()

        # judge the records
        found = linearity.histogram_linearity(ramp)
        sndr = spectrum.sndr_db(sine, SINE_CYCLES)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {found.worst_dnl:.4f}")
    print(f"inl_lsb = {found.worst_inl:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"noise_mv = {parameters['noise_v'] * 1e3:.4f}")
    if mismatch:
        print(f"unit_spread_percent = {facts['unit_spread'] * 100:.4f}")
    log(f"{time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
