"""Device voltages on the input path"""

import numpy as np
import pytest

from dhasar import stress

SCHEMATIC = ".subckt plate_switch PLATE SB PB PHS_H PHSB_H PHC_H GC VMAX VDD VSS\n"
EXTRACTED = "* dac_array, extracted\n" + "".join(f"X{bit} xp1_{bit}_ref P1B_{bit} VSS VSS sg13_lv_nmos\n"
                                                 for bit in range(12))


# Device list
def test_reference_nodes_of_both_netlists():
    assert stress.reference_node(SCHEMATIC, 11) == "xtop.xdac.xp1_11.ref"
    assert stress.reference_node(EXTRACTED, 11) == "xtop.xdac.xp1_11_ref"


def test_netlist_without_plates_fails():
    with pytest.raises(stress.StressError):
        stress.input_path(".subckt comparator INP INN\n")


def test_input_path_lists_every_plate():
    devices = stress.input_path(EXTRACTED)
    assert len([name for name in devices if name.startswith("xdac.xp1_")]) == 12 * 6
    assert devices["xdac.xp1_3.xni"] == ("lv", ("xtop.xdac.xp1_3_ref", "xtop.p1b_3", "0", "0"))
    assert "v(xtop.xdac.xp1_0_ref)" in stress.vectors(devices)
    assert "v(0)" not in stress.vectors(devices)


# Worst pair
TIME = np.array([0.0, 1e-9, 2e-9, 3e-9])


def test_worst_pair_in_either_order():
    for first, second in (("a", "b"), ("b", "a")):
        waves = {"time": TIME, "v(a)": np.array([0.0, 2.9, 1.0, 0.0]), "v(b)": np.array([0.0, 0.1, 3.1, 0.0]),
                 "v(c)": np.array([0.0, 1.0, 0.0, 0.0])}
        devices = {"xone": ("hv", (first, "0", "0", "0")), "xtwo": ("hv", (second, "0", first, "0")),
                   "xthree": ("lv", ("c", "0", "0", "0"))}
        found = stress.by_class(stress.worst(waves, devices, np.ones_like(TIME, dtype=bool)))
        volts, device, node, other, when = found["hv"]
        assert volts == pytest.approx(3.1)
        assert {node, other} == {"b", "0"}
        assert when == pytest.approx(2e-9)
        assert found["lv"][0] == pytest.approx(1.0)


def test_pair_kinds():
    waves = {"time": TIME, "v(d)": np.array([0.0, 2.0, 0.0, 0.0]), "v(g)": np.array([0.0, 0.0, 1.5, 0.0]),
             "v(w)": np.array([0.0, 0.0, 0.0, 3.0])}
    found = stress.worst(waves, {"xone": ("hv", ("d", "g", "0", "w"))}, np.ones(4, dtype=bool))
    assert found[("hv", "channel")][0] == pytest.approx(2.0)
    assert found[("hv", "gate")][0] == pytest.approx(3.0)
    assert found[("hv", "gate")][2:4] == ("g", "w")
    assert found[("hv", "junction")][0] == pytest.approx(3.0)
    assert [stress.kind(0, 1), stress.kind(0, 2), stress.kind(2, 3), stress.kind(1, 3)] == [
        "gate", "channel", "junction", "gate"]


def test_worst_pair_inside_the_mask_only():
    waves = {"time": TIME, "v(a)": np.array([0.0, 2.9, 1.0, 0.0])}
    found = stress.worst(waves, {"xone": ("hv", ("a", "0", "0", "0"))}, np.array([False, False, True, True]))
    assert found[("hv", "gate")][0] == pytest.approx(1.0)


def test_supply_stands_in_for_vdd():
    waves = {"time": TIME, "v(a)": np.zeros(4)}
    found = stress.worst(waves, {"xone": ("lv", ("a", "a", "vdd", "vdd"))}, np.ones(4, dtype=bool), supply=1.32)
    assert found[("lv", "channel")][0] == pytest.approx(1.32)


@pytest.mark.parametrize("devices, mask", [
    ({"xone": ("hv", ("a", "missing", "0", "0"))}, np.ones(4, dtype=bool)),
    ({"xone": ("thick", ("a", "0", "0", "0"))}, np.ones(4, dtype=bool)),
    ({"xone": ("hv", ("a", "0"))}, np.ones(4, dtype=bool)),
    ({"xone": ("hv", ("a", "0", "0", "0"))}, np.zeros(4, dtype=bool)),
])
def test_unreadable_check_fails(devices, mask):
    with pytest.raises(stress.StressError):
        stress.worst({"time": TIME, "v(a)": np.zeros(4)}, devices, mask)
