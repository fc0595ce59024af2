"""Comparator offset after a sample phase."""

import os

from dhasar import ngspice, offset
from dhasar.offset import SEARCH_SPAN_V, SEARCH_STEPS, TIME_STEP, MeasurementError, OutsideSpan, flip_point

# Input of each search, as a multiple of VDD
INPUTS = (("low", 0), ("high", 2))

# The high search is centred on the low one's flip point. Its span is about five times the
# row's limit, and its step count keeps the resolution of the low search.
SHIFT_SPAN_V = SEARCH_SPAN_V / 8
SHIFT_STEPS = SEARCH_STEPS - 3

# Spans of each search, as (half span in V, runs), tried in turn as in the offset bench: the
# next only when that search's flip lies outside, each on the grid of the one after it.
SPANS = {"low": offset.UNTRIMMED_SPANS,
         "high": ((SHIFT_SPAN_V / 4, SHIFT_STEPS - 2), (SHIFT_SPAN_V, SHIFT_STEPS))}

# Plausible plate-to-input gain, 16 Cu over 16 Cu and the parasitic
GAIN_RANGE = (0.5, 1.0)

_BENCH = """\
* comparator isolation bench
.include {header}
.include {netlist}

* supplies, VDD2X ideal
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrail rail 0 {{2*vdd}}

* zero, then one clock of sampling with the series switch closed
Vphz phz_s 0 PWL(0 {{vdd}} 10n {{vdd}} 10.3n 0)
Rphz phz_s phz 500
Vphser phser_s 0 PWL(0 {{vdd}} 112n {{vdd}} 112.3n 0)
Rphser phser_s phser 500
Vserh serh_s 0 PWL(0 {{2*vdd}} 113n {{2*vdd}} 113.3n 0)
Rserh serh_s serh 500
Vserb serb_s 0 PWL(0 0 113n 0 113.3n {{2*vdd}})
Rserb serb_s serb 500

* hold, trim and evaluation as in the offset bench
Vtrimen trimen_s 0 PWL(0 0 128n 0 128.3n {{vdd}})
Rtrimen trimen_s trimen 500
Vclkc clkc_s 0 PWL(0 0 146n 0 146.3n {{vdd}})
Rclkc clkc_s clkc 200

* bottom plates, sample level then hold level, set by each search
* The test difference rides on its own source, because a control variable passes only six
* digits and would round it away on a level near VDD.
Vbp bp_l 0 PWL(0 0 1n 0)
Vdp bp_s bp_l PWL(0 0 1n 0)
Rbp bp_s bp 1k
Vbn bn_l 0 PWL(0 0 1n 0)
Vdn bn_s bn_l PWL(0 0 1n 0)
Rbn bn_s bn 1k

* DAC top plates, 16 Cu a side, with the DAC's zero and series switches
{dac}
Xwp inp vss cparasitic c=40f
Xwn inn vss cparasitic c=40f
Xzp inp phz vss vss sg13_hv_nmos w=1.4u l=0.6u
Xzn inn phz vss vss sg13_hv_nmos w=1.4u l=0.6u
Xsern inn serh inp vss sg13_hv_nmos w=2.7u l=0.6u
Xserp inn serb inp rail sg13_hv_pmos w=2.2u l=0.5u

* comparator at trim code 0, and its load
Xdut inp inn clkc trimen phz phser vss vss vss vss vss out vdd vss comparator
{load}

.control
set num_threads=1
save v(out) v(inp) v(inn)
{control}
quit
.endc
.end
"""

# DAC2 on INP samples VDD and DAC1 on INN samples VIN. At hold both fall by VIN/2, where the last
# bit cycles of a conversion of VIN leave them, so the top plates reach the bit-cycle common mode.
# Each run keeps the offset bench's 0.2 ns step cap. With steps of up to 2 ns, a latch resolving
# slowly near the flip point drove a Newton step to NaN, and ngspice stopped the run with a
# timestep too small at phz, which is only the first free node in its list.
_SEARCH = """\
* search {label}
alter @vbp[pwl] = [ 0 0 12n 0 13n {vdd} 118n {vdd} 119n {hold_p} ]
alter @vbn[pwl] = [ 0 0 12n 0 13n {vin} 118n {vin} 119n {hold_n} ]
{span}
let k = 0
while k < {steps}
let mid = (lo + hi) / 2
let half_p = mid / 2
let half_n = -mid / 2
alter @vdp[pwl] = [ 0 0 118n 0 119n $&half_p ]
alter @vdn[pwl] = [ 0 0 118n 0 119n $&half_n ]
tran {step} 196n
meas tran decision find v(out) at=194n
meas tran vhold_p find v(inp) at=127n
meas tran vhold_n find v(inn) at=127n
let vhold = vhold_p - vhold_n
echo RESULT {label} $&mid $&decision $&vhold
if decision > {threshold}
let hi = mid
else
let lo = mid
end
let k = k + 1
end
"""


def _level(value):
    return f"{value:.6g}"


def first_spans():
    """Return the first span of each search, by label."""
    return {label: SPANS[label][0] for label, _ in INPUTS}


def _span(label, span_v):
    if label == "high":
        return f"let centre = (lo + hi) / 2\nlet lo = centre - {span_v}\nlet hi = centre + {span_v}"
    return f"let lo = {-span_v}\nlet hi = {span_v}"


def build_deck(header_path, netlist_path, vdd, spans=None):
    """Return a deck that searches the offset after a sample at each input, over spans by label."""
    spans = spans or first_spans()
    control = []
    for label, multiple in INPUTS:
        vin = multiple * vdd
        span_v, steps = spans[label]
        control.append(_SEARCH.format(label=label, vdd=_level(vdd), vin=_level(vin), hold_p=_level(vdd - vin / 2),
                                      hold_n=_level(vin / 2), span=_span(label, span_v), steps=steps,
                                      step=TIME_STEP, threshold=0.5 * vdd))
    return _BENCH.format(header=header_path, netlist=netlist_path, dac=offset._dac_lines(),
                         load=offset.load_lines(_level(vdd)), control="".join(control))


def parse_results(log):
    """Return the RESULT records of an ngspice log as (label, vdiff, decision, vhold)."""
    labels = [label for label, _ in INPUTS]
    records = []
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[1] not in labels:
            raise MeasurementError(f"garbled result line: {line!r}")
        records.append((fields[1], *(offset._number(text, line) for text in fields[2:])))
    return records


def plate_gain(runs):
    """Return the least-squares slope of the held input difference over the plate difference."""
    count = len(runs)
    mean_drive = sum(drive for drive, _ in runs) / count
    mean_held = sum(held for _, held in runs) / count
    spread = sum((drive - mean_drive) ** 2 for drive, _ in runs)
    if spread == 0:
        raise MeasurementError("every run of a search drove the same difference")
    return sum((drive - mean_drive) * (held - mean_held) for drive, held in runs) / spread


class SearchOutsideSpan(OutsideSpan):
    """A search's flip lies outside its span; label names the search."""

    def __init__(self, label, message):
        super().__init__(f"search {label}: {message}")
        self.label = label


def summarize(records, vdd, spans=None):
    """Return the offset in mV after each input's sample, by label.

    The flip point is taken in the bottom-plate difference and scaled by the plate-to-input
    gain of its own search. Charge that the sample leaves on a top plate then counts as
    offset, where reading the flip from the plates themselves would hide it.
    """
    spans = spans or first_spans()
    offsets = {}
    for label, _ in INPUTS:
        steps = spans[label][1]
        rows = [record for record in records if record[0] == label]
        if len(rows) != steps:
            raise MeasurementError(f"search {label} gave {len(rows)} of {steps} runs")
        gain = plate_gain([(row[1], row[3]) for row in rows])
        if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
            raise MeasurementError(f"plate-to-input gain {gain:.4f} of search {label} is implausible")
        try:
            flip = flip_point([(row[2], row[1]) for row in rows], vdd)
        except OutsideSpan as error:
            raise SearchOutsideSpan(label, str(error)) from None
        offsets[label] = 1e3 * gain * flip
    return offsets


def shift(offsets):
    """Return the signed offset shift in mV, after the high sample minus after the low one."""
    try:
        return offsets["high"] - offsets["low"]
    except KeyError as missing:
        raise MeasurementError(f"no offset after the {missing.args[0]} sample") from None


def shift_figure(offsets):
    """Return the shift as the row judges it, by magnitude."""
    return abs(shift(offsets))


def measure(header_text, netlist_path, workdir, log=print):
    """Run ngspice on a header and return the offsets in mV by label.

    Each search starts on its first span; a search whose flip lies outside moves to its next
    span and the deck runs again. A miss on a search's last span is an error.
    """
    if not os.path.isfile(netlist_path):
        raise MeasurementError(f"missing netlist {netlist_path}")
    vdd = ngspice.header_vdd(header_text)
    chosen = {label: 0 for label, _ in INPUTS}
    for attempt in range(1 + sum(len(SPANS[label]) - 1 for label in chosen)):
        spans = {label: SPANS[label][index] for label, index in chosen.items()}
        name = "isolation" if attempt == 0 else f"isolation_span{attempt + 1}"
        note = ", ".join(f"{label} +-{span_v * 1e3:g} mV in {steps} runs" for label, (span_v, steps) in spans.items())
        try:
            output = ngspice.run_deck(workdir, name, header_text,
                                      lambda header_path: build_deck(header_path, os.path.abspath(netlist_path), vdd,
                                                                     spans),
                                      note=f", {note}", log=log)
        except ngspice.SimulationError as error:
            raise MeasurementError(str(error)) from None
        try:
            return summarize(parse_results(output), vdd, spans)
        except SearchOutsideSpan as error:
            if chosen[error.label] == len(SPANS[error.label]) - 1:
                raise
            chosen[error.label] += 1
            log(f"{name}: {error}, searching again over its next span")
    raise MeasurementError("no span left to search")
