"""Comparator offset and trim step from ngspice."""

import math
import os

from dhasar import ngspice, trim

SEARCH_SPAN_V = 0.06
SEARCH_STEPS = 13

# Spans tried in turn, each as (half span in V, runs), the next only when the flip lies outside.
# The narrow spans sit on the bisection grid of the wide one and end on the same 14.6 uV
# interval, so a flip inside them gives the same figure from fewer runs: +-7.5 mV holds an
# untrimmed offset (sigma about 1.4 mV), +-1.875 mV what is left after trim.
UNTRIMMED_SPANS = ((SEARCH_SPAN_V / 8, SEARCH_STEPS - 3), (SEARCH_SPAN_V, SEARCH_STEPS))
TRIMMED_SPANS = ((SEARCH_SPAN_V / 32, SEARCH_STEPS - 5), (SEARCH_SPAN_V, SEARCH_STEPS))
TIME_STEP = "0.2n"
STEP_CODES = (31, 15)

# Bench around the comparator. Each input sits on 16 Cu of DAC top plate with its
# estimated parasitic, zeroed by the DAC's own hv switch. The bottom plates rise to
# VDD/2 +- vdiff/2 after zero, so the inputs settle near the ADC's g*VDD/2 common mode.
_BENCH = """\
* comparator offset bench
.include {header}
.include {netlist}

.param vdiff=0 t4=0 t3=0 t2=0 t1=0 t0=0

* supplies
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0

* phases, each through a driver resistance
Vphz phz_s 0 PWL(0 {{vdd}} 10n {{vdd}} 10.3n 0)
Rphz phz_s phz 500
Vtrimen trimen_s 0 PWL(0 0 22n 0 22.3n {{vdd}})
Rtrimen trimen_s trimen 500
Vclkc clkc_s 0 PWL(0 0 40n 0 40.3n {{vdd}})
Rclkc clkc_s clkc 200

* trim pins
Vt4 t4_s 0 {{t4*vdd}}
Rt4 t4_s trim4 1k
Vt3 t3_s 0 {{t3*vdd}}
Rt3 t3_s trim3 1k
Vt2 t2_s 0 {{t2*vdd}}
Rt2 t2_s trim2 1k
Vt1 t1_s 0 {{t1*vdd}}
Rt1 t1_s trim1 1k
Vt0 t0_s 0 {{t0*vdd}}
Rt0 t0_s trim0 1k

* DAC bottom plates
Vbp bp_s 0 PWL(0 0 12n 0 13n {{vdd/2+vdiff/2}})
Rbp bp_s bp 1k
Vbn bn_s 0 PWL(0 0 12n 0 13n {{vdd/2-vdiff/2}})
Rbn bn_s bn 1k

* DAC top plates, 16 Cu a side
{dac}
Xwp inp vss cparasitic c=40f
Xwn inn vss cparasitic c=40f
Xzp inp phz vss vss sg13_hv_nmos w=1u l=0.45u
Xzn inn phz vss vss sg13_hv_nmos w=1u l=0.45u

* comparator and its load
Xdut inp inn clkc trimen phz vss trim4 trim3 trim2 trim1 trim0 out vdd vss comparator
{load}

.control
set num_threads=1
{control}
quit
.endc
.end
"""

# The input difference before trim (21 ns) and after it (39 ns), read before CLKC rises at 40 ns
_HELD = """\
meas tran vpre_p find v(inp) at=21n
meas tran vpre_n find v(inn) at=21n
meas tran vpost_p find v(inp) at=39n
meas tran vpost_n find v(inn) at=39n
let vpre = vpre_p - vpre_n
let vpost = vpost_p - vpost_n
"""

# A search run goes on to the decision. A step run needs only the held difference, so it stops
# at 40 ns; its time steps up to 39 ns are those of a search run, whose step cap is the same.
_TRAN = """\
reset
tran {tstep} 90n
meas tran decision find v(out) at=88n
""" + _HELD

_STEP_TRAN = """\
reset
tran {tstep} 40n
""" + _HELD


class MeasurementError(RuntimeError):
    pass


class OutsideSpan(MeasurementError):
    """Every run of a search decided the same way."""


def load_lines(high):
    """Comparator output load, and the output latch's state for the operating point.

    The operating point can leave the NOR latch balanced with Q and QB near VDD/2, and a run then
    stops while the latch regenerates. The latch holds no decision before the first evaluation.
    """
    return ("Xload1 out vss cparasitic c=5f\n"
            "Xload2 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u\n"
            "Xload3 outb out vdd vdd sg13_lv_pmos w=0.45u l=0.13u\n"
            f".ic v(xdut.q)=0 v(xdut.qb)={high}")


def _dac_lines():
    lines = []
    for side, plate in (("p", "bp"), ("n", "bn")):
        for unit in range(16):
            lines.append(f"Xc{side}{unit} in{side} {plate} cap_cmim w=4u l=4u")
    return "\n".join(lines)


def _set_code(code):
    bits = trim.code_bits(code)
    return "\n".join(f"alterparam t{4 - index}={bit}" for index, bit in enumerate(bits))


def _search(label, code, threshold, span_v=SEARCH_SPAN_V, steps=SEARCH_STEPS):
    return f"""\
* search {label}
{_set_code(code)}
let lo = {-span_v}
let hi = {span_v}
let k = 0
while k < {steps}
let mid = (lo + hi) / 2
alterparam vdiff = $&mid
{_TRAN.format(tstep=TIME_STEP)}echo RESULT search {label} $&mid $&decision $&vpre $&vpost
if decision > {threshold}
let hi = mid
else
let lo = mid
end
let k = k + 1
end
"""


def _step(code):
    return f"""\
* step {code}
{_set_code(code)}
alterparam vdiff = 0
{_STEP_TRAN.format(tstep=TIME_STEP)}echo RESULT step {code} $&vpre $&vpost
"""


def build_deck(header_path, netlist_path, searches, step, vdd, span_v=SEARCH_SPAN_V, steps=SEARCH_STEPS):
    """Return a deck that searches the offset at each code and measures the trim step."""
    control = []
    for code in searches:
        control.append(_search(code, code, 0.5 * vdd, span_v, steps))
    if step:
        for code in STEP_CODES:
            control.append(_step(code))
    return _BENCH.format(header=header_path, netlist=netlist_path, dac=_dac_lines(), load=load_lines("{vdd}"),
                         control="".join(control))


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"garbled result line: {line!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"non-finite value in result line: {line!r}")
    return value


# Fields of a RESULT line after its kind and code
_FIELDS = {"search": ("vdiff", "decision", "vpre", "vpost"), "step": ("vpre", "vpost")}


def parse_results(log):
    """Return the RESULT records of an ngspice log as (kind, code, vdiff, decision, vpre, vpost).

    A step run has no test difference and reads no decision, so those two are None.
    """
    records = []
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) < 2 or fields[1] not in _FIELDS or len(fields) != 3 + len(_FIELDS[fields[1]]):
            raise MeasurementError(f"garbled result line: {line!r}")
        try:
            code = int(fields[2])
        except ValueError:
            raise MeasurementError(f"garbled result line: {line!r}") from None
        values = dict(zip(_FIELDS[fields[1]], (_number(text, line) for text in fields[3:])))
        records.append((fields[1], code, values.get("vdiff"), values.get("decision"), values["vpre"],
                        values["vpost"]))
    return records


def flip_point(runs, vdd):
    """Return the input difference in volts at which the decision flips.

    runs holds (decision level, difference before trim) for every run of one
    search. The flip lies between the largest difference that read 0 and the
    smallest that read 1.
    """
    low = [difference for level, difference in runs if level < 0.5 * vdd]
    high = [difference for level, difference in runs if level >= 0.5 * vdd]
    if not low or not high:
        side = "1" if not low else "0"
        raise OutsideSpan(f"every run decided {side}, so the offset lies outside the search span")
    below = max(low)
    above = min(high)
    if below > above:
        raise MeasurementError("decisions are not monotonic in the input difference")
    return 0.5 * (below + above)


def summarize(records, searches, step, vdd, steps=SEARCH_STEPS):
    """Return offsets in mV by code and the trim step in mV from parsed records."""
    offsets = {}
    for code in searches:
        runs = [(record[3], record[4]) for record in records if record[0] == "search" and record[1] == code]
        if len(runs) != steps:
            raise MeasurementError(f"search at code {code} gave {len(runs)} of {steps} runs")
        offsets[code] = 1e3 * flip_point(runs, vdd)

    step_mv = None
    if step:
        shifts = {}
        for code in STEP_CODES:
            rows = [record for record in records if record[0] == "step" and record[1] == code]
            if len(rows) != 1:
                raise MeasurementError(f"trim step run at code {code} gave {len(rows)} results")
            shifts[code] = rows[0][5] - rows[0][4]
        span = trim.code_steps(STEP_CODES[0]) - trim.code_steps(STEP_CODES[1])
        step_mv = 1e3 * (shifts[STEP_CODES[0]] - shifts[STEP_CODES[1]]) / span
        if not step_mv > 0:
            raise MeasurementError(f"trim step is not positive: {step_mv} mV")
    return offsets, step_mv


def measure(header_text, netlist_path, workdir, name, searches=(0,), step=True, log=print, spans=UNTRIMMED_SPANS):
    """Run ngspice on a header and return (offsets in mV by code, step in mV).

    The searches run over the first span of spans, and again over the next one only when a
    flip lies outside it. The last span's miss is an error.
    """
    if not os.path.isfile(netlist_path):
        raise MeasurementError(f"missing netlist {netlist_path}")
    if not spans:
        raise MeasurementError("no search span given")
    vdd = ngspice.header_vdd(header_text)
    for attempt, (span_v, steps) in enumerate(spans):
        label = name if attempt == 0 else f"{name}_span{attempt + 1}"
        try:
            output = ngspice.run_deck(workdir, label, header_text,
                                      lambda header_path: build_deck(header_path, os.path.abspath(netlist_path),
                                                                     searches, step, vdd, span_v, steps),
                                      note=f", codes {list(searches)}, +-{span_v * 1e3:g} mV in {steps} runs",
                                      log=log)
        except ngspice.SimulationError as error:
            raise MeasurementError(str(error)) from None
        try:
            return summarize(parse_results(output), searches, step, vdd, steps)
        except OutsideSpan as error:
            if attempt == len(spans) - 1:
                raise
            log(f"{label}: {error}, searching again over the next span")
