"""Offset after a sample phase, result parsing."""

import pytest

from dhasar import isolation
from dhasar.offset import MeasurementError

GAIN = 0.75
VDD = 1.2


# bisect as the deck does, for a comparator that flips at a known held difference
def _search(label, flip, low, high, held_offset):
    lines = []
    for _ in range(isolation.search_steps(label)):
        drive = (low + high) / 2
        held = GAIN * drive + held_offset
        level = VDD if held > flip else 9.5e-08
        lines.append(f"RESULT {label} {drive:.9g} {level} {held:.9g}")
        if level > 0.5 * VDD:
            high = drive
        else:
            low = drive
    return lines, (low + high) / 2


def _log(low_flip, high_flip, held_offset=0.0):
    lines, centre = _search("low", low_flip, -isolation.SEARCH_SPAN_V, isolation.SEARCH_SPAN_V, 0.0)
    span = isolation.SHIFT_SPAN_V
    high_lines, _ = _search("high", high_flip, centre - span, centre + span, held_offset)
    return "\n".join(["Circuit: comparator isolation bench"] + lines + high_lines)


def _summary(log):
    return isolation.summarize(isolation.parse_results(log), VDD)


def test_offsets():
    offsets = _summary(_log(0.002, -0.001))
    print(f"offsets {offsets}")
    assert offsets["low"] == pytest.approx(2.0, abs=0.02)
    assert offsets["high"] == pytest.approx(-1.0, abs=0.02)


def test_charge_on_the_plate_counts():
    # Charge that the high sample leaves on the plates must show as a shift, though the
    # comparator itself flips at the same held difference after both samples.
    offsets = _summary(_log(0.001, 0.001, held_offset=-0.0006))
    print(f"offsets {offsets}")
    assert offsets["low"] == pytest.approx(1.0, abs=0.02)
    assert isolation.shift(offsets) == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("low_flip, high_flip", [(0.001, 0.003), (0.003, 0.001), (-0.002, 0.0005)])
def test_shift_sign_and_magnitude(low_flip, high_flip):
    offsets = _summary(_log(low_flip, high_flip))
    expected = 1e3 * (high_flip - low_flip)
    print(f"flips {low_flip} and {high_flip} V, shift {isolation.shift(offsets):.4f} mV")
    assert isolation.shift(offsets) == pytest.approx(expected, abs=0.03)
    assert isolation.shift_figure(offsets) == pytest.approx(abs(expected), abs=0.03)


def test_negative_shift_fails_the_row():
    # A shift of -2 mV must be judged as 2 mV against the 1 mV maximum, never as -2 mV
    offsets = _summary(_log(0.003, 0.001))
    print(f"shift {isolation.shift(offsets):.4f} mV")
    assert isolation.shift(offsets) < 0
    assert isolation.shift_figure(offsets) > 1.0


def test_order_of_results_does_not_matter():
    lines = _log(0.0012, -0.0004).splitlines()
    forward = _summary("\n".join(lines))
    backward = _summary("\n".join(reversed(lines)))
    print(f"forward {forward}, backward {backward}")
    assert backward == pytest.approx(forward)


def test_shift_beyond_the_span_fails():
    # a shift of about 7 mV lies outside the high search, which must fail and not clamp
    log = _log(0.0, 0.007)
    with pytest.raises(MeasurementError, match="outside the search span"):
        _summary(log)


def test_missing_run_fails():
    lines = _log(0.001, 0.002).splitlines()
    print(f"{len(lines) - 1} result lines, dropping the last")
    with pytest.raises(MeasurementError):
        _summary("\n".join(lines[:-1]))
    with pytest.raises(MeasurementError):
        _summary("\n".join(lines[:1 + isolation.SEARCH_STEPS]))
    with pytest.raises(MeasurementError):
        _summary("\n".join(lines[:1] + lines[1 + isolation.SEARCH_STEPS:]))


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
