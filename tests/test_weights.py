# DAC weight fit tests
import pytest

from dhasar import model, weights

UNIT = 25e-15


def network(plates, coupling, top_parasitic, bridge_parasitic):
    """Steps of T and B over VDD for each plate, from the node equations."""
    bridge_bits = range(model.BRIDGE_BITS)
    top_total = sum(value for bit, value in enumerate(plates) if bit not in bridge_bits) + top_parasitic + coupling
    bridge_total = sum(plates[bit] for bit in bridge_bits) + bridge_parasitic + coupling
    determinant = top_total * bridge_total - coupling ** 2
    top_steps, bridge_steps = [], []
    for bit, value in enumerate(plates):
        if bit in bridge_bits:
            top_steps.append(value * coupling / determinant)
            bridge_steps.append(value * top_total / determinant)
        else:
            top_steps.append(value * bridge_total / determinant)
            bridge_steps.append(value * coupling / determinant)
    return top_steps, bridge_steps


def uneven_plates():
    # units on T average to exactly UNIT, with uneven plates both ways
    plates = [units * UNIT for units in model.PLATE_UNITS]
    plates[5] *= 1.01
    plates[8] *= 0.99
    plates[4] *= 1.02
    plates[0] *= 0.97
    return plates


def test_fit_recovers_the_network():
    print("fit: a network with uneven plates comes back")
    plates = uneven_plates()
    top_steps, bridge_steps = network(plates, 27e-15, 150e-15, 8e-15)
    found = weights.fit_capacitors(top_steps, top_steps, bridge_steps, UNIT)
    assert found["cc"] == pytest.approx(27e-15, rel=1e-9)
    assert found["cp"] == pytest.approx(150e-15, rel=1e-9)
    assert found["cb"] == pytest.approx(8e-15, rel=1e-9)
    for bit, value in enumerate(plates):
        assert found["plates"][bit] == pytest.approx(value, rel=1e-9)


def test_fit_tells_top_from_bridge_parasitic():
    print("fit: moving parasitic from T to B changes the answer")
    plates = [units * UNIT for units in model.PLATE_UNITS]
    first_steps = network(plates, 27e-15, 150e-15, 8e-15)
    second_steps = network(plates, 27e-15, 100e-15, 20e-15)
    first = weights.fit_capacitors(first_steps[0], *first_steps, UNIT)
    second = weights.fit_capacitors(second_steps[0], *second_steps, UNIT)
    assert first["cp"] == pytest.approx(150e-15, rel=1e-9) and second["cp"] == pytest.approx(100e-15, rel=1e-9)
    assert second["cb"] == pytest.approx(20e-15, rel=1e-9)


def test_fit_refuses_a_negative_parasitic():
    print("fit: steps that need a negative parasitic fail")
    plates = [units * UNIT for units in model.PLATE_UNITS]
    top_steps, bridge_steps = network(plates, 27e-15, 150e-15, 8e-15)
    bridge_steps = [step * 3 if bit >= model.BRIDGE_BITS else step for bit, step in enumerate(bridge_steps)]
    with pytest.raises(weights.WeightError):
        weights.fit_capacitors(top_steps, top_steps, bridge_steps, UNIT)


def results(before, away, back):
    values = {}
    labels = [(str(bit), bit) for bit in range(12)] + [(f"group{index}", up[0])
                                                        for index, (up, _) in enumerate(weights.BALANCED)]
    for label, bit in labels:
        for dac in (1, 2):
            for node in (f"t{dac}", f"b{dac}"):
                sign = -1 if weights.hold_level(dac, bit) else 1
                values[f"{node}_before_{label}"] = before
                values[f"{node}_away_{label}"] = before + sign * away + (back - before) / 2
                values[f"{node}_back_{label}"] = back
    return values


def test_steps_cancel_a_leak_and_follow_the_hold_level():
    print("steps: a plate stepping down counts positive, a linear leak cancels")
    steps = weights.node_steps(results(0.5, 0.012, 0.5 + 0.0004), 1.2)
    for node in ("t1", "t2", "b1", "b2"):
        for step in steps[node]:
            assert step == pytest.approx(0.012 / 1.2)


def test_steps_need_every_result():
    print("steps: a missing result fails")
    values = results(0.5, 0.012, 0.5)
    del values["t2_back_7"]
    with pytest.raises(weights.WeightError, match="t2_back_7"):
        weights.node_steps(values, 1.2)


def test_weight_the_wrong_way_fails():
    print("weights: a plate that moves T the wrong way fails")
    values = results(0.5, 0.012, 0.5)
    steps = weights.node_steps(values, 1.2)
    steps["t2"][3] = -steps["t2"][3]
    with pytest.raises(weights.WeightError, match="DAC2 bit 3"):
        weights.plate_weights(steps, weights.group_differences(values, 1.2))


def test_groups_take_out_the_bend_of_the_top_plate():
    print("groups: steps that read 1 % low upward and high downward, and 2 % off on 4 Cu, give the true weights")
    true = [units * 0.011 for units in model.PLATE_UNITS]
    true[11] *= 1.004
    true[7] *= 0.995
    true[5] *= 0.997
    steps, differences = {}, {}
    for dac in (1, 2):
        steps[f"t{dac}"] = [weight * (1.01 if weights.hold_level(dac, bit) else 0.99)
                            * (1.02 if model.PLATE_UNITS[bit] == 4 else 1.0) if bit >= model.BRIDGE_BITS
                            else weight for bit, weight in enumerate(true)]
        differences[dac] = [sum(true[bit] for bit in up) - sum(true[bit] for bit in down)
                            for up, down in weights.BALANCED]
    found = weights.plate_weights(steps, differences)
    for dac in (1, 2):
        for bit in range(12):
            tolerance = 2e-4 if bit >= model.BRIDGE_BITS else 1e-12
            assert found[dac][bit] == pytest.approx(true[bit], rel=tolerance)

    # the own steps alone would put a4 2 % of a unit off m2, m1 and mt
    own = steps["t1"]
    assert (own[7] - own[10] - own[9] - own[8]) / true[5] == pytest.approx(
        (true[7] * 1.01 * 1.02 - (true[10] + true[9] + true[8]) * 0.99) / true[5], rel=1e-9)


def test_groups_read_every_plate_on_top():
    print("groups: every plate on T is read once its group comes")
    up_and_down = {bit for up, down in weights.BALANCED for bit in up + down}
    assert up_and_down == set(range(model.BRIDGE_BITS, len(model.PLATE_UNITS)))
    for up, down in weights.BALANCED:
        assert sum(model.PLATE_UNITS[bit] for bit in up) == sum(model.PLATE_UNITS[bit] for bit in down)


def test_mismatch_check():
    print("mismatch: equal 1 Cu plates fail, uneven ones pass")
    equal = {dac: [units * 0.01 for units in model.PLATE_UNITS] for dac in (1, 2)}
    with pytest.raises(weights.WeightError, match="no mismatch"):
        weights.check_mismatch(equal)
    uneven = {dac: list(equal[dac]) for dac in (1, 2)}
    uneven[2][9] *= 1.003
    assert weights.check_mismatch(uneven) == pytest.approx(0.003, rel=0.01)


def test_parse_results():
    print("parse: garbled, repeated and non-finite lines fail")
    assert weights.parse_results("RESULT t1_before_0 0.5\nother\n") == {"t1_before_0": 0.5}
    for log in ("RESULT t1_before_0\n", "RESULT t1_before_0 abc\n", "RESULT t1_before_0 nan\n",
                "RESULT t1_before_0 0.5\nRESULT t1_before_0 0.5\n"):
        with pytest.raises(weights.WeightError):
            weights.parse_results(log)


def test_deck_holds_every_plate_and_probe():
    print("deck: 24 plate drives, the bridge probes and the comparator load")
    deck = weights.build_deck("/h.spice", "/n.spice")
    assert sum(line.startswith(("Vp1b", "Vp2b")) for line in deck.splitlines()) == 24
    assert "v(xdac.b1)" in deck and "v(xdac.b2)" in deck
    assert ".ic v(xdut.q)=0" in deck
