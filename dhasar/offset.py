"""Comparator offset, trim step and offset shift from ngspice."""

import math
import os
from typing import NamedTuple

from dhasar import cache, ngspice, rawfile, trim

SEARCH_SPAN_V = 0.06
SEARCH_STEPS = 13

# Spans tried in turn, each as (half span in V, runs), the next only when the flip lies outside.
# The narrow spans sit on the bisection grid of the wide one and end on the same 14.6 uV
# interval, so a flip inside them gives the same figure from fewer runs: +-7.5 mV holds an
# untrimmed offset (sigma about 2 mV), +-1.875 mV what is left after trim.
UNTRIMMED_SPANS = ((SEARCH_SPAN_V / 8, SEARCH_STEPS - 3), (SEARCH_SPAN_V, SEARCH_STEPS))
TRIMMED_SPANS = ((SEARCH_SPAN_V / 32, SEARCH_STEPS - 5), (SEARCH_SPAN_V, SEARCH_STEPS))

# The search after the high sample is centred on the flip after the low one, with the same
# resolution: +-0.469 mV holds the shift of nearly every sample (at most 0.43 mV in 120), and
# +-1.875 mV twice the row's limit.
SHIFT_SPANS = ((SEARCH_SPAN_V / 128, SEARCH_STEPS - 7), (SEARCH_SPAN_V / 32, SEARCH_STEPS - 5),
               (SEARCH_SPAN_V / 8, SEARCH_STEPS - 3))

# The search at the last decision is centred on the flip of the first, on the same grid.
# +-0.469 mV holds the move between the two decisions of most samples (at most 0.65 mV in 120).
LAST_SPANS = ((SEARCH_SPAN_V / 128, SEARCH_STEPS - 7), (SEARCH_SPAN_V / 8, SEARCH_STEPS - 3),
              (SEARCH_SPAN_V, SEARCH_STEPS))

TIME_STEP = "0.2n"
SEARCH_STEP = "0.4n"

# A start run through the bit clocks before a later decision steps at up to 1 ns, which saves
# a quarter of its time. Against a cap of 0.2 ns the held difference at the restart moved by
# 0.07 uV at fast_hot and 0.7 uV at slow_cold (seed 1).
LEAD_STEP = "1n"
STEP_CODES = (31, 15)

# Input of each sample, as a multiple of VDD
SAMPLES = {"low": 0, "high": 2}

# Plausible plate-to-input gain, 16 Cu over 16 Cu, the parasitic and the isolated gates
GAIN_RANGE = (0.5, 1.0)

# Event times in ns: zero ends at 5 ns and sampling starts at 6 ns. After sampling the series
# switch opens, 4 ns later the hold step and TRIMEN arrive together as from the phase driver,
# CLKC rises 16 ns after them and the decision is read 30 ns into the evaluation. The controller reads it at 48 ns, but
# at slow_cold the latch regenerates with a time constant of about 1.7 ns from 0.4 V of common
# mode and resolves 1 uV within about 22 ns, so only a flip within nanovolts could read otherwise.
ZERO_END = 5
SAMPLE_START = 6
HOLD_AFTER = 4
EVALUATE_AFTER = 16
DECIDE_AFTER = 46

# Bit clocks of a conversion at 10 MHz, CLKC high for the first half of each
CLOCK_NS = 100
CLKC_HIGH_NS = 50

# Plate difference before each earlier decision, in LSB of 2 VDD/256. These are the residues of
# a conversion whose bits alternate and whose last DAC step lands on the flip, so every earlier
# decision is decided by an LSB or more. Each DAC step comes 16 ns before its evaluation, as the
# hold step does.
LEAD_RESIDUES_LSB = (43, -21, 11, -5, 3, -1, 1)
DECISIONS = len(LEAD_RESIDUES_LSB) + 1

# The test difference is added 8 ns before the evaluation that a search reads, once the DAC step
# and the isolation switches have settled, and the search runs restart 1 ns before it from the
# levels that one start run leaves on every node.
TEST_BEFORE = 8
RESTART_BEFORE = 1

# Sampling time by sampled input. A sample at 2 VDD lasts one clock, as in a conversion at
# 1 MS/s, because the series switch joins top plates near 1.2 V slowly at slow_cold: 30 ns left
# 0.06 mV of the shift of 90 ns there. After a sample at 0 the offset read the same.
SAMPLE_NS = {0: 30, 2: 100}


class Search(NamedTuple):
    """One offset search: its label, trim code, sampled input as a multiple of VDD, its spans in
    turn, the label of an earlier search on whose flip it is centred (None: centred on 0), and
    the decision of the conversion that it reads (1 is the first)."""
    label: str
    code: int
    sample: float
    spans: tuple
    centre: str = None
    decision: int = 1


class MeasurementError(RuntimeError):
    pass


class OutsideSpan(MeasurementError):
    """Every run of a search decided the same way."""


class SearchOutsideSpan(OutsideSpan):
    """A search's flip lies outside its span; label names the search."""

    def __init__(self, label, message):
        super().__init__(f"search {label}: {message}")
        self.label = label


# Each input sits on 16 Cu of DAC top plate with its estimated parasitic and the DAC's own hv
# zero switch, and a copy of the DAC's hv series switch joins the two top plates in sampling.
# INP takes the place of DAC2 and samples VDD, INN that of DAC1 and samples VIN. Each search
# sets the phases of its own sampling time.
_BENCH = """\
* comparator offset bench
.include {header}
.include {netlist}

* supplies, VDD2X ideal
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrail rail 0 {{2*vdd}}

* zero, then sampling with the series switch closed
Vphz phz_s 0 PWL(0 {{vdd}} {zero_end}n {{vdd}} {zero_edge}n 0)
Rphz phz_s phz 500
Vphser phser_s 0 PWL(0 {{vdd}} 1n {{vdd}})
Rphser phser_s phser 500
Vserh serh_s 0 PWL(0 {{2*vdd}} 1n {{2*vdd}})
Rserh serh_s serh 500
Vserb serb_s 0 PWL(0 0 1n 0)
Rserb serb_s serb 500

* hold step and trim together, then evaluation
Vtrimen trimen_s 0 PWL(0 0 1n 0)
Rtrimen trimen_s trimen 500
Vclkc clkc_s 0 PWL(0 0 1n 0)
Rclkc clkc_s clkc 200

* trim pins, set by each search
Vt4 t4_s 0 0
Rt4 t4_s trim4 1k
Vt3 t3_s 0 0
Rt3 t3_s trim3 1k
Vt2 t2_s 0 0
Rt2 t2_s trim2 1k
Vt1 t1_s 0 0
Rt1 t1_s trim1 1k
Vt0 t0_s 0 0
Rt0 t0_s trim0 1k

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

* comparator and its load
Xdut inp inn clkc trimen phz phser trim4 trim3 trim2 trim1 trim0 out vdd rail vss comparator
{load}

.control
set num_threads=1
save v(out) v(inp) v(inn)
{control}
quit
.endc
.end
"""

# Both sides fall by VIN/2 at hold, where the last bit cycles of a conversion of VIN leave them,
# so the top plates reach the bit-cycle common mode after either sample. Sampling keeps a step
# cap of 0.2 ns, because larger steps there moved the offset by 0.05 mV through the charge that
# integration leaves on the floating top plates. Search runs keep 0.4 ns, because steps of up to
# 2 ns in evaluation let a latch resolving slowly near the flip drive a Newton step to NaN.
_SEARCH = """\
* search {label}
{setup}
{span}
let k = 0
while k < {steps}
let mid = (lo + hi) / 2
let half_p = mid / 2
let half_n = -mid / 2
alter @vdp[pwl] = {plate_p}
alter @vdn[pwl] = {plate_n}
tran {step} {stop}n
meas tran decision find v(out) at={decide}n
meas tran vheld_p find v(inp) at={held}n
meas tran vheld_n find v(inn) at={held}n
let vheld = vheld_p - vheld_n
echo RESULT search {label} $&mid $&decision $&vheld
if decision > {threshold}
let hi = mid
else
let lo = mid
end
let k = k + 1
end
"""

# A step run needs only the held difference after the isolation switches have closed, so it
# stops at CLKC; its time steps up to there are those of a search run.
_STEP = """\
* step {label}
{setup}
alter @vdp[pwl] = [ 0 0 1n 0 ]
alter @vdn[pwl] = [ 0 0 1n 0 ]
tran {step} {stop}n
meas tran vheld_p find v(inp) at={held}n
meas tran vheld_n find v(inn) at={held}n
let vheld = vheld_p - vheld_n
echo RESULT step {label} $&vheld
"""

# A start run goes once up to the restart time of its searches, and every node is kept
_START = """\
* start {label}
{setup}
alter @vdp[pwl] = [ 0 0 1n 0 ]
alter @vdn[pwl] = [ 0 0 1n 0 ]
tran {step} {stop}n
write {raw} all
"""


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


def _level(value):
    return f"{value:.6g}"


def timing(sample, decision=1):
    """Event times in ns of a run after a sample at this multiple of VDD that reads this decision.

    "steps" holds the time of each DAC step, the hold step first, "evaluations" the rise of CLKC
    that follows each, and "test" the step of the test difference before the last evaluation.
    """
    series = SAMPLE_START + SAMPLE_NS[sample]
    hold = series + HOLD_AFTER
    evaluations = [hold + EVALUATE_AFTER + CLOCK_NS * index for index in range(decision)]
    steps = [evaluation - EVALUATE_AFTER for evaluation in evaluations]
    evaluate = evaluations[-1]
    decide = evaluate + DECIDE_AFTER - EVALUATE_AFTER
    test = evaluate - TEST_BEFORE
    return {"restart": test - RESTART_BEFORE, "series": series, "hold": hold, "steps": steps, "test": test,
            "evaluations": evaluations, "held": evaluate - 1, "evaluate": evaluate, "decide": decide,
            "stop": decide + 1}


def _shifted(points, start):
    """Points of a waveform from start on, with start as the new zero."""
    if start <= 0:
        return list(points)
    level = points[0][1]
    for (earlier, low), (later, high) in zip(points, points[1:]):
        if later <= start:
            level = high
        elif earlier < start:
            level = low + (high - low) * (start - earlier) / (later - earlier)
    shifted = [(0, level)] + [(time - start, value) for time, value in points if time > start]
    return shifted if len(shifted) > 1 else shifted + [(1, level)]


def _pwl(points, start=0):
    return "[ " + " ".join(f"{_level(time)}n {_level(level)}" for time, level in _shifted(points, start)) + " ]"


def lead_residues(decision):
    """Plate difference in LSB before each decision up to this one, 0 before the one that is read."""
    if not 1 <= decision <= DECISIONS:
        raise MeasurementError(f"a conversion has no decision {decision}")
    return list(LEAD_RESIDUES_LSB[len(LEAD_RESIDUES_LSB) - decision + 1:]) + [0]


def _setup(code, sample, vdd, start=0, decision=1):
    """Control lines that set the trim pins, the phases and the bottom plates of one run from start in ns."""
    times = timing(sample, decision)
    series, hold = times["series"], times["hold"]
    vin = sample * vdd
    lines = [f"alter @vt{4 - index}[dc] = {_level(bit * vdd)}" for index, bit in enumerate(trim.code_bits(code))]
    if start:
        lines.append(f"alter @vphz[pwl] = {_pwl([(0, vdd), (ZERO_END, vdd), (ZERO_END + 0.3, 0)], start)}")

    # evaluate at each bit clock, reset between
    clock = [(0, 0)]
    for evaluation in times["evaluations"]:
        clock += [(evaluation, 0), (evaluation + 0.3, vdd), (evaluation + CLKC_HIGH_NS, vdd),
                  (evaluation + CLKC_HIGH_NS + 0.3, 0)]
    lines += [f"alter @vphser[pwl] = {_pwl([(0, vdd), (series, vdd), (series + 0.3, 0)], start)}",
              f"alter @vserh[pwl] = {_pwl([(0, 2 * vdd), (series + 1, 2 * vdd), (series + 1.3, 0)], start)}",
              f"alter @vserb[pwl] = {_pwl([(0, 0), (series + 1, 0), (series + 1.3, 2 * vdd)], start)}",
              f"alter @vtrimen[pwl] = {_pwl([(0, 0), (hold, 0), (hold + 0.3, vdd)], start)}",
              f"alter @vclkc[pwl] = {_pwl(clock[:-2], start)}"]

    # sample, hold, then step by the residues in turn
    lsb = 2 * vdd / 256
    plates = {"bp": (vdd, vdd - vin / 2, 1), "bn": (vin, vin / 2, -1)}
    for source, (level, held, sign) in plates.items():
        points = [(0, 0), (SAMPLE_START, 0), (SAMPLE_START + 1, level)]
        for step, residue in zip(times["steps"], lead_residues(decision)):
            points += [(step, points[-1][1]), (step + 1, held + sign * residue * lsb / 2)]
        lines.append(f"alter @v{source}[pwl] = {_pwl(points, start)}")
    return "\n".join(lines)


def _check_order(searches):
    seen = set()
    for search in searches:
        if not search.label.isalnum():
            raise MeasurementError(f"search label {search.label!r} is not a plain word")
        if search.label in seen:
            raise MeasurementError(f"search {search.label} given twice")
        if search.centre is not None and search.centre not in seen:
            raise MeasurementError(f"search {search.label} is centred on {search.centre}, which does not run before it")
        if search.sample not in SAMPLE_NS:
            raise MeasurementError(f"search {search.label} samples {search.sample} VDD, which has no sampling time")
        if not 1 <= search.decision <= DECISIONS:
            raise MeasurementError(f"search {search.label} reads decision {search.decision}, which no conversion has")
        if not search.spans:
            raise MeasurementError(f"search {search.label} has no span")
        seen.add(search.label)


def start_name(search):
    """Name of the state that a search's runs start from: one for each trim code, sample and decision."""
    name = f"code{search.code}_vin{search.sample:g}"
    return name if search.decision == 1 else f"{name}_decision{search.decision}"


def start_deck(header_path, netlist_path, vdd, searches, step=True):
    """Return a deck that runs zero and sampling up to each search's restart time, and the step runs."""
    control, done = [], set()
    for search in searches:
        name = start_name(search)
        if name in done:
            continue
        done.add(name)
        control.append(_START.format(label=name, setup=_setup(search.code, search.sample, vdd, decision=search.decision),
                                     step=TIME_STEP if search.decision == 1 else LEAD_STEP,
                                     stop=timing(search.sample, search.decision)["restart"], raw=f"{name}.raw"))
    if step:
        times = timing(SAMPLES["low"])
        for code in STEP_CODES:
            control.append(_STEP.format(label=code, setup=_setup(code, SAMPLES["low"], vdd), step=SEARCH_STEP,
                                        stop=times["evaluate"], held=times["held"]))
    return _BENCH.format(header=header_path, netlist=netlist_path, dac=_dac_lines(), load=load_lines("{vdd}"),
                         zero_end=ZERO_END, zero_edge=ZERO_END + 0.3, control="save all\n" + "".join(control))


def driven_nodes():
    """Nodes that a voltage source of the bench sets, which take no initial level."""
    nodes = {"0"}
    for line in _BENCH.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][:1].upper() == "V":
            nodes.update(field.lower() for field in fields[1:3])
    return nodes


def read_state(path):
    """Return {node: level} of every circuit node at the last point of a start run.

    The models' internal nodes and the nodes that sources set are left out.
    """
    try:
        waves = rawfile.read(path)
    except (OSError, rawfile.RawError) as error:
        raise MeasurementError(f"no state to start from: {error}") from None
    driven = driven_nodes()
    state = {}
    for name, values in waves.items():
        if not (name.startswith("v(") and name.endswith(")")) or not len(values):
            continue
        node = name[2:-1]
        if "#" in node or node in driven:
            continue
        if not math.isfinite(values[-1]):
            raise MeasurementError(f"node {node} ends its start run at {values[-1]}")
        state[node] = float(values[-1])
    if not {"inp", "inn"} <= set(state):
        raise MeasurementError(f"{path}: the start run kept no top plate")
    return state


def _initial(state):
    """.ic lines that set every node of a state."""
    items = [f"v({node})={level:.10g}" for node, level in sorted(state.items())]
    rows = [" ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    return ".ic " + "\n+ ".join(rows)


def search_deck(header_path, netlist_path, vdd, search, span, centre_v, state, step=SEARCH_STEP):
    """Return a deck that bisects one search over one span, starting from its state."""
    times = timing(search.sample, search.decision)
    start = times["restart"]
    span_v, steps = span
    test = times["test"]
    plate = f"[ 0 0 {_level(test - start)}n 0 {_level(test + 1 - start)}n $&{{}} ]"
    bisect = _SEARCH.format(label=search.label, setup=_setup(search.code, search.sample, vdd, start, search.decision),
                            span=f"let lo = {centre_v - span_v:.9g}\nlet hi = {centre_v + span_v:.9g}", steps=steps,
                            plate_p=plate.format("half_p"), plate_n=plate.format("half_n"), step=step,
                            stop=_level(times["stop"] - start), decide=_level(times["decide"] - start),
                            held=_level(times["held"] - start), threshold=0.5 * vdd)
    load = "\n".join(line for line in load_lines("{vdd}").splitlines() if not line.startswith(".ic"))
    return _BENCH.format(header=header_path, netlist=netlist_path, dac=_dac_lines(), load=f"{load}\n{_initial(state)}",
                         zero_end=ZERO_END, zero_edge=ZERO_END + 0.3, control=bisect)


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"garbled result line: {line!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"non-finite value in result line: {line!r}")
    return value


def parse_results(log):
    """Return the RESULT records of an ngspice log.

    A search run gives ("search", label, drive difference, decision level, held difference) and
    a step run ("step", code, held difference).
    """
    records = []
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) == 6 and fields[1] == "search":
            records.append(("search", fields[2], *(_number(text, line) for text in fields[3:])))
        elif len(fields) == 4 and fields[1] == "step":
            try:
                code = int(fields[2])
            except ValueError:
                raise MeasurementError(f"garbled result line: {line!r}") from None
            records.append(("step", code, _number(fields[3], line)))
        else:
            raise MeasurementError(f"garbled result line: {line!r}")
    return records


def flip_point(runs, vdd):
    """Return the difference at which the decision flips.

    runs holds (decision level, difference) for every run of one search. The flip lies between
    the largest difference that read 0 and the smallest that read 1.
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


def plate_gain(runs):
    """Return the least-squares slope of the held input difference over the plate difference."""
    count = len(runs)
    mean_drive = sum(drive for drive, _ in runs) / count
    mean_held = sum(held for _, held in runs) / count
    spread = sum((drive - mean_drive) ** 2 for drive, _ in runs)
    if spread == 0:
        raise MeasurementError("every run of a search drove the same difference")
    return sum((drive - mean_drive) * (held - mean_held) for drive, held in runs) / spread


def search_flip(records, vdd, search, chosen=None):
    """Return (offset in mV, flip in V of plate difference) of one search from parsed records."""
    chosen = chosen or {}
    steps = search.spans[chosen.get(search.label, 0)][1]
    rows = [record for record in records if record[0] == "search" and record[1] == search.label]
    if len(rows) != steps:
        raise MeasurementError(f"search {search.label} gave {len(rows)} of {steps} runs")
    gain = plate_gain([(row[2], row[4]) for row in rows])
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise MeasurementError(f"plate-to-input gain {gain:.4f} of search {search.label} is implausible")
    try:
        flip = flip_point([(row[3], row[2]) for row in rows], vdd)
    except OutsideSpan as error:
        raise SearchOutsideSpan(search.label, str(error)) from None
    return 1e3 * gain * flip, flip


def trim_step(records):
    """Return the trim step in mV from the two step runs of parsed records."""
    held = {}
    for code in STEP_CODES:
        rows = [record for record in records if record[0] == "step" and record[1] == code]
        if len(rows) != 1:
            raise MeasurementError(f"trim step run at code {code} gave {len(rows)} results")
        held[code] = rows[0][2]
    span = trim.code_steps(STEP_CODES[0]) - trim.code_steps(STEP_CODES[1])
    step_mv = 1e3 * (held[STEP_CODES[0]] - held[STEP_CODES[1]]) / span
    if not step_mv > 0:
        raise MeasurementError(f"trim step is not positive: {step_mv} mV")
    return step_mv


def summarize(records, vdd, searches, chosen=None, step=True):
    """Return (offset in mV by search label, trim step in mV or None) from parsed records.

    The flip point is taken in the bottom-plate difference and scaled by the plate-to-input gain
    of its own search. Charge that a sample leaves on a top plate then counts as offset, where
    reading the flip from the plates themselves would hide it. The trim code's own shift is a
    constant in the held difference, so it stays out of the gain and counts as trim.
    """
    offsets = {search.label: search_flip(records, vdd, search, chosen)[0] for search in searches}
    return offsets, trim_step(records) if step else None


def stalled(path):
    """Whether an ngspice log stopped on a time step that fell too small."""
    try:
        with open(path) as handle:
            return "timestep too small" in handle.read().lower()
    except OSError:
        return False


def _bisect_deck(workdir, label, header_text, note, log, build):
    """Run a search deck, and once more at the start runs' step cap when ngspice stalled in it.

    Near the flip the latch can resolve slowly enough that a Newton step at the search runs' cap
    goes astray (seed 16 at fast_hot, 7.5 ns into evaluation); with the finer cap of the start
    runs the same search goes through.
    """
    try:
        return ngspice.run_deck(workdir, label, header_text, lambda header_path: build(header_path, SEARCH_STEP),
                                note=note, log=log)
    except ngspice.SimulationError as error:
        if not stalled(os.path.join(workdir, f"{label}.log")):
            raise MeasurementError(str(error)) from None
        log(f"{label}: the time step fell too small at a {SEARCH_STEP} cap, so the search runs again at {TIME_STEP}")
    try:
        return ngspice.run_deck(workdir, f"{label}_fine", header_text,
                                lambda header_path: build(header_path, TIME_STEP), note=note, log=log)
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None


def run(header_text, netlist_path, workdir, name, searches, step=True, log=print):
    """Run the searches and return (offsets in mV by label, step in mV or None).

    One deck runs zero and sampling for every search and the step runs, and each search then
    bisects in a deck of its own from the state it left. A search whose flip lies outside its
    span runs again over its next span, and a miss on its last span is an error. A search
    centred on another takes that one's flip as a number.
    """
    if not os.path.isfile(netlist_path):
        raise MeasurementError(f"missing netlist {netlist_path}")
    _check_order(searches)
    vdd = ngspice.header_vdd(header_text)
    netlist = os.path.abspath(netlist_path)

    # run zero and sampling once for each code and sample
    starts = list(dict.fromkeys(start_name(search) for search in searches))
    try:
        output = ngspice.run_deck(workdir, name, header_text,
                                  lambda header_path: start_deck(header_path, netlist, vdd, searches, step),
                                  note=f", zero and sampling for {', '.join(starts)}" + (", trim step" if step else ""),
                                  log=log)
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    step_mv = trim_step(parse_results(output)) if step else None
    states = {start: read_state(os.path.join(workdir, f"{start}.raw")) for start in starts}

    # bisect each search from its state, widening its span on a miss
    offsets, flips = {}, {}
    for search in searches:
        centre_v = flips[search.centre] if search.centre is not None else 0.0
        for index, span in enumerate(search.spans):
            label = f"{name}_{search.label}" + (f"_span{index + 1}" if index else "")
            note = (f", {search.label} code {search.code} after {search.sample:g} VDD +-{span[0] * 1e3:g} mV "
                    f"in {span[1]} runs")
            output = _bisect_deck(workdir, label, header_text, note, log,
                                  lambda header_path, step: search_deck(header_path, netlist, vdd, search, span,
                                                                        centre_v, states[start_name(search)], step))
            try:
                offsets[search.label], flips[search.label] = search_flip(parse_results(output), vdd, search,
                                                                         {search.label: index})
                break
            except SearchOutsideSpan as error:
                if index == len(search.spans) - 1:
                    raise
                log(f"{label}: {error}, searching again over its next span")
    return offsets, step_mv


def measure(header_text, netlist_path, workdir, name, searches=(0,), step=True, log=print, spans=UNTRIMMED_SPANS):
    """Return (offsets in mV by code, step in mV) after a sample at 0, one search at each code."""
    plan = [Search(f"code{code}", code, SAMPLES["low"], tuple(spans)) for code in searches]
    offsets, step_mv = run(header_text, netlist_path, workdir, name, plan, step, log)
    return {code: offsets[f"code{code}"] for code in searches}, step_mv


def sampled_searches(code):
    """The searches after a sample at 0 and at 2 VDD, both at one trim code, and the last decision
    of a conversion after the sample at 0."""
    return [Search("low", code, SAMPLES["low"], TRIMMED_SPANS),
            Search("high", code, SAMPLES["high"], SHIFT_SPANS, centre="low"),
            Search("last", code, SAMPLES["low"], LAST_SPANS, centre="low", decision=DECISIONS)]


def shift(offsets):
    """Return the signed offset shift in mV, after the high sample minus after the low one."""
    try:
        return offsets["high"] - offsets["low"]
    except KeyError as missing:
        raise MeasurementError(f"no offset after the {missing.args[0]} sample") from None


def shift_figure(offsets):
    """Return the shift as the row judges it, by magnitude."""
    return abs(shift(offsets))


def typical_search(typical_text, netlist_path, workdir, folder, spans=UNTRIMMED_SPANS, log=print):
    """Return (untrimmed offset in mV, step in mV) at typical, from folder when a run of the same
    sample, netlist and measurement has stored them, else measured and stored there.

    Every corner of a sample sets its trim code at typical, so the corners of one sample share
    this search.
    """
    with open(netlist_path) as handle:
        netlist = handle.read()
    sources = []
    for module in (__file__, trim.__file__):
        with open(module) as handle:
            sources.append(handle.read())
    name = cache.key(cache.header_part(typical_text), netlist, *sources, repr(tuple(spans)))

    def search():
        offsets, step_mv = measure(typical_text, netlist_path, workdir, "typical", searches=(0,), log=log, spans=spans)
        return {"offset_mv": offsets[0], "step_mv": step_mv}

    (offset_mv, step_mv), reused = cache.shared_numbers(folder, name, search, ("offset_mv", "step_mv"))
    if reused:
        log(f"typical search taken from {os.path.join(folder, name)}.json: {offset_mv:.4f} mV, step {step_mv:.4f} mV")
    return offset_mv, step_mv
