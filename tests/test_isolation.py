"""Offset after a sample phase, result parsing."""

import pytest

from dhasar import isolation
from dhasar.offset import MeasurementError

GAIN = 0.75
VDD = 1.2


# bisect as the deck does, for a comparator that flips at a known held difference
def _search(label, flip, low, high, held_offset, steps):
    lines = []
    for _ in range(steps):
        drive = (low + high) / 2
        held = GAIN * drive + held_offset
        level = VDD if held > flip else 9.5e-08
        lines.append(f"RESULT {label} {drive:.9g} {level} {held:.9g}")
        if level > 0.5 * VDD:
            high = drive
        else:
            low = drive
    return lines, (low + high) / 2


def _log(low_flip, high_flip, held_offset=0.0, spans=None):
    spans = spans or isolation.first_spans()
    low_span, low_steps = spans["low"]
    lines, centre = _search("low", low_flip, -low_span, low_span, 0.0, low_steps)
    high_span, high_steps = spans["high"]
    high_lines, _ = _search("high", high_flip, centre - high_span, centre + high_span, held_offset, high_steps)
    return "\n".join(["Circuit: comparator isolation bench"] + lines + high_lines)


# the last span of each search, which holds shifts of a few mV
LAST = {label: isolation.SPANS[label][-1] for label in isolation.SPANS}


def _summary(log, spans=None):
    return isolation.summarize(isolation.parse_results(log), VDD, spans)


def test_offsets():
    offsets = _summary(_log(0.002, -0.001, spans=LAST), LAST)
    print(f"offsets {offsets}")
    assert offsets["low"] == pytest.approx(2.0, abs=0.02)
    assert offsets["high"] == pytest.approx(-1.0, abs=0.02)


def test_charge_on_the_plate_counts():
    # Charge that the high sample leaves on the plates must show as a shift, though the
    # comparator itself flips at the same held difference after both samples.
    offsets = _summary(_log(0.001, 0.001, held_offset=-0.0006, spans=LAST), LAST)
    print(f"offsets {offsets}")
    assert offsets["low"] == pytest.approx(1.0, abs=0.02)
    assert isolation.shift(offsets) == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("low_flip, high_flip", [(0.001, 0.003), (0.003, 0.001), (-0.002, 0.0005)])
def test_shift_sign_and_magnitude(low_flip, high_flip):
    offsets = _summary(_log(low_flip, high_flip, spans=LAST), LAST)
    expected = 1e3 * (high_flip - low_flip)
    print(f"flips {low_flip} and {high_flip} V, shift {isolation.shift(offsets):.4f} mV")
    assert isolation.shift(offsets) == pytest.approx(expected, abs=0.03)
    assert isolation.shift_figure(offsets) == pytest.approx(abs(expected), abs=0.03)


def test_negative_shift_fails_the_row():
    # A shift of -2 mV must be judged as 2 mV against the 1 mV maximum, never as -2 mV
    offsets = _summary(_log(0.003, 0.001, spans=LAST), LAST)
    print(f"shift {isolation.shift(offsets):.4f} mV")
    assert isolation.shift(offsets) < 0
    assert isolation.shift_figure(offsets) > 1.0


def test_order_of_results_does_not_matter():
    lines = _log(0.0012, -0.0004, spans=LAST).splitlines()
    forward = _summary("\n".join(lines), LAST)
    backward = _summary("\n".join(reversed(lines)), LAST)
    print(f"forward {forward}, backward {backward}")
    assert backward == pytest.approx(forward)


def test_shift_beyond_the_span_fails():
    # a shift of about 7 mV lies outside the high search on its last span too, which must
    # fail and not clamp
    for spans in (isolation.first_spans(), LAST):
        log = _log(0.0, 0.007, spans=spans)
        with pytest.raises(isolation.SearchOutsideSpan, match="outside the search span") as caught:
            _summary(log, spans)
        assert caught.value.label == "high"


def test_spans_share_the_grid():
    # a flip inside the first span gives the figure that the last span gives
    last = LAST
    for low_flip, high_flip in ((0.0021, 0.0017), (-0.0013, -0.0009), (0.0005, 0.0011)):
        first = _summary(_log(low_flip, high_flip), None)
        wide = _summary(_log(low_flip, high_flip, spans=last), last)
        print(f"first spans {first}, last spans {wide}")
        assert first == pytest.approx(wide, abs=1e-6)


def _fake_runs(monkeypatch, low_flip, high_flip):
    """Let measure run against a comparator that flips where told, and list the spans of each run."""
    runs = []

    def run_deck(workdir, name, header_text, build, note="", log=print):
        deck = build("/models/header.spice")
        spans = {}
        for label in ("low", "high"):
            section = deck.split(f"* search {label}")[1]
            span_v = float(section.split("let hi = ")[1].split("\n")[0].replace("centre + ", ""))
            steps = int(section.split("while k < ")[1].split("\n")[0])
            spans[label] = (span_v, steps)
        runs.append((name, spans))
        return _log(low_flip, high_flip, spans=spans)

    monkeypatch.setattr(isolation.ngspice, "run_deck", run_deck)
    monkeypatch.setattr(isolation.ngspice, "header_vdd", lambda text: VDD)
    monkeypatch.setattr(isolation.os.path, "isfile", lambda path: True)
    return runs


def test_measure_widens_only_the_search_that_missed(monkeypatch, tmp_path):
    # a 9 mV offset lies outside the low search's first span, so the deck runs again with the
    # low search wide and the high search still on its first span
    runs = _fake_runs(monkeypatch, 0.009, 0.0093)
    offsets = isolation.measure("header", "comparator.spice", str(tmp_path), log=lambda text: None)
    print(f"runs {runs}, offsets {offsets}")
    assert [name for name, _ in runs] == ["isolation", "isolation_span2"]
    assert runs[0][1] == isolation.first_spans()
    assert runs[1][1] == {"low": isolation.SPANS["low"][1], "high": isolation.SPANS["high"][0]}
    assert offsets["low"] == pytest.approx(9.0, abs=0.03)
    assert isolation.shift(offsets) == pytest.approx(0.3, abs=0.03)


def test_measure_in_span_runs_once(monkeypatch, tmp_path):
    runs = _fake_runs(monkeypatch, 0.0012, 0.0014)
    offsets = isolation.measure("header", "comparator.spice", str(tmp_path), log=lambda text: None)
    assert len(runs) == 1
    assert isolation.shift(offsets) == pytest.approx(0.2, abs=0.03)


def test_measure_fails_beyond_the_last_span(monkeypatch, tmp_path):
    # a 7 mV shift misses the high search's first and last spans: two runs, then an error
    runs = _fake_runs(monkeypatch, 0.0, 0.007)
    with pytest.raises(isolation.SearchOutsideSpan):
        isolation.measure("header", "comparator.spice", str(tmp_path), log=lambda text: None)
    assert [spans["high"] for _, spans in runs] == list(isolation.SPANS["high"])


def test_missing_run_fails():
    lines = _log(0.001, 0.002).splitlines()
    print(f"{len(lines) - 1} result lines, dropping the last")
    with pytest.raises(MeasurementError):
        _summary("\n".join(lines[:-1]))
    low_steps = isolation.first_spans()["low"][1]
    with pytest.raises(MeasurementError):
        _summary("\n".join(lines[:1 + low_steps]))
    with pytest.raises(MeasurementError):
        _summary("\n".join(lines[:1] + lines[1 + low_steps:]))


def test_missing_offset_fails():
    with pytest.raises(MeasurementError):
        isolation.shift({"low": 0.4})
    with pytest.raises(MeasurementError):
        isolation.shift_figure({"high": 0.4})


def test_flat_plates_fail():
    # plates that do not follow the drive give no gain, so no offset can be referred to them
    log = "\n".join(line.rsplit(" ", 1)[0] + " 0.0001" for line in _log(0.001, 0.002).splitlines()[1:])
    with pytest.raises(MeasurementError, match="gain"):
        _summary(log)


@pytest.mark.parametrize("line", [
    "RESULT high 0.001 1.2",
    "RESULT middle 0.001 1.2 0.00075",
    "RESULT low 0.001 high 0.00075",
    "RESULT low 0.001 1.2 nan",
    "RESULT low 0.001 1.2 0.00075 0.00075",
    "RESULT low 0.001 1.2 0.00075e",
])
def test_garbled_line_fails(line):
    print(f"line {line!r}")
    with pytest.raises(MeasurementError):
        isolation.parse_results(line)


def test_deck_drives_the_sample():
    deck = isolation.build_deck("/models/header.spice", "/cells/comparator.spice", VDD)
    print(deck.splitlines()[0])
    assert deck.startswith("* comparator isolation bench")
    assert "alter @vbn[pwl] = [ 0 0 12n 0 13n 0 118n 0 119n 0 ]" in deck
    assert "alter @vbn[pwl] = [ 0 0 12n 0 13n 2.4 118n 2.4 119n 1.2 ]" in deck
    assert "alter @vbp[pwl] = [ 0 0 12n 0 13n 1.2 118n 1.2 119n 0 ]" in deck
    assert deck.count("Xc") == 32
    assert " phz phser vss vss vss vss vss out " in deck
    assert "let centre = (lo + hi) / 2" in deck
    assert ".ic v(xdut.q)=0 v(xdut.qb)=1.2\n" in deck


def test_deck_caps_the_step():
    # every run must keep the 0.2 ns cap, which a fourth argument to tran would lift
    deck = isolation.build_deck("/models/header.spice", "/cells/comparator.spice", VDD)
    runs = [line for line in deck.splitlines() if line.startswith("tran ")]
    print(f"tran lines {sorted(set(runs))}")
    assert len(runs) == len(isolation.INPUTS)
    assert set(runs) == {f"tran {isolation.TIME_STEP} 196n"}
