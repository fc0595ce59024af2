"""Model parameters from block runs at one corner and sample."""

import os
from concurrent.futures import ThreadPoolExecutor

from dhasar import ngspice, noise, offset, trim, weights

# The model's offset needs a fraction of an LSB, so its searches are shorter than the offset bench's.
SEARCH_SPAN_V = 0.02
SEARCH_STEPS = 7

# +-5 mV first, on the grid of +-20 mV and ending on the same 0.31 mV interval, and +-20 mV
# only when the flip lies outside (the untrimmed sigma is about 1.4 mV)
SPANS = ((SEARCH_SPAN_V / 4, SEARCH_STEPS - 2), (SEARCH_SPAN_V, SEARCH_STEPS))


def measure(header, typical_header, netlist_path, workdir, temp_c, seed, mismatch=True, trim_code=None, log=print,
            workers=4, cache_folder=None):
    """Return (model parameters, trim code, facts) for one corner and sample.

    Without a trim code, the code is set from the offset at typical and the model takes the
    untrimmed offset and the step at this corner, which is how it applies the trim itself.
    With a code, as the conversion bench gives its own, the offset is searched at that code.
    With a cache folder, the search at typical is shared with the other corners of the sample,
    and the noise, taken from the comparator without mismatch, with the other samples.
    """
    vdd = ngspice.header_vdd(header)
    def search(name, text, code):
        folder = os.path.join(workdir, f"offset_{name}")
        offsets, step_mv = offset.measure(text, netlist_path, folder, name, searches=(code,), log=log,
                                          spans=SPANS)
        return offsets[code], step_mv

    # Run the DAC deck, the offset searches and the noise deck side by side, one folder each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        dac = pool.submit(weights.measure, header, netlist_path, os.path.join(workdir, "weights"), "weights", mismatch,
                          log)
        if cache_folder is None:
            estimate = pool.submit(noise.measure, header, netlist_path, os.path.join(workdir, "noise"), "noise", log)
        else:
            estimate = pool.submit(noise.measure_nominal, header, netlist_path, os.path.join(workdir, "noise"),
                                   cache_folder, log)
        if trim_code is None:
            if cache_folder is None:
                typical = pool.submit(search, "typical", typical_header, 0)
            else:
                typical = pool.submit(offset.typical_search, typical_header, netlist_path,
                                      os.path.join(workdir, "offset_typical"), cache_folder, SPANS, log)
            here = typical if typical_header == header else pool.submit(search, "corner", header, 0)
            typical_mv, typical_step_mv = typical.result()
            trim_code = trim.trim_code(typical_mv, typical_step_mv)
            untrimmed_mv, step_mv = here.result()
            residual_mv = untrimmed_mv - trim.code_steps(trim_code) * step_mv
        else:
            residual_mv, step_mv = pool.submit(search, "corner", header, trim_code).result()
            untrimmed_mv = residual_mv + trim.code_steps(trim_code) * step_mv
        capacitors, plate_weights, spread = dac.result()
        noise_v, integration_s = estimate.result()

    parameters = {"vdd": vdd, "temp_c": float(temp_c), "seed": int(seed), "offset_v": untrimmed_mv * 1e-3,
                  "trim_step_v": step_mv * 1e-3, "noise_v": noise_v}
    for dac in (1, 2):
        for bit, value in enumerate(capacitors[dac]["plates"]):
            parameters[f"c{dac}_{bit}"] = value
        for kind in ("cc", "cp", "cb"):
            parameters[f"{kind}{dac}"] = capacitors[dac][kind]

    facts = {"unit_spread": spread, "residual_mv": residual_mv, "trim_step_mv": step_mv,
             "integration_ns": integration_s * 1e9, "weights": plate_weights}
    return parameters, trim_code, facts
