"""The comparator's own device map and deck."""

from pathlib import Path

import numpy as np
import pytest

from dhasar import comparator_lv, stress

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


def _waves(first, second):
    # two lv inverters on one input, with the outputs given as waves
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    return {"time": time, "v(vdd)": np.full(4, 1.2), "v(vss)": np.zeros(4), "v(a)": np.array([0, 1.2, 0, 0]),
            "v(y1)": np.array(first), "v(y2)": np.array(second)}


DEVICES = {"xdut.xn1": ("lv", ("y1", "a", "vss", "vss"), "n"), "xdut.xp1": ("lv", ("y1", "a", "vdd", "vdd"), "p"),
           "xdut.xn2": ("lv", ("y2", "a", "vss", "vss"), "n"), "xdut.xp2": ("lv", ("y2", "a", "vdd", "vdd"), "p")}


def test_summary_takes_the_worst_output():
    # one output kicked above VDD at 1 ns, the other below VSS at 2 ns, in both orders
    above, below = [1.2, 1.5, 0, 0], [1.2, 1.2, -0.4, 1.2]
    for first, second, pair, junction, when in ((above, below, "xdut.xp2", "xdut.xn2", 2e-9),
                                                (below, above, "xdut.xp1", "xdut.xn1", 2e-9)):
        pairs, bias = comparator_lv.summarize(_waves(first, second), DEVICES)
        print(pairs["lv"], bias)
        assert pairs["lv"][0] == pytest.approx(1.6) and pairs["lv"][1] == pair
        assert bias[0] == pytest.approx(0.4) and bias[1] == junction and bias[4] == pytest.approx(when)

    # a PMOS junction forward by more than the NMOS one
    pairs, bias = comparator_lv.summarize(_waves([1.2, 1.7, 0, 0], [1.2, 1.2, -0.2, 1.2]), DEVICES)
    assert pairs["lv"][0] == pytest.approx(1.7) and pairs["lv"][1] == "xdut.xn1"
    assert bias[0] == pytest.approx(0.5) and bias[1] == "xdut.xp1" and bias[4] == pytest.approx(1e-9)


def test_summary_of_outputs_within_the_rails():
    # no junction forward, so the bias reads zero at most
    pairs, bias = comparator_lv.summarize(_waves([1.2, 0, 1.2, 1.2], [0, 1.2, 0, 0]), DEVICES)
    assert pairs["lv"][0] == pytest.approx(1.2)
    assert bias[0] == pytest.approx(0.0)


def test_summary_fails_on_a_missing_vector():
    waves = _waves([1.2, 0, 0, 1.2], [0, 1.2, 1.2, 0])
    del waves["v(y2)"]
    with pytest.raises(stress.StressError):
        comparator_lv.summarize(waves, DEVICES)
    del waves["time"]
    with pytest.raises(comparator_lv.StressRunError):
        comparator_lv.summarize(waves, DEVICES)
