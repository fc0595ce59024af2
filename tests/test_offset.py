"""Offset searches after a sample at 0 and at 2 VDD, and the trim step."""

import re

import pytest

from dhasar import blocks, offset
from dhasar.offset import MeasurementError, Search

GAIN = 0.75
VDD = 1.2
STEP_LINES = ["RESULT step 31 0.0105", "RESULT step 15 -0.0105"]


def _bisect(label, flip, low, high, steps, held_offset=0.0):
    """Result lines of one search as the deck bisects it, for a comparator that flips at a held difference."""
    lines = []
    for _ in range(steps):
        drive = (low + high) / 2
        held = GAIN * drive + held_offset
        level = VDD if held > flip else 9.5e-08
        lines.append(f"RESULT search {label} {drive:.9g} {level} {held:.9g}")
        if level > 0.5 * VDD:
            high = drive
        else:
            low = drive
    return lines, (low + high) / 2


def _log(searches, flips, chosen=None, centres=None, held_offsets=None, step=True):
    """The log of a deck that runs these searches, each flipping at its own held difference."""
    chosen, centres, held_offsets = chosen or {}, dict(centres or {}), held_offsets or {}
    lines = ["Circuit: comparator offset bench"]
    for search in searches:
        span_v, steps = search.spans[chosen.get(search.label, 0)]
        centre = centres[search.centre] if search.centre is not None else 0.0
        found, centres[search.label] = _bisect(search.label, flips[search.label], centre - span_v, centre + span_v,
                                               steps, held_offsets.get(search.label, 0.0))
        lines += found
    return "\n".join(lines + (STEP_LINES if step else []))


def _last(searches):
    return {search.label: len(search.spans) - 1 for search in searches}


def _summary(log, searches, chosen=None, step=True):
    return offset.summarize(offset.parse_results(log), VDD, searches, chosen, step)


SAMPLED = offset.sampled_searches(0)
LAST = _last(SAMPLED)


def test_offsets():
    offsets, step = _summary(_log(SAMPLED, {"low": 0.002, "high": -0.001}, LAST), SAMPLED, LAST)
    print(f"offsets {offsets}, step {step} mV")
    assert offsets["low"] == pytest.approx(2.0, abs=0.02)
    assert offsets["high"] == pytest.approx(-1.0, abs=0.02)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_charge_on_the_plate_counts():
    # Charge that the high sample leaves on the plates must show as a shift, though the
    # comparator itself flips at the same held difference after both samples.
    log = _log(SAMPLED, {"low": 0.001, "high": 0.001}, LAST, held_offsets={"high": -0.0006})
    offsets, _ = _summary(log, SAMPLED, LAST)
    print(f"offsets {offsets}")
    assert offsets["low"] == pytest.approx(1.0, abs=0.02)
    assert offset.shift(offsets) == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("low_flip, high_flip", [(0.001, 0.00115), (0.00115, 0.001), (-0.002, -0.0019)])
def test_shift_sign_and_magnitude(low_flip, high_flip):
    chosen = {"low": LAST["low"], "high": 0}
    offsets, _ = _summary(_log(SAMPLED, {"low": low_flip, "high": high_flip}, chosen), SAMPLED, chosen)
    expected = 1e3 * (high_flip - low_flip)
    print(f"flips {low_flip} and {high_flip} V, shift {offset.shift(offsets):.4f} mV")
    assert offset.shift(offsets) == pytest.approx(expected, abs=0.03)
    assert offset.shift_figure(offsets) == pytest.approx(abs(expected), abs=0.03)


def test_negative_shift_fails_the_row():
    # A shift of -2 mV must be judged as 2 mV against the 1 mV maximum, never as -2 mV
    offsets, _ = _summary(_log(SAMPLED, {"low": 0.003, "high": 0.001}, LAST), SAMPLED, LAST)
    print(f"shift {offset.shift(offsets):.4f} mV")
    assert offset.shift(offsets) < 0
    assert offset.shift_figure(offsets) > 1.0


def test_order_of_results_does_not_matter():
    lines = _log(SAMPLED, {"low": 0.0012, "high": 0.00108}).splitlines()
    forward = _summary("\n".join(lines), SAMPLED)
    backward = _summary("\n".join(reversed(lines)), SAMPLED)
    print(f"forward {forward}, backward {backward}")
    assert backward[0] == pytest.approx(forward[0])
    assert backward[1] == pytest.approx(forward[1])


def test_shift_beyond_the_span_fails():
    # a shift of about 7 mV lies outside the high search on its first and last span, which must
    # fail and not clamp
    for chosen in ({}, LAST):
        log = _log(SAMPLED, {"low": 0.0, "high": 0.007}, chosen)
        with pytest.raises(offset.SearchOutsideSpan, match="outside the search span") as caught:
            _summary(log, SAMPLED, chosen)
        assert caught.value.label == "high"


@pytest.mark.parametrize("spans", [offset.UNTRIMMED_SPANS, offset.TRIMMED_SPANS, offset.SHIFT_SPANS, blocks.SPANS])
@pytest.mark.parametrize("flip", [0.000131, -0.000097, 0.00002, -0.00015])
def test_narrow_span_gives_the_wide_figure(spans, flip):
    search = [Search("low", 0, 0, spans)]
    figures = []
    for index in range(len(spans)):
        offsets, _ = _summary(_log(search, {"low": flip}, {"low": index}, step=False), search, {"low": index}, False)
        figures.append(offsets["low"])
    print(f"flip {flip * 1e3} mV: {figures} mV over spans {spans}")
    assert figures[0] == pytest.approx(figures[-1], abs=1e-6)
    span_v, steps = spans[-1]
    assert figures[0] == pytest.approx(flip * 1e3, abs=GAIN * 1e3 * span_v / 2 ** steps)


def test_high_search_shares_the_grid():
    # a shift inside the first high span gives the figure of the last one
    for low_flip, high_flip in ((0.0011, 0.00125), (-0.0013, -0.00139), (0.0005, 0.00041)):
        flips = {"low": low_flip, "high": high_flip}
        first, _ = _summary(_log(SAMPLED, flips), SAMPLED)
        chosen = {"low": 0, "high": len(offset.SHIFT_SPANS) - 1}
        wide, _ = _summary(_log(SAMPLED, flips, chosen), SAMPLED, chosen)
        print(f"first spans {first}, last high span {wide}")
        assert first["high"] == pytest.approx(wide["high"], abs=1e-6)


def _deck_plan(deck):
    """Each search of a deck as (label, half span, runs, centre), where centre is a label, a number or None."""
    plan = []
    for section in deck.split("* search ")[1:]:
        label = section.split("\n")[0].strip()
        steps = int(section.split("while k < ")[1].split("\n")[0])
        centre = re.search(r"let centre = (\S+)", section)
        if centre:
            span_v = float(section.split("let hi = centre + ")[1].split("\n")[0])
            text = centre.group(1)
            centre = text[len("flip_"):] if text.startswith("flip_") else float(text)
        else:
            span_v = float(section.split("let hi = ")[1].split("\n")[0])
        plan.append((label, span_v, steps, centre))
    return plan


def _fake_decks(monkeypatch, flips):
    """Let run and measure call a comparator that flips where told, and list what each deck ran."""
    decks = []

    def run_deck(workdir, name, header_text, build, note="", log=print):
        deck = build("/models/header.spice")
        plan = _deck_plan(deck)
        decks.append((name, plan, deck.count("* step ")))
        lines, centres = [], {}
        for label, span_v, steps, centre in plan:
            middle = centres[centre] if isinstance(centre, str) else (centre or 0.0)
            found, centres[label] = _bisect(label, flips[label], middle - span_v, middle + span_v, steps)
            lines += found
        return "\n".join(lines + (STEP_LINES if "* step " in deck else []))

    monkeypatch.setattr(offset.ngspice, "run_deck", run_deck)
    monkeypatch.setattr(offset.ngspice, "header_vdd", lambda text: VDD)
    monkeypatch.setattr(offset.os.path, "isfile", lambda path: True)
    return decks


def test_run_in_span_runs_once(monkeypatch, tmp_path):
    decks = _fake_decks(monkeypatch, {"low": 0.0012, "high": 0.00131})
    offsets, step = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert len(decks) == 1 and decks[0][2] == len(offset.STEP_CODES)
    assert offset.shift(offsets) == pytest.approx(0.11, abs=0.03)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_run_widens_only_the_high_search(monkeypatch, tmp_path):
    # a 0.6 mV shift lies outside the high search's first span: it runs again alone, centred on
    # the low search's flip as a number, and the step runs are not repeated
    decks = _fake_decks(monkeypatch, {"low": 0.0012, "high": 0.0018})
    offsets, step = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert [name for name, _, _ in decks] == ["corner", "corner_span2"]
    assert [label for label, _, _, _ in decks[1][1]] == ["high"]
    label, span_v, steps, centre = decks[1][1][0]
    assert (span_v, steps) == offset.SHIFT_SPANS[1]
    assert centre == pytest.approx(0.0012 / GAIN, abs=2e-5)
    assert decks[1][2] == 0
    assert offset.shift(offsets) == pytest.approx(0.6, abs=0.03)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_run_widens_the_low_search_with_the_high_one(monkeypatch, tmp_path):
    # a 4 mV residual lies outside the low search's first span; the high search centred on it
    # runs again too, on its own first span
    decks = _fake_decks(monkeypatch, {"low": 0.004, "high": 0.0041})
    offsets, _ = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert [name for name, _, _ in decks] == ["corner", "corner_span2"]
    assert [(label, span_v, steps, centre) for label, span_v, steps, centre in decks[1][1]] == [
        ("low", *offset.TRIMMED_SPANS[1], None), ("high", *offset.SHIFT_SPANS[0], "low")]
    assert offsets["low"] == pytest.approx(4.0, abs=0.03)
    assert offset.shift(offsets) == pytest.approx(0.1, abs=0.03)


def test_run_fails_beyond_the_last_span(monkeypatch, tmp_path):
    # a 9 mV shift misses every span of the high search: three decks, then an error
    decks = _fake_decks(monkeypatch, {"low": 0.0, "high": 0.009})
    with pytest.raises(offset.SearchOutsideSpan):
        offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    assert [plan[-1][1:3] for _, plan, _ in decks] == list(offset.SHIFT_SPANS)


@pytest.mark.parametrize("flip", [0.009, -0.0123])
def test_measure_widens_the_span(monkeypatch, tmp_path, flip):
    # an untrimmed offset of 9 or -12.3 mV lies outside the first span, so the search runs again wide
    decks = _fake_decks(monkeypatch, {"code0": flip})
    offsets, step = offset.measure("header", "comparator.spice", str(tmp_path), "typical", log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert [name for name, _, _ in decks] == ["typical", "typical_span2"]
    assert [plan[0][1:3] for _, plan, _ in decks] == list(offset.UNTRIMMED_SPANS)
    assert offsets[0] == pytest.approx(flip * 1e3, abs=0.015)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_measure_keeps_given_spans(monkeypatch, tmp_path):
    decks = _fake_decks(monkeypatch, {"code17": 0.0004})
    offsets, _ = offset.measure("header", "comparator.spice", str(tmp_path), "corner", searches=(17,),
                                spans=blocks.SPANS, log=lambda text: None)
    assert [plan[0][1:3] for _, plan, _ in decks] == [blocks.SPANS[0]]
    assert offsets[17] == pytest.approx(0.4, abs=0.4)


def test_measure_needs_a_span(monkeypatch, tmp_path):
    _fake_decks(monkeypatch, {"code0": 0.0})
    with pytest.raises(MeasurementError):
        offset.measure("header", "comparator.spice", str(tmp_path), "typical", spans=(), log=lambda text: None)


def test_missing_run_fails():
    lines = _log(SAMPLED, {"low": 0.001, "high": 0.0011}).splitlines()
    low_steps = SAMPLED[0].spans[0][1]
    print(f"{len(lines) - 1} result lines")
    for kept in (lines[:1 + low_steps - 1] + lines[1 + low_steps:], lines[:1 + low_steps] + STEP_LINES,
                 lines[:-1]):
        with pytest.raises(MeasurementError):
            _summary("\n".join(kept), SAMPLED)


def test_missing_offset_fails():
    with pytest.raises(MeasurementError):
        offset.shift({"low": 0.4})
    with pytest.raises(MeasurementError):
        offset.shift_figure({"high": 0.4})


def test_flat_plates_fail():
    # plates that do not follow the drive give no gain, so no offset can be referred to them
    lines = _log(SAMPLED, {"low": 0.001, "high": 0.0011}, step=False).splitlines()[1:]
    log = "\n".join(line.rsplit(" ", 1)[0] + " 0.0001" for line in lines)
    with pytest.raises(MeasurementError, match="gain"):
        _summary(log, SAMPLED, step=False)


def test_step_sign():
    # steps measured with the arrays swapped must not pass as positive
    log = _log(SAMPLED, {"low": 0.001, "high": 0.0011}, step=False) + "\nRESULT step 31 -0.0105\nRESULT step 15 0.0105"
    with pytest.raises(MeasurementError):
        _summary(log, SAMPLED)


@pytest.mark.parametrize("line", [
    "RESULT search low 0.001 1.2",
    "RESULT search low 0.001 high 0.00075",
    "RESULT search low 0.001 1.2 nan",
    "RESULT search low 0.001 1.2 0.00075 0.00075",
    "RESULT search low 0.001 1.2 0.00075e",
    "RESULT sweep low 0.001 1.2 0.00075",
    "RESULT step x 0.0105",
    "RESULT step 31 0.0105 0.0105",
    "RESULT step 31 inf",
    "RESULT step",
    "RESULT",
])
def test_garbled_line_fails(line):
    print(f"line {line!r}")
    with pytest.raises(MeasurementError):
        offset.parse_results(line)


def test_search_centred_on_a_later_search_fails():
    searches = [Search("high", 0, 2, offset.SHIFT_SPANS, centre="low"), Search("low", 0, 0, offset.TRIMMED_SPANS)]
    with pytest.raises(MeasurementError):
        offset.build_deck("/models/header.spice", "/cells/comparator.spice", VDD, searches)


def test_deck_drives_the_samples():
    deck = offset.build_deck("/models/header.spice", "/cells/comparator.spice", VDD, offset.sampled_searches(17))
    print(deck.splitlines()[0])
    assert deck.startswith("* comparator offset bench")
    low, high = offset.timing(0)["hold"], offset.timing(2)["hold"]
    print(f"hold at {low} ns after a sample at 0, {high} ns after 2 VDD")
    assert high - low == offset.SAMPLE_NS[2] - offset.SAMPLE_NS[0]
    assert f"alter @vbn[pwl] = [ 0n 0 6n 0 7n 0 {low}n 0 {low + 1}n 0 ]" in deck
    assert f"alter @vbn[pwl] = [ 0n 0 6n 0 7n 2.4 {high}n 2.4 {high + 1}n 1.2 ]" in deck
    assert f"alter @vbp[pwl] = [ 0n 0 6n 0 7n 1.2 {high}n 1.2 {high + 1}n 0 ]" in deck
    assert f"alter @vtrimen[pwl] = [ 0n 0 {high}n 0 {high + 0.3:g}n 1.2 ]" in deck
    assert "alter @vt4[dc] = 1.2\nalter @vt3[dc] = 0\nalter @vt2[dc] = 0\nalter @vt1[dc] = 0\nalter @vt0[dc] = 1.2" in deck
    assert deck.count("Xc") == 32
    assert "Xdut inp inn clkc trimen phz phser trim4 trim3 trim2 trim1 trim0 out vdd rail vss comparator" in deck
    assert "let centre = flip_low" in deck
    assert ".ic v(xdut.q)=0 v(xdut.qb)={vdd}\n" in deck


def test_deck_steps():
    # search runs go to the decision; step runs stop at CLKC and read no decision; every run
    # keeps the 0.2 ns step cap, which a fourth argument to tran would lift
    deck = offset.build_deck("/models/header.spice", "/cells/comparator.spice", VDD, offset.sampled_searches(0))
    steps = deck.split("* step ")[1:]
    searches = deck.split("* step ")[0].split("* search ")[1:]
    print(steps[0])
    assert len(steps) == len(offset.STEP_CODES) and len(searches) == 2
    low = offset.timing(0)
    for text in steps:
        assert f"tran {offset.TIME_STEP} {low['evaluate']}n\n" in text and "decision" not in text
        assert f"at={low['held']}n" in text
    for text, sample in zip(searches, (0, 2)):
        times = offset.timing(sample)
        assert f"tran {offset.TIME_STEP} {times['stop']}n\n" in text
        assert f"meas tran decision find v(out) at={times['decide']}n" in text
        assert times["decide"] - times["evaluate"] == 30
    assert len([line for line in deck.splitlines() if line.startswith("tran ")]) == 4
