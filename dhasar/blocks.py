"""Model parameters from block runs at one corner and sample."""

import os

from dhasar import ngspice, noise, offset, trim, weights

# The model's offset needs a fraction of an LSB, so its searches are shorter than the offset bench's.
SEARCH_SPAN_V = 0.02
SEARCH_STEPS = 7


def measure(header, typical_header, netlist_path, workdir, temp_c, seed, mismatch=True, trim_code=None, log=print):
    """Return (model parameters, trim code, facts) for one corner and sample.

    The trim code is set at typical unless one is given, as the conversion bench does with its own.
    """
    vdd = ngspice.header_vdd(header)

    # DAC capacitors at this corner and sample
    capacitors, plate_weights, spread = weights.measure(header, netlist_path, os.path.join(workdir, "weights"),
                                                        mismatch=mismatch, log=log)

    # trim code at typical, offset and step here
    if trim_code is None:
        offsets, typical_step = offset.measure(typical_header, netlist_path, os.path.join(workdir, "offset"),
                                               "typical", searches=(0,), log=log, span_v=SEARCH_SPAN_V,
                                               steps=SEARCH_STEPS)
        trim_code = trim.trim_code(offsets[0], typical_step)
    offsets, step_mv = offset.measure(header, netlist_path, os.path.join(workdir, "offset"), "corner",
                                      searches=(trim_code,), log=log, span_v=SEARCH_SPAN_V, steps=SEARCH_STEPS)
    residual_mv = offsets[trim_code]

    # comparator noise estimate
    noise_v, integration_s = noise.measure(header, netlist_path, os.path.join(workdir, "noise"), log=log)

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
