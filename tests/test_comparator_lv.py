"""The comparator's own device map and deck."""

from pathlib import Path

import pytest

from dhasar import comparator_lv

ROOT = Path(__file__).resolve().parent.parent

def test_comparator_map():
    # the isolation switches are hv and sit on the top plates; an lv switch must show as lv
    text = (ROOT / "spice" / "comparator.spice").read_text()
    found = comparator_lv.comparator_devices(text)
    print(f"{len(found)} devices")
    assert found["xdut.xswn"] == ("hv", ("inn", "xdut.swg", "xdut.gn", "vss"), "n")
    assert found["xdut.xswp"][0] == "hv"
    assert found["xdut.xap0.xm1"] == ("lv", ("xdut.xap0.yb", "trimen", "vdd", "vdd"), "p")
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
