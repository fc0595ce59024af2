"""Device voltages of the whole circuit"""

from pathlib import Path

import numpy as np
import pytest

from dhasar import stress

CASES = Path(__file__).parent / "cases"
TOP = "XTOP IN OUT HIGH VDD 0 top"


def walk(name, top=TOP):
    return stress.walk([(name, (CASES / name).read_text())], top)


# Device list
def test_nested_cells_and_extracted_block():
    devices = walk("stress_nested.spice")
    assert len(devices) == 6
    assert devices["xtop.xb.x1.xn"] == ("lv", ("xtop.xb.mid", "in", "0", "0"), "n")
    assert devices["xtop.xb.x2.xp"] == ("lv", ("out", "xtop.xb.mid", "vdd", "vdd"), "p")
    assert devices["xtop.xflat.x0"] == ("hv", ("xtop.xflat.xg_ref", "out", "0", "0"), "n")
    assert devices["xtop.xflat.x1"] == ("hv", ("xtop.xflat.xg_ref", "out", "high", "xtop.xflat.well"), "p")


def test_continuation_lines_join():
    devices = walk("stress_nested.spice")
    assert devices["xtop.xb.x1.xp"][1] == ("xtop.xb.mid", "in", "vdd", "vdd")


def test_vectors_leave_out_ground_and_constant_nodes():
    names = stress.vectors(walk("stress_nested.spice"), constant=["vdd"])
    assert names == ["v(high)", "v(in)", "v(out)", "v(xtop.xb.mid)", "v(xtop.xflat.well)", "v(xtop.xflat.xg_ref)"]


@pytest.mark.parametrize("name, top", [
    ("stress_unknown_model.spice", "XTOP IN OUT VDD 0 top"),
    ("stress_missing_subckt.spice", "XTOP IN OUT VDD 0 top"),
    ("stress_nested.spice", "XTOP IN OUT VDD 0 top"),
    ("stress_nested.spice", "XTOP IN OUT HIGH VDD 0 nowhere"),
    ("stress_nested.spice", "VTOP IN 0 1"),
])
def test_unreadable_netlist_fails(name, top):
    with pytest.raises(stress.StressError):
        walk(name, top)


def test_poly_resistor_is_passed_over():
    print("stress: an rppd beside an inverter adds no device")
    text = (".subckt top A Y VDD VSS\nXR A MID VSS rppd w=0.5u l=86u\n"
            "XN Y MID VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nXP Y MID VDD VDD sg13_lv_pmos w=0.45u l=0.13u\n.ends top\n")
    devices = stress.walk([("rc", text)], "XTOP IN OUT VDD 0 top")
    assert sorted(devices) == ["xtop.xn", "xtop.xp"]
    assert devices["xtop.xn"] == ("lv", ("out", "xtop.mid", "0", "0"), "n")


def test_mos_with_three_terminals_fails():
    text = ".subckt top A Y VSS\nXN Y A VSS sg13_lv_nmos w=1u l=0.13u\n.ends top\n"
    with pytest.raises(stress.StressError):
        stress.walk([("three", text)], "XTOP IN OUT 0 top")


def test_subckt_without_ends_fails():
    text = ".subckt top A Y VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
    with pytest.raises(stress.StressError):
        stress.walk([("open", text)], "XTOP IN OUT 0 top")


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


def test_saved_supply_wins_over_the_constant():
    print("stress: a PMOS source above a VDD that is still rising is forward-biased")
    waves = {"time": TIME, "v(vdd)": np.array([0.0, 0.4, 1.0, 1.32]), "v(s)": np.array([0.0, 0.9, 1.1, 1.32])}
    devices = {"xp": ("lv", ("s", "0", "s", "vdd"), "p")}
    volts, device, bulk, diffusion, when = stress.forward(waves, devices, np.ones(4, dtype=bool), supply=1.32)
    assert (volts, bulk, diffusion, when) == (pytest.approx(0.5), "vdd", "s", pytest.approx(1e-9))


@pytest.mark.parametrize("devices, mask", [
    ({"xone": ("hv", ("a", "missing", "0", "0"))}, np.ones(4, dtype=bool)),
    ({"xone": ("thick", ("a", "0", "0", "0"))}, np.ones(4, dtype=bool)),
    ({"xone": ("hv", ("a", "0"))}, np.ones(4, dtype=bool)),
    ({"xone": ("hv", ("a", "0", "0", "0"))}, np.zeros(4, dtype=bool)),
])
def test_unreadable_check_fails(devices, mask):
    with pytest.raises(stress.StressError):
        stress.worst({"time": TIME, "v(a)": np.zeros(4)}, devices, mask)


# Forward bias
def test_forward_bias_of_either_polarity():
    waves = {"time": TIME, "v(d)": np.array([0.0, -0.4, 0.0, 0.0]), "v(s)": np.array([1.2, 1.2, 1.2, 1.45]),
             "v(w)": np.full(4, 1.2)}
    devices = {"xn": ("lv", ("d", "g", "0", "0"), "n"), "xp": ("lv", ("0", "g", "s", "w"), "p")}
    volts, device, bulk, diffusion, when = stress.forward(waves, devices, np.ones(4, dtype=bool))
    assert (volts, device, bulk, diffusion, when) == (pytest.approx(0.4), "xn", "0", "d", pytest.approx(1e-9))
    volts, device, bulk, diffusion, when = stress.forward(waves, devices, np.array([False, False, True, True]))
    assert (volts, device, bulk, diffusion) == (pytest.approx(0.25), "xp", "w", "s")


def test_forward_bias_sign_follows_polarity():
    waves = {"time": TIME, "v(d)": np.array([0.0, 0.3, 0.0, 0.0])}
    mask = np.ones(4, dtype=bool)
    assert stress.forward(waves, {"xn": ("hv", ("d", "0", "0", "0"), "n")}, mask)[0] == pytest.approx(0.0)
    assert stress.forward(waves, {"xp": ("hv", ("d", "0", "0", "0"), "p")}, mask)[0] == pytest.approx(0.3)


def test_forward_bias_in_either_order():
    waves = {"time": TIME, "v(a)": np.array([0.0, -0.2, 0.0, 0.0]), "v(b)": np.array([0.0, 0.0, -0.35, 0.0])}
    for order in ((("xa", "a"), ("xb", "b")), (("xb", "b"), ("xa", "a"))):
        devices = {name: ("hv", (node, "0", "0", "0"), "n") for name, node in order}
        volts, device, _, _, when = stress.forward(waves, devices, np.ones(4, dtype=bool))
        assert (volts, device, when) == (pytest.approx(0.35), "xb", pytest.approx(2e-9))


def test_forward_bias_with_reversed_junctions_is_negative():
    waves = {"time": TIME, "v(d)": np.full(4, 1.0)}
    volts = stress.forward(waves, {"xn": ("lv", ("d", "0", "d", "0"), "n")}, np.ones(4, dtype=bool))[0]
    assert volts == pytest.approx(-1.0)


def test_forward_bias_without_polarity_fails():
    waves = {"time": TIME, "v(d)": np.zeros(4)}
    with pytest.raises(stress.StressError):
        stress.forward(waves, {"xn": ("lv", ("d", "0", "0", "0"))}, np.ones(4, dtype=bool))


def test_merge_keeps_the_worse_of_each_kind():
    early = {("lv", "gate"): (1.1, "xa", "g", "0", 1e-9), ("hv", "gate"): (3.0, "xb", "g", "0", 1e-9)}
    late = {("lv", "gate"): (1.4, "xc", "g", "0", 5e-9), ("lv", "channel"): (0.9, "xc", "d", "0", 5e-9)}
    for first, second in ((early, late), (late, early)):
        found = stress.merge(first, second)
        assert found[("lv", "gate")][1] == "xc"
        assert found[("hv", "gate")][0] == 3.0
        assert set(found) == {("lv", "gate"), ("hv", "gate"), ("lv", "channel")}


# Whole run in blocks
def test_scan_over_blocks_matches_one_pass():
    time = np.arange(6) * 1e-9
    drain = np.array([0.0, 1.0, 1.5, -0.2, 0.4, 0.0])
    devices = {"xn": ("lv", ("d", "0", "0", "0"), "n")}
    blocks = [{"time": time[:3], "v(d)": drain[:3]}, {"time": time[3:], "v(d)": drain[3:]}]
    found = stress.scan(blocks, devices, None, [(3.5e-9, 5e-9)], 2e-9)
    assert found["classes"]["lv"][0] == pytest.approx(1.5)
    assert found["windows"][("lv", "gate")][0] == pytest.approx(0.4)
    assert found["forward"][0] == pytest.approx(0.2) and found["forward"][4] == pytest.approx(3e-9)
    assert found["converting"][0] == pytest.approx(0.2)


def test_scan_of_an_empty_run_fails():
    with pytest.raises(stress.StressError):
        stress.scan([], {"xn": ("lv", ("d", "0", "0", "0"), "n")}, None, [], 0.0)


# The project's own netlists
def test_schematic_of_the_whole_circuit():
    spice = Path(__file__).parent.parent / "spice"
    texts = [(path.name, path.read_text()) for path in sorted(spice.glob("*.spice"))]
    top = ("XTOP VIN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 phi_z phi_s phi_c phi_ser comp_en trim_en "
           + " ".join(f"c1_{bit}" for bit in range(11, -1, -1)) + " "
           + " ".join(f"c2_{bit}" for bit in range(11, -1, -1)) + " DEC VDD 0 dhasar_analog")
    devices = stress.walk(texts, top)
    assert len(devices) == 835
    assert sum(value[0] == "hv" for value in devices.values()) == 161
    assert devices["xtop.xdac.xp1_3.xni"] == ("lv", ("xtop.xdac.xp1_3.ref", "xtop.p1b_3", "0", "0"), "n")
    assert devices["xtop.xcmp.xswn"] == ("hv", ("xtop.t1", "xtop.xcmp.swg", "xtop.xcmp.gn", "0"), "n")


# Figures of each block
def test_each_block_keeps_its_own_worst():
    print("stress: two blocks, each with its own pair and junction, in both orders")
    for high, low in (("xa", "xb"), ("xb", "xa")):
        waves = {"time": TIME, "v(d)": np.array([0.0, 1.5, 0.0, 0.0]), "v(e)": np.array([0.0, 0.0, 0.9, 0.0]),
                 "v(f)": np.array([0.0, 0.0, 0.0, -0.2]), "v(g)": np.array([0.0, 0.0, -0.4, 0.0])}
        devices = {f"xtop.{high}.x1.xn": ("lv", ("d", "0", "0", "0"), "n"),
                   f"xtop.{high}.xn": ("lv", ("g", "0", "0", "0"), "n"),
                   f"xtop.{low}.xn": ("lv", ("e", "0", "0", "0"), "n"),
                   f"xtop.{low}.xm": ("lv", ("f", "0", "0", "0"), "n")}
        found = stress.by_block([waves], devices)
        assert sorted(found) == ["xtop.xa", "xtop.xb"]
        volts, device, *_, when = found[f"xtop.{high}"]["pairs"]["lv"]
        assert (volts, device, when) == (pytest.approx(1.5), f"xtop.{high}.x1.xn", pytest.approx(1e-9))
        assert found[f"xtop.{low}"]["pairs"]["lv"][0] == pytest.approx(0.9)
        assert found[f"xtop.{high}"]["forward"][:2] == (pytest.approx(0.4), f"xtop.{high}.xn")
        assert found[f"xtop.{low}"]["forward"][:2] == (pytest.approx(0.2), f"xtop.{low}.xm")


def test_block_over_successive_blocks_of_time():
    print("stress: the worst of a block is taken over every block of time points")
    first = {"time": TIME[:2], "v(d)": np.array([0.0, 0.7])}
    second = {"time": TIME[2:], "v(d)": np.array([1.1, 0.2])}
    found = stress.by_block([first, second], {"xtop.xa.xn": ("lv", ("d", "0", "0", "0"), "n")})
    assert found["xtop.xa"]["pairs"]["lv"][0] == pytest.approx(1.1)
    assert found["xtop.xa"]["pairs"]["lv"][4] == pytest.approx(2e-9)


def test_block_without_junction_has_no_forward_bias():
    print("stress: a gate capacitor alone has no junction apart from its bulk")
    waves = {"time": TIME, "v(slow)": np.array([0.0, 0.6, 1.2, 0.0])}
    found = stress.by_block([waves], {"xtop.xpd.xcn": ("lv", ("0", "slow", "0", "0"), "n")})
    assert found["xtop.xpd"]["forward"] is None
    assert found["xtop.xpd"]["pairs"]["lv"][0] == pytest.approx(1.2)


@pytest.mark.parametrize("blocks, devices", [
    ([{"time": TIME, "v(d)": np.zeros(4)}], {"xtop.xa.xn": ("lv", ("d", "0", "missing", "0"), "n")}),
    ([{"time": np.array([])}], {"xtop.xa.xn": ("lv", ("d", "0", "0", "0"), "n")}),
    ([{"time": TIME, "v(d)": np.zeros(4)}], {}),
    ([{"time": TIME, "v(d)": np.zeros(4)}], {"xn": ("lv", ("d", "0", "0", "0"), "n")}),
])
def test_unreadable_block_check_fails(blocks, devices):
    print("stress: a missing vector, an empty run, no device or a device outside any block fails")
    with pytest.raises(stress.StressError):
        stress.by_block(blocks, devices)
