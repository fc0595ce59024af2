"""DAC plate weights from ngspice and the capacitors behind them."""

import os
import time

from dhasar import model, ngspice, offset

SETTLE = 20e-9
START = 60e-9
EDGE = "0.2n"
TIME_STEP = "1n"
DRIVE_OHMS = 200

UNIT_SIDE = "4u"
TEST_CHARGE = 1e-14
NODES = {"t1": "v(t1)", "t2": "v(t2)", "b1": "v(xdac.b1)", "b2": "v(xdac.b2)"}

# Balanced groups: MSB-array plates and main-array plates of the same total size, which leave
# their hold levels in opposite directions. Stepped together they barely move T, so their
# difference is read free of the top plate's nonlinear capacitance. A single 4 Cu step moves T
# by 0.2 V, over which that capacitance bends enough to misread a4 against m2, m1 and mt by 2 %
# of a unit at slow_cold. Only the 1 Cu plates m1 and a1 are read from their own steps.
BALANCED = (((9,), (5,)), ((8,), (5,)), ((9, 8), (6,)), ((10,), (6,)), ((10, 9, 8), (7,)), ((11,), (7,)))

# Each DAC holds its hold-phase levels while one plate at a time steps away and back.
# DAC1 holds its MSB array low and the rest high, DAC2 the complement.
_BENCH = """\
* DAC plate weights
.include {header}
.include {netlist}

* supplies
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vvdd2x vdd2x 0 {{2*vdd}}

* phases: zero until 20 ns, reference gates closed, sample gates and series switch open
Vin vin_s 0 {{vdd}}
Rin vin_s vin 5k
Vphz phz_s 0 PWL(0 {{vdd}} 20n {{vdd}} 20.2n 0)
Rphz phz_s phz {ohms}
Rphc vdd phc {ohms}
Rphs vss phs_h {ohms}
Rphsb vdd2x phsb_h {ohms}
Rphch vdd2x phc_h {ohms}
Rphser vss phser_h {ohms}
Rphserb vdd2x phserb_h {ohms}

* plate drives, a drive of 0 puts its plate at VDD
{drives}

Xdac vin t1 t2 phz phc phs_h phsb_h phc_h phser_h phserb_h
+ {dac1_pins}
+ {dac2_pins}
+ vdd vdd2x vss dac_array

* comparator in reset with its isolation switches closed, as in the bit cycles, T2 on INP
Xdut t2 t1 vss vdd phz vss vss vss vss vss vss out vdd vdd2x vss comparator
{load}

* a unit alone, charged by a known charge
Iunit 0 nunit PULSE(0 1u 1n 1p 1p 10n 1)
Xunit nunit vss cap_cmim w={unit} l={unit}
Runit nunit vss 1e12

.control
set num_threads=1
save v(t1) v(t2) v(xdac.b1) v(xdac.b2) v(nunit)
tran {step} {stop}
{measures}
quit
.endc
.end
"""


class WeightError(RuntimeError):
    pass


def hold_level(dac, bit):
    """Plate level in hold: DAC1 has its MSB array (bits 11 to 8) low, DAC2 is the complement."""
    high = bit < 8
    return high if dac == 1 else not high


def toggle_time(event):
    """Time at which a plate (event 0 to 11) or a balanced group (12 on) steps away; back SETTLE later."""
    return START + event * 2 * SETTLE


def single_event(bit):
    return 11 - bit


def group_event(index):
    return 12 + index


def stop_time():
    return toggle_time(group_event(len(BALANCED) - 1)) + 2 * SETTLE


def _drive(dac, bit):
    """PWL drive of one plate: low until 25 ns, then its hold level, stepping away and back for each event."""
    def level(high):
        return "0" if high else "{vdd}"

    hold = hold_level(dac, bit)
    events = [single_event(bit)] + [group_event(index) for index, (up, down) in enumerate(BALANCED)
                                     if bit in up + down]
    points = [(0, False), (25, False), (25.2, hold)]
    for event in sorted(events):
        away = toggle_time(event) * 1e9
        back = away + SETTLE * 1e9
        points += [(away, hold), (away + 0.2, not hold), (back, not hold), (back + 0.2, hold)]
    pwl = " ".join(f"{time:g}n {level(high)}" for time, high in points)
    return (f"Vp{dac}b{bit} p{dac}s{bit} 0 PWL({pwl})\n"
            f"Rp{dac}b{bit} p{dac}s{bit} p{dac}b{bit} {DRIVE_OHMS}")


def _label(event):
    return str(11 - event) if event < 12 else f"group{event - 12}"


def _measures():
    lines = []
    for event in range(group_event(len(BALANCED))):
        away = toggle_time(event)
        for label, at in (("before", away - 1e-9), ("away", away + SETTLE - 2e-9), ("back", away + 2 * SETTLE - 2e-9)):
            for node, vector in NODES.items():
                name = f"{node}_{label}_{_label(event)}"
                lines.append(f"meas tran {name} find {vector} at={at * 1e9:.1f}n")
                lines.append(f"echo RESULT {name} $&{name}")
    lines.append("meas tran unit_charged find v(nunit) at=15n")
    lines.append("echo RESULT unit_charged $&unit_charged")
    return "\n".join(lines)


def build_deck(header_path, netlist_path):
    drives = "\n".join(_drive(dac, bit) for dac in (1, 2) for bit in range(11, -1, -1))
    pins = {dac: " ".join(f"p{dac}b{bit}" for bit in range(11, -1, -1)) for dac in (1, 2)}
    return _BENCH.format(header=header_path, netlist=netlist_path, ohms=DRIVE_OHMS, drives=drives,
                         dac1_pins=pins[1], dac2_pins=pins[2], unit=UNIT_SIDE,
                         load=offset.load_lines("{vdd}"), step=TIME_STEP, stop=f"{stop_time() * 1e9:.1f}n", measures=_measures())


def parse_results(log):
    """Return the RESULT values of an ngspice log by name."""
    try:
        return ngspice.named_results(log)
    except ngspice.SimulationError as error:
        raise WeightError(str(error)) from None


def _step(values, node, label, sign, vdd):
    try:
        before, away, back = (values[f"{node}_{edge}_{label}"] for edge in ("before", "away", "back"))
    except KeyError as missing:
        raise WeightError(f"no result {missing.args[0]}") from None
    return sign * (2 * away - before - back) / 2 / vdd


def node_steps(values, vdd):
    """Return each node's step over VDD for each plate's own step, by DAC and bit.

    The step away and the step back are averaged, so a slow leak adds nothing. A plate that
    leaves its hold level low steps up, so its steps count positive.
    """
    steps = {}
    for dac in (1, 2):
        for node in (f"t{dac}", f"b{dac}"):
            steps[node] = [_step(values, node, str(bit), -1.0 if hold_level(dac, bit) else 1.0, vdd)
                           for bit in range(12)]
    return steps


def group_differences(values, vdd):
    """Return, by DAC, the weight of each balanced group's MSB-array plates less its main-array plates."""
    differences = {}
    for dac in (1, 2):
        differences[dac] = [_step(values, f"t{dac}", f"group{index}", -1.0 if hold_level(dac, up[0]) else 1.0, vdd)
                            for index, (up, _) in enumerate(BALANCED)]
    return differences


def plate_weights(steps, differences):
    """Return each DAC's weights at T by bit.

    The plates on B step T by a few tens of mV and keep their own steps. m1 and a1 keep the mean
    of their own steps, in which the nonlinear part cancels to first order, and take their
    difference from their group. Each later group then adds one unknown plate: mt from a1, a2
    from m1 and mt, m2 from a2, a4 from m2, m1 and mt, and m4 from a4.
    """
    weights = {}
    for dac in (1, 2):
        own = steps[f"t{dac}"]
        for bit, weight in enumerate(own):
            if not weight > 0:
                raise WeightError(f"DAC{dac} bit {bit} moved T the wrong way: {weight:.6g}")
        found = list(own)
        known = set(range(model.BRIDGE_BITS))
        for index, (up, down) in enumerate(BALANCED):
            difference = differences[dac][index]
            unknown = [bit for bit in up + down if bit not in known]
            if index == 0:
                mean = (own[up[0]] + own[down[0]]) / 2
                found[up[0]], found[down[0]] = mean + difference / 2, mean - difference / 2
            elif len(unknown) == 1:
                # difference = sum of up - sum of down, solved for the one unknown plate
                plate = unknown[0]
                side = 1.0 if plate in up else -1.0
                found[plate] = side * (difference - sum(found[bit] for bit in up if bit != plate)
                                       + sum(found[bit] for bit in down if bit != plate))
            else:
                raise WeightError(f"balanced group {index} leaves {len(unknown)} plates unknown")
            known.update(up + down)
        if known != set(range(len(model.PLATE_UNITS))):
            raise WeightError("the balanced groups leave a plate on T unread")
        weights[dac] = found
    return weights


def fit_capacitors(top_weights, top_steps, bridge_steps, unit):
    """Return the capacitors of one DAC from the steps of T and B.

    With C_T and C_B the totals on T and B and D = C_T * C_B - Cc^2, a plate C_i on T moves T by
    C_i * C_B / D and B by C_i * Cc / D, and a plate S_j on B moves T by S_j * Cc / D and B by
    S_j * C_T / D. The ratios of the plates' own steps give C_B / Cc and C_T / Cc, the weights
    give each plate, and the units on T, which average to the measured unit, give the scale.
    """
    on_bridge = range(model.BRIDGE_BITS)
    on_top = range(model.BRIDGE_BITS, len(model.PLATE_UNITS))
    bridge_over_coupling = sum(top_steps[bit] for bit in on_top) / sum(bridge_steps[bit] for bit in on_top)
    top_over_coupling = sum(bridge_steps[bit] for bit in on_bridge) / sum(top_steps[bit] for bit in on_bridge)
    spread = bridge_over_coupling * top_over_coupling - 1
    if not spread > 0:
        raise WeightError("the steps of T and B leave no positive determinant")

    units_on_top = sum(model.PLATE_UNITS[bit] for bit in on_top)
    coupling = units_on_top * unit * bridge_over_coupling / (spread * sum(top_weights[bit] for bit in on_top))
    plates = [top_weights[bit] * coupling * spread * (1 if bit in on_bridge else 1 / bridge_over_coupling)
              for bit in range(len(model.PLATE_UNITS))]
    bridge_parasitic = bridge_over_coupling * coupling - sum(plates[bit] for bit in on_bridge) - coupling
    top_parasitic = top_over_coupling * coupling - sum(plates[bit] for bit in on_top) - coupling
    if bridge_parasitic < 0 or top_parasitic < 0:
        raise WeightError(f"parasitics came out negative: Cp {top_parasitic:.4g} F, Cb {bridge_parasitic:.4g} F")
    return {"plates": plates, "cc": coupling, "cp": top_parasitic, "cb": bridge_parasitic}


def check_mismatch(weights, unit_spread=2e-4):
    """Refuse a sample whose 1 Cu plates are all alike: the kit's mismatch did not reach them."""
    singles = [weights[dac][bit] for dac in (1, 2) for bit, units in enumerate(model.PLATE_UNITS)
               if units == 1 and bit >= model.BRIDGE_BITS]
    spread = (max(singles) - min(singles)) / (sum(singles) / len(singles))
    if spread < unit_spread:
        raise WeightError(f"the 1 Cu plates differ by only {spread:.2e} of their mean, so the sample has no mismatch")
    return spread


def measure(header_text, netlist_path, workdir, name="weights", mismatch=True, log=print):
    """Run the deck on one header and return (model capacitors by DAC, weights by DAC, unit spread)."""
    if not os.path.isfile(netlist_path):
        raise WeightError(f"missing netlist {netlist_path}")
    vdd = ngspice.header_vdd(header_text)
    try:
        output = ngspice.run_deck(workdir, name, header_text,
                                  lambda header_path: build_deck(header_path, os.path.abspath(netlist_path)), log=log)
    except ngspice.SimulationError as error:
        raise WeightError(str(error)) from None

    # turn steps into capacitors
    values = parse_results(output)
    steps = node_steps(values, vdd)
    weights = plate_weights(steps, group_differences(values, vdd))
    spread = check_mismatch(weights) if mismatch else None
    if "unit_charged" not in values or not values["unit_charged"] > 0:
        raise WeightError("no charged voltage of the lone unit")
    unit = TEST_CHARGE / values["unit_charged"]
    capacitors = {dac: fit_capacitors(weights[dac], steps[f"t{dac}"], steps[f"b{dac}"], unit) for dac in (1, 2)}
    return capacitors, weights, spread
