# Power-up edge of the conversion bench
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import conversion  # noqa: E402


def points(text):
    values = [float(field) for field in text[len("pwl("):-1].split()]
    return list(zip(values[0::2], values[1::2]))


def test_first_level_rises_from_zero():
    print("power-up: the sensor reaches 2.4 V after 1 us and steps to 1 V at 5 us")
    plan = [{"vin": 2.4, "apply": 0.0}, {"vin": 1.0, "apply": 5e-6}]
    found = points(conversion.steps(plan, "vin", rise=1e-6))
    assert found == [(0.0, 0.0), (pytest.approx(1e-6), pytest.approx(2.4)), (pytest.approx(5e-6), pytest.approx(2.4)),
                     (pytest.approx(5.002e-6), pytest.approx(1.0))]


def test_without_rise_the_first_level_starts_at_once():
    print("power-up: no rise keeps the level from time zero")
    plan = [{"vin": 0.0, "apply": 0.0}, {"vin": 1.2, "apply": 5e-6}]
    assert points(conversion.steps(plan, "vin"))[:2] == [(0.0, 0.0), (pytest.approx(5e-6), 0.0)]


def test_step_inside_the_rise_fails():
    print("power-up: a step applied before the rise ends must fail")
    plan = [{"vin": 2.4, "apply": 0.0}, {"vin": 1.0, "apply": 0.5e-6}]
    with pytest.raises(ValueError):
        conversion.steps(plan, "vin", rise=1e-6)


def _timeline():
    return conversion.timeline()


def test_one_run_holds_every_input_in_order():
    plan, events = _timeline()
    print([(entry["code"], round(entry["start"] * 1e9)) for entry in plan])
    assert [entry["code"] for entry in plan] == [code for code, _, _ in conversion.INPUTS]
    assert [event["event"] for event in events] == ["en", "reset"]
    applied = [entry["apply"] for entry in sorted(plan + events, key=lambda entry: entry["start"])]
    assert all(later > earlier for earlier, later in zip(applied, applied[1:]))


def test_conversions_resume_on_the_first_edge_after_en_returns():
    # EN falls 4.3 clocks into the cut sample and returns 3 clocks later; the next sample starts
    # on the first clock edge after that, and its input is applied in the zero before it
    plan, events = _timeline()
    cut, after = events[0], plan[6]
    period = conversion.PERIOD
    print(f"EN falls at {cut['when'] * 1e9:.0f} ns, returns at {cut['resume'] * 1e9:.0f} ns, "
          f"next sample at {(after['start'] + period) * 1e9:.0f} ns")
    assert cut["when"] == pytest.approx(cut["start"] + 4.3 * period)
    assert cut["resume"] == pytest.approx(cut["when"] + 3 * period)
    assert after["start"] + period == pytest.approx(cut["resume"] + 0.7 * period)
    assert cut["when"] < after["apply"] < after["start"]
    assert after["slow"] == 1 and after["start"] == pytest.approx(cut["next_start"])


def test_en_returns_and_reset_ends_the_run():
    plan, events = _timeline()
    cell = {"rise": 1e-10, "fall": 2e-10, "resistance": 1e3}
    text = conversion.deck(Path("/h.spice"), Path("/n.spice"), 1.2, 17, plan, events, Path("control.vvp"), cell,
                           ["v(vin)"])
    enable = points(next(line for line in text.splitlines() if line.startswith("VPIN_EN "))
                    .split(" ", 3)[3])
    reset = points(next(line for line in text.splitlines() if line.startswith("VPIN_RSTN ")).split(" ", 3)[3])
    print(f"EN {enable}\nRST_N {reset}")
    assert [level for _, level in enable] == [1.2, 1.2, 0, 0, 1.2]
    assert enable[2][0] == pytest.approx(events[0]["when"] + 2e-10)
    assert enable[3][0] == pytest.approx(events[0]["resume"])
    assert [level for _, level in reset] == [0, 0, 1.2, 1.2, 0]
    assert reset[3][0] == pytest.approx(events[1]["when"])
    assert f"tran 1e-11 {events[1]['stop']:.6e} 0 2n uic" in text


def test_reset_before_the_end_fails(monkeypatch):
    monkeypatch.setattr(conversion, "EVENTS", [{"event": "reset", "vin": 0.0}, {"event": "en", "vin": 2.0}])
    with pytest.raises(ValueError):
        _timeline()
