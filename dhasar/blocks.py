"""Model parameters from block runs at one corner and sample."""

import os
from concurrent.futures import ThreadPoolExecutor

from dhasar import ngspice, noise, offset, trim, weights

# The model's offset needs a fraction of an LSB, so its searches are shorter than the offset bench's.
SEARCH_SPAN_V = 0.02
SEARCH_STEPS = 7


def measure(header, typical_header, netlist_path, workdir, temp_c, seed, mismatch=True, trim_code=None, log=print):
    """Return (model parameters, trim code, facts) for one corner and sample.

    The trim code is set at typical unless one is given, as the conversion bench does with its own.
    """
    vdd = ngspice.header_vdd(header)

    def comparator_offset():
        code = trim_code
        if code is None:
            offsets, typical_step = offset.measure(typical_header, netlist_path, os.path.join(workdir, "offset"),
                                                   "typical", searches=(0,), log=log, span_v=SEARCH_SPAN_V,
                                                   steps=SEARCH_STEPS)
            code = trim.trim_code(offsets[0], typical_step)
        offsets, step_mv = offset.measure(header, netlist_path, os.path.join(workdir, "offset"), "corner",
                                          searches=(code,), log=log, span_v=SEARCH_SPAN_V, steps=SEARCH_STEPS)
        return code, offsets[code], step_mv

    # Run the DAC deck, the offset searches and the noise deck side by side, one folder each
    with ThreadPoolExecutor(max_workers=3) as pool:
        dac = pool.submit(weights.measure, header, netlist_path, os.path.join(workdir, "weights"), "weights", mismatch,
                          log)
        comparator = pool.submit(comparator_offset)
        estimate = pool.submit(noise.measure, header, netlist_path, os.path.join(workdir, "noise"), "noise", log)
        capacitors, plate_weights, spread = dac.result()
        trim_code, residual_mv, step_mv = comparator.result()
        noise_v, integration_s = estimate.result()

    # the model trims by whole steps, so its untrimmed offset is the residual less the code's steps
    parameters = {"vdd": vdd, "temp_c": float(temp_c), "seed": int(seed),
                  "offset_v": (residual_mv + trim.code_steps(trim_code) * step_mv) * 1e-3,
                  "trim_step_v": step_mv * 1e-3, "noise_v": noise_v}
    for dac in (1, 2):
        for bit, value in enumerate(capacitors[dac]["plates"]):
            parameters[f"c{dac}_{bit}"] = value
        for kind in ("cc", "cp", "cb"):
            parameters[f"{kind}{dac}"] = capacitors[dac][kind]

    facts = {"unit_spread": spread, "residual_mv": residual_mv, "trim_step_mv": step_mv,
             "integration_ns": integration_s * 1e9, "weights": plate_weights}
    return parameters, trim_code, facts
