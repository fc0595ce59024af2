"""Device maps flattened from a netlist, and the comparator's own."""

from pathlib import Path

import pytest

from dhasar import comparator_lv, devices

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """\
* two levels
.subckt inner A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ pull-down
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xc Y VSS cap_cmim w=2u l=2u
.ends inner

.subckt outer IN OUT VDD VDD2X VSS
XH MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u
+ ng=1
XI1 MID OUT VDD VSS inner
.ends outer
"""


def test_flatten_known_answer():
    found = devices.flatten(NETLIST, "outer", "xdut", {"IN": "a", "OUT": "b", "VDD": "vdd", "VDD2X": "rail",
                                                       "VSS": "vss"})
    print(found)
    assert found == {
        "xdut.xh": ("hv", ("xdut.mid", "a", "vss", "vss")),
        "xdut.xi1.xn": ("lv", ("b", "xdut.mid", "vss", "vss")),
        "xdut.xi1.xp": ("lv", ("b", "xdut.mid", "vdd", "vdd")),
    }


@pytest.mark.parametrize("text, error", [
    (NETLIST.replace(".ends inner", ""), "no .ends|has ports"),
    (NETLIST.replace("XI1 MID OUT VDD VSS inner", "XI1 MID OUT VDD inner"), "gives 3 nets"),
    (NETLIST.replace("sg13_hv_nmos", "nokit_nmos"), "neither a kit device"),
    (NETLIST.replace("XN Y A VSS VSS sg13_lv_nmos", "XN Y A VSS sg13_lv_nmos"), "3 terminals"),
])
def test_garbled_netlist_fails(text, error):
    with pytest.raises(devices.DeviceError, match=error):
        devices.flatten(text, "outer", "xdut", {"IN": "a", "OUT": "b", "VDD": "vdd", "VDD2X": "rail", "VSS": "vss"})


def test_missing_cell_and_wrong_ports_fail():
    nets = {"IN": "a", "OUT": "b", "VDD": "vdd", "VDD2X": "rail", "VSS": "vss"}
    with pytest.raises(devices.DeviceError):
        devices.flatten(NETLIST, "nocell", "xdut", nets)
    with pytest.raises(devices.DeviceError):
        devices.flatten(NETLIST, "outer", "xdut", dict(nets, EXTRA="x"))


def test_comparator_map():
    # the isolation switches are hv and sit on the top plates; an lv switch must show as lv
    text = (ROOT / "spice" / "comparator.spice").read_text()
    found = comparator_lv.comparator_devices(text)
    print(f"{len(found)} devices")
    assert found["xdut.xswn"] == ("hv", ("inn", "xdut.swg", "xdut.gn", "vss"))
    assert found["xdut.xswp"][0] == "hv"
    assert found["xdut.xap0.xm1"] == ("lv", ("xdut.xap0.yb", "trimen", "vdd", "vdd"))
    lv = comparator_lv.comparator_devices(text.replace("XSWN INN SWG GN VSS sg13_hv_nmos", "XSWN INN SWG GN VSS sg13_lv_nmos"))
    assert lv["xdut.xswn"][0] == "lv"


def test_comparator_deck_saves_every_terminal():
    text = (ROOT / "spice" / "comparator.spice").read_text()
    found = comparator_lv.comparator_devices(text)
    deck = comparator_lv.build_deck("/models/header.spice", "/cells/comparator.spice", 1.2, found, "run.raw")
    print(deck.splitlines()[0])
    saved = [line for line in deck.splitlines() if line.startswith("save ") and "xdut.swg" in line]
    assert len(saved) == 1 and "v(xdut.gn)" in saved[0] and "v(rail)" in saved[0]
    assert "alter @vbn[pwl] = [ 0n 0 6n 0 7n 2.4" in deck
    assert "write run.raw" in deck and deck.count("tran ") == 1
