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
    offsets, step = _summary(_log(SAMPLED, {"low": 0.002, "high": -0.001, "last": 0.0043}, LAST), SAMPLED, LAST)
    print(f"offsets {offsets}, step {step} mV")
    assert offsets["low"] == pytest.approx(2.0, abs=0.02)
    assert offsets["high"] == pytest.approx(-1.0, abs=0.02)
    assert offsets["last"] == pytest.approx(4.3, abs=0.02)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_charge_on_the_plate_counts():
    # Charge that the high sample leaves on the plates must show as a shift, though the
    # comparator itself flips at the same held difference after both samples.
    log = _log(SAMPLED, {"low": 0.001, "high": 0.001, "last": 0.001}, LAST, held_offsets={"high": -0.0006})
    offsets, _ = _summary(log, SAMPLED, LAST)
    print(f"offsets {offsets}")
    assert offsets["low"] == pytest.approx(1.0, abs=0.02)
    assert offset.shift(offsets) == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("low_flip, high_flip", [(0.001, 0.00115), (0.00115, 0.001), (-0.002, -0.0019)])
def test_shift_sign_and_magnitude(low_flip, high_flip):
    chosen = {"low": LAST["low"], "high": 0, "last": LAST["last"]}
    flips = {"low": low_flip, "high": high_flip, "last": low_flip}
    offsets, _ = _summary(_log(SAMPLED, flips, chosen), SAMPLED, chosen)
    expected = 1e3 * (high_flip - low_flip)
    print(f"flips {low_flip} and {high_flip} V, shift {offset.shift(offsets):.4f} mV")
    assert offset.shift(offsets) == pytest.approx(expected, abs=0.03)
    assert offset.shift_figure(offsets) == pytest.approx(abs(expected), abs=0.03)


def test_negative_shift_fails_the_row():
    # A shift of -2 mV must be judged as 2 mV against the 1 mV maximum, never as -2 mV
    offsets, _ = _summary(_log(SAMPLED, {"low": 0.003, "high": 0.001, "last": 0.003}, LAST), SAMPLED, LAST)
    print(f"shift {offset.shift(offsets):.4f} mV")
    assert offset.shift(offsets) < 0
    assert offset.shift_figure(offsets) > 1.0


def test_order_of_results_does_not_matter():
    lines = _log(SAMPLED, {"low": 0.0012, "high": 0.00108, "last": 0.00121}).splitlines()
    forward = _summary("\n".join(lines), SAMPLED)
    backward = _summary("\n".join(reversed(lines)), SAMPLED)
    print(f"forward {forward}, backward {backward}")
    assert backward[0] == pytest.approx(forward[0])
    assert backward[1] == pytest.approx(forward[1])


def test_shift_beyond_the_span_fails():
    # a shift of about 7 mV lies outside the high search on its first and last span, which must
    # fail and not clamp
    for chosen in ({}, LAST):
        log = _log(SAMPLED, {"low": 0.0, "high": 0.007, "last": 0.0}, chosen)
        with pytest.raises(offset.SearchOutsideSpan, match="outside the search span") as caught:
            _summary(log, SAMPLED, chosen)
        assert caught.value.label == "high"


@pytest.mark.parametrize("spans", [offset.UNTRIMMED_SPANS, offset.TRIMMED_SPANS, offset.SHIFT_SPANS, offset.LAST_SPANS,
                                   blocks.SPANS])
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
        flips = {"low": low_flip, "high": high_flip, "last": low_flip}
        first, _ = _summary(_log(SAMPLED, flips), SAMPLED)
        chosen = {"low": 0, "high": len(offset.SHIFT_SPANS) - 1}
        wide, _ = _summary(_log(SAMPLED, flips, chosen), SAMPLED, chosen)
        print(f"first spans {first}, last high span {wide}")
        assert first["high"] == pytest.approx(wide["high"], abs=1e-6)


def _deck_plan(deck):
    """The search of a search deck as (label, half span, runs, centre), or None for a start deck."""
    sections = deck.split("* search ")[1:]
    if not sections:
        return None
    assert len(sections) == 1
    section = sections[0]
    label = section.split("\n")[0].strip()
    steps = int(section.split("while k < ")[1].split("\n")[0])
    low = float(section.split("let lo = ")[1].split("\n")[0])
    high = float(section.split("let hi = ")[1].split("\n")[0])
    return label, (high - low) / 2, steps, (high + low) / 2


def _fake_decks(monkeypatch, flips):
    """Let run and measure call a comparator that flips where told, and list what each deck ran."""
    decks = []

    def run_deck(workdir, name, header_text, build, note="", log=print):
        deck = build("/models/header.spice")
        plan = _deck_plan(deck)
        decks.append((name, plan, deck.count("* step "), deck.count("* start ")))
        if plan is None:
            return "\n".join(STEP_LINES if "* step " in deck else [])
        label, span_v, steps, centre = plan
        lines, _ = _bisect(label, flips[label], centre - span_v, centre + span_v, steps)
        return "\n".join(lines)

    monkeypatch.setattr(offset.ngspice, "run_deck", run_deck)
    monkeypatch.setattr(offset.ngspice, "header_vdd", lambda text: VDD)
    monkeypatch.setattr(offset.os.path, "isfile", lambda path: True)
    monkeypatch.setattr(offset, "read_state", lambda path: {"inp": 0.6, "inn": 0.6})
    return decks


def _flat(pairs):
    return [value for pair in pairs for value in pair]


def _names(decks):
    return [name for name, _, _, _ in decks]


def test_run_in_span_runs_once(monkeypatch, tmp_path):
    decks = _fake_decks(monkeypatch, {"low": 0.0012, "high": 0.00131, "last": 0.00115})
    offsets, step = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert _names(decks) == ["corner", "corner_low", "corner_high", "corner_last"]
    assert decks[0][2:] == (len(offset.STEP_CODES), 3)
    assert decks[1][2:] == decks[2][2:] == decks[3][2:] == (0, 0)
    assert offsets["last"] == pytest.approx(1.15, abs=0.03)
    assert offset.shift(offsets) == pytest.approx(0.11, abs=0.03)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_run_widens_only_the_high_search(monkeypatch, tmp_path):
    # a 0.6 mV shift lies outside the high search's first span: it runs again, centred on the
    # low search's flip, and neither the start nor the step runs are repeated
    decks = _fake_decks(monkeypatch, {"low": 0.0012, "high": 0.0018, "last": 0.0012})
    offsets, step = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert _names(decks) == ["corner", "corner_low", "corner_high", "corner_high_span2", "corner_last"]
    label, span_v, steps, centre = decks[3][1]
    assert label == "high"
    assert (span_v, steps) == pytest.approx(offset.SHIFT_SPANS[1])
    assert centre == pytest.approx(0.0012 / GAIN, abs=2e-5)
    assert offset.shift(offsets) == pytest.approx(0.6, abs=0.03)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_run_widens_the_low_search_before_the_high_one(monkeypatch, tmp_path):
    # a 4 mV residual lies outside the low search's first span; the high search runs once, on
    # its first span around the low search's final flip
    decks = _fake_decks(monkeypatch, {"low": 0.004, "high": 0.0041, "last": 0.0041})
    offsets, _ = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert _names(decks) == ["corner", "corner_low", "corner_low_span2", "corner_high", "corner_last"]
    assert decks[2][1][1:3] == pytest.approx(offset.TRIMMED_SPANS[1])
    assert decks[3][1][1:3] == pytest.approx(offset.SHIFT_SPANS[0])
    assert decks[3][1][3] == pytest.approx(0.004 / GAIN, abs=2e-5)
    assert offsets["low"] == pytest.approx(4.0, abs=0.03)
    assert offset.shift(offsets) == pytest.approx(0.1, abs=0.03)


def test_run_fails_beyond_the_last_span(monkeypatch, tmp_path):
    # a 9 mV shift misses every span of the high search: one deck on each, then an error
    decks = _fake_decks(monkeypatch, {"low": 0.0, "high": 0.009, "last": 0.0})
    with pytest.raises(offset.SearchOutsideSpan):
        offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    assert _flat(plan[1:3] for name, plan, _, _ in decks if name.startswith("corner_high")) == \
        pytest.approx(_flat(offset.SHIFT_SPANS))


@pytest.mark.parametrize("flip", [0.009, -0.0123])
def test_measure_widens_the_span(monkeypatch, tmp_path, flip):
    # an untrimmed offset of 9 or -12.3 mV lies outside the first span, so the search runs again wide
    decks = _fake_decks(monkeypatch, {"code0": flip})
    offsets, step = offset.measure("header", "comparator.spice", str(tmp_path), "typical", log=lambda text: None)
    print(f"decks {decks}, offsets {offsets}")
    assert _names(decks) == ["typical", "typical_code0", "typical_code0_span2"]
    assert _flat(plan[1:3] for _, plan, _, _ in decks[1:]) == pytest.approx(_flat(offset.UNTRIMMED_SPANS))
    assert offsets[0] == pytest.approx(flip * 1e3, abs=0.015)
    assert step == pytest.approx(0.7, abs=1e-6)


def test_measure_keeps_given_spans(monkeypatch, tmp_path):
    decks = _fake_decks(monkeypatch, {"code17": 0.0004})
    offsets, _ = offset.measure("header", "comparator.spice", str(tmp_path), "corner", searches=(17,),
                                spans=blocks.SPANS, log=lambda text: None)
    assert _flat(plan[1:3] for _, plan, _, _ in decks[1:]) == pytest.approx(list(blocks.SPANS[0]))
    assert offsets[17] == pytest.approx(0.4, abs=0.4)


def test_measure_needs_a_span(monkeypatch, tmp_path):
    _fake_decks(monkeypatch, {"code0": 0.0})
    with pytest.raises(MeasurementError):
        offset.measure("header", "comparator.spice", str(tmp_path), "typical", spans=(), log=lambda text: None)


def test_missing_run_fails():
    lines = _log(SAMPLED, {"low": 0.001, "high": 0.0011, "last": 0.001}).splitlines()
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
    lines = _log(SAMPLED, {"low": 0.001, "high": 0.0011, "last": 0.001}, step=False).splitlines()[1:]
    log = "\n".join(line.rsplit(" ", 1)[0] + " 0.0001" for line in lines)
    with pytest.raises(MeasurementError, match="gain"):
        _summary(log, SAMPLED, step=False)


def test_step_sign():
    # steps measured with the arrays swapped must not pass as positive
    log = _log(SAMPLED, {"low": 0.001, "high": 0.0011, "last": 0.001}, step=False) + \
        "\nRESULT step 31 -0.0105\nRESULT step 15 0.0105"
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


def test_search_centred_on_a_later_search_fails(monkeypatch, tmp_path):
    _fake_decks(monkeypatch, {"low": 0.0, "high": 0.0})
    searches = [Search("high", 0, 2, offset.SHIFT_SPANS, centre="low"), Search("low", 0, 0, offset.TRIMMED_SPANS)]
    with pytest.raises(MeasurementError):
        offset.run("header", "comparator.spice", str(tmp_path), "corner", searches, log=lambda text: None)


def test_start_deck_drives_the_samples():
    deck = offset.start_deck("/models/header.spice", "/cells/comparator.spice", VDD, offset.sampled_searches(17))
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
    assert ".ic v(xdut.q)=0 v(xdut.qb)={vdd}\n" in deck


def test_start_deck_stops_before_the_test_step():
    # each sample's start run ends after the hold step and the closing of the isolation
    # switches, 1 ns before the test difference arrives, and every start keeps its nodes in a
    # raw file of its own
    deck = offset.start_deck("/models/header.spice", "/cells/comparator.spice", VDD, offset.sampled_searches(0))
    starts = deck.split("* step ")[0].split("* start ")[1:]
    steps = deck.split("* step ")[1:]
    assert len(starts) == 3 and len(steps) == len(offset.STEP_CODES)
    for text, sample in zip(starts, (0, 2)):
        times = offset.timing(sample)
        print(f"sample {sample}: hold {times['hold']} ns, restart {times['restart']} ns, test {times['test']} ns")
        assert times["hold"] + 5 <= times["restart"] == times["test"] - 1 < times["evaluate"] - 5
        assert f"tran {offset.TIME_STEP} {times['restart']}n\n" in text
        assert f"write code0_vin{sample}.raw all" in text
    low = offset.timing(0)
    for text in steps:
        assert f"tran {offset.SEARCH_STEP} {low['evaluate']}n\n" in text and "decision" not in text
        assert f"at={low['held']}n" in text
    assert "save all" in deck


def test_search_deck_starts_from_the_state():
    # the phases move earlier by the restart time, the test difference arrives 1 ns after it,
    # the decision is read 30 ns after CLKC, and every node of the state is set, the latch's too
    state = {"inp": 0.61, "inn": 0.59, "xdut.q": 0.0, "xdut.qb": 1.2}
    search = offset.sampled_searches(17)[1]
    deck = offset.search_deck("/models/header.spice", "/cells/comparator.spice", VDD, search, offset.SHIFT_SPANS[0],
                              0.0012, state)
    times = offset.timing(2)
    start = times["restart"]
    print(f"restart at {start} ns")
    assert f"tran {offset.SEARCH_STEP} {times['stop'] - start}n\n" in deck
    assert f"meas tran decision find v(out) at={times['decide'] - start}n" in deck
    assert times["decide"] - times["evaluate"] == 30
    assert f"alter @vclkc[pwl] = [ 0n 0 {times['evaluate'] - start}n 0 {times['evaluate'] - start + 0.3:g}n 1.2 ]" in deck
    assert f"alter @vdp[pwl] = [ 0 0 1n 0 2n $&half_p ]" in deck
    assert times["evaluate"] - times["test"] == 8
    assert "alter @vphz[pwl] = [ 0n 0 1n 0 ]" in deck
    assert "alter @vbn[pwl] = [ 0n 1.2 1n 1.2 ]" in deck
    assert "alter @vphser[pwl] = [ 0n 0 1n 0 ]" in deck
    assert "alter @vtrimen[pwl] = [ 0n 1.2 1n 1.2 ]" in deck
    assert ".ic v(inn)=0.59 v(inp)=0.61 v(xdut.q)=0 v(xdut.qb)=1.2" in deck
    assert ".ic v(xdut.q)=0 v(xdut.qb)={vdd}" not in deck
    low, high = float(deck.split("let lo = ")[1].split()[0]), float(deck.split("let hi = ")[1].split()[0])
    assert (low, high) == pytest.approx((0.0012 - offset.SHIFT_SPANS[0][0], 0.0012 + offset.SHIFT_SPANS[0][0]))


def test_last_decision_timing():
    # eight evaluations 100 ns apart, each DAC step 16 ns before its evaluation, and the runs of
    # the search restart after the last step, 1 ns before the test step
    first, last = offset.timing(0), offset.timing(0, offset.DECISIONS)
    print(f"evaluations {last['evaluations']} ns, restart {last['restart']} ns")
    assert offset.DECISIONS == 8
    assert last["evaluations"][0] == first["evaluate"] and last["hold"] == first["hold"]
    assert [later - earlier for earlier, later in zip(last["evaluations"], last["evaluations"][1:])] == [100] * 7
    assert last["evaluate"] - first["evaluate"] == 700
    assert last["steps"][0] == last["hold"] and last["steps"][-1] == last["evaluate"] - 16
    assert last["steps"][-1] < last["restart"] == last["test"] - 1 == last["evaluate"] - 9
    assert last["decide"] - last["evaluate"] == 30 and last["held"] == last["evaluate"] - 1


def test_lead_residues_are_a_conversion():
    # each residue is decided by its sign, the next one follows the binary step the other way,
    # and the last step lands on the flip
    residues = offset.lead_residues(offset.DECISIONS)
    print(f"residues {residues} LSB")
    assert len(residues) == 8 and residues[-1] == 0
    for index, (residue, following) in enumerate(zip(residues, residues[1:])):
        step = 2 ** (6 - index)
        assert abs(residue) >= 1
        assert following == residue - step if residue > 0 else following == residue + step
    assert offset.lead_residues(1) == [0]
    assert offset.lead_residues(3) == [-1, 1, 0]


@pytest.mark.parametrize("decision", [0, 9])
def test_decision_outside_a_conversion_fails(monkeypatch, tmp_path, decision):
    _fake_decks(monkeypatch, {"low": 0.0, "last": 0.0})
    searches = [Search("low", 0, 0, offset.TRIMMED_SPANS), Search("last", 0, 0, offset.LAST_SPANS, "low", decision)]
    with pytest.raises(MeasurementError, match="decision"):
        offset.run("header", "comparator.spice", str(tmp_path), "corner", searches, log=lambda text: None)
    with pytest.raises(MeasurementError):
        offset.lead_residues(decision)


def test_start_deck_clocks_seven_decisions():
    # the start of the last search clocks CLKC through seven decisions and steps the plates by
    # the residues, equal and opposite, and stops before the last step
    deck = offset.start_deck("/models/header.spice", "/cells/comparator.spice", VDD, offset.sampled_searches(0))
    text = deck.split("* start code0_vin0_decision8\n")[1].split("* step ")[0]
    times = offset.timing(0, offset.DECISIONS)
    clock = text.split("alter @vclkc[pwl] = [ ")[1].split(" ]")[0].split()
    points = [(float(time[:-1]), level) for time, level in zip(clock[::2], clock[1::2])]
    rises = [time for (time, level), (_, following) in zip(points, points[1:])
             if level == "0" and following == "1.2" and time < times["restart"]]
    print(f"CLKC rises at {rises} ns before the restart at {times['restart']} ns")
    assert rises == pytest.approx(times["evaluations"][:-1])
    assert f"tran {offset.LEAD_STEP} {times['restart']}n\n" in text
    assert "write code0_vin0_decision8.raw all" in text
    lsb = 2 * VDD / 256
    plates = {side: text.split(f"alter @v{side}[pwl] = [ ")[1].split(" ]")[0].split() for side in ("bp", "bn")}
    for residue, step in zip(offset.lead_residues(offset.DECISIONS), times["steps"]):
        if step >= times["restart"]:
            continue
        where = plates["bp"].index(f"{step + 1}n")
        high, low = float(plates["bp"][where + 1]), float(plates["bn"][where + 1])
        print(f"{step + 1} ns: {residue} LSB, plates {high} and {low} V")
        assert high - VDD == pytest.approx(residue * lsb / 2, abs=5e-6)
        assert low == pytest.approx(-residue * lsb / 2, abs=5e-6)


def test_search_deck_of_the_last_decision():
    # the last DAC step has returned the plates to their hold level before the restart, and the
    # test difference follows 8 ns before the eighth evaluation
    state = {"inp": 0.55, "inn": 0.54}
    search = offset.sampled_searches(17)[2]
    deck = offset.search_deck("/models/header.spice", "/cells/comparator.spice", VDD, search, offset.LAST_SPANS[0],
                              0.0004, state)
    times = offset.timing(0, offset.DECISIONS)
    print(f"restart at {times['restart']} ns, last DAC step at {times['steps'][-1]} ns")
    assert "alter @vdp[pwl] = [ 0 0 1n 0 2n $&half_p ]" in deck
    assert "alter @vbp[pwl] = [ 0n 1.2 1n 1.2 ]" in deck
    assert "alter @vbn[pwl] = [ 0n 0 1n 0 ]" in deck
    assert "alter @vclkc[pwl] = [ 0n 0 9n 0 9.3n 1.2 ]" in deck
    assert f"meas tran decision find v(out) at={times['decide'] - times['restart']}n" in deck
    assert f"meas tran vheld_p find v(inp) at={times['held'] - times['restart']}n" in deck
    assert "alter @vtrimen[pwl] = [ 0n 1.2 1n 1.2 ]" in deck


def test_last_search_widens_on_a_leaking_trim(monkeypatch, tmp_path):
    # a trim that leaks away moves the last decision's flip 4 mV from the first one's: the last
    # search widens around the first flip, and the figures keep their signs
    decks = _fake_decks(monkeypatch, {"low": -0.0007, "high": -0.0008, "last": -0.0047})
    offsets, _ = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=lambda text: None)
    print(f"decks {_names(decks)}, offsets {offsets}")
    assert _names(decks) == ["corner", "corner_low", "corner_high", "corner_last", "corner_last_span2"]
    assert decks[-1][1][3] == pytest.approx(-0.0007 / GAIN, abs=2e-5)
    assert offsets["low"] == pytest.approx(-0.7, abs=0.02)
    assert offsets["last"] == pytest.approx(-4.7, abs=0.02)


@pytest.mark.parametrize("points, start, expected", [
    ([(0, 0), (10, 0), (11, 1.0)], 10.5, [(0, 0.5), (0.5, 1.0)]),
    ([(0, 1.0), (5, 1.0), (5.3, 0)], 32, [(0, 0), (1, 0)]),
    ([(0, 0), (6, 0), (7, 2.4), (40, 2.4), (41, 1.2)], 32, [(0, 2.4), (8, 2.4), (9, 1.2)]),
    ([(0, 2.4), (6, 0)], 0, [(0, 2.4), (6, 0)]),
])
def test_shifted_waveform(points, start, expected):
    print(f"{points} from {start} ns")
    assert _flat(offset._shifted(points, start)) == pytest.approx(_flat(expected))


def _raw(path, names, rows):
    """An ASCII raw file of a transient with these vectors."""
    lines = ["Title: state", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_state_keeps_circuit_nodes(tmp_path):
    names = ["time", "v(inp)", "v(inn)", "v(vdd)", "v(bp_s)", "v(n.xdut.xm1.nsg13_lv_nmos#si)", "v(xdut.lp)", "i(vvdd)"]
    path = _raw(tmp_path / "state.raw", names, [[0, 0, 0, 1.2, 0, 0.1, 0.3, 1e-6],
                                                    [3.2e-8, 0.62, 0.58, 1.2, 1.2, 0.2, 1.1, 2e-6]])
    state = offset.read_state(path)
    print(f"state {state}")
    assert state == {"inp": 0.62, "inn": 0.58, "xdut.lp": 1.1}


def test_state_without_top_plates_fails(tmp_path):
    path = _raw(tmp_path / "state.raw", ["time", "v(xdut.lp)"], [[0, 0.3], [1e-9, 1.1]])
    with pytest.raises(MeasurementError, match="top plate"):
        offset.read_state(path)


def test_missing_state_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no state"):
        offset.read_state(str(tmp_path / "none.raw"))


def test_nan_state_fails(tmp_path):
    path = _raw(tmp_path / "state.raw", ["time", "v(inp)", "v(inn)"], [[0, 0, 0], [1e-9, "nan", 0.5]])
    with pytest.raises(MeasurementError, match="inp"):
        offset.read_state(path)


def _typical_fakes(monkeypatch, tmp_path, flip):
    runs = []

    def measure(text, netlist_path, workdir, name, searches=(0,), step=True, log=print, spans=None):
        runs.append(text)
        return {0: flip * 1e3}, 0.6

    monkeypatch.setattr(offset, "measure", measure)
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator\n.ends\n")
    return runs, str(netlist)


def test_typical_search_is_shared_by_the_corners(monkeypatch, tmp_path):
    # a second corner of the same sample reads the stored search; a comment line naming the
    # corner does not change the key, the seed does
    runs, netlist = _typical_fakes(monkeypatch, tmp_path, 0.0013)
    folder = str(tmp_path / "cache")
    first = offset.typical_search("* typical sample 3\n.option seed=3\n", netlist, str(tmp_path), folder,
                                  log=lambda text: None)
    again = offset.typical_search("* fast_hot sample 3\n.option seed=3\n", netlist, str(tmp_path), folder,
                                  log=lambda text: None)
    other = offset.typical_search("* typical sample 4\n.option seed=4\n", netlist, str(tmp_path), folder,
                                  log=lambda text: None)
    print(f"{first} {again} {other}, {len(runs)} runs")
    assert first == again == other == pytest.approx((1.3, 0.6))
    assert len(runs) == 2


def test_typical_search_reruns_for_another_netlist(monkeypatch, tmp_path):
    runs, netlist = _typical_fakes(monkeypatch, tmp_path, -0.0007)
    folder = str(tmp_path / "cache")
    offset.typical_search(".option seed=1\n", netlist, str(tmp_path), folder, log=lambda text: None)
    (tmp_path / "comparator.spice").write_text(".subckt comparator\nXM1 a b c d sg13_lv_nmos\n.ends\n")
    offset.typical_search(".option seed=1\n", netlist, str(tmp_path), folder, log=lambda text: None)
    assert len(runs) == 2


def test_garbled_stored_search_fails(monkeypatch, tmp_path):
    runs, netlist = _typical_fakes(monkeypatch, tmp_path, 0.001)
    folder = tmp_path / "cache"
    offset.typical_search(".option seed=1\n", netlist, str(tmp_path), str(folder), log=lambda text: None)
    stored = next(folder.glob("*.json"))
    for text in ('{"offset_mv": 1.0}', "{not json"):
        stored.write_text(text)
        with pytest.raises((MeasurementError, offset.cache.CacheError)):
            offset.typical_search(".option seed=1\n", netlist, str(tmp_path), str(folder), log=lambda text: None)


def _stalling_decks(monkeypatch, tmp_path, message):
    """A comparator whose low search stops once at the search runs' step cap, with this log line."""
    decks = _fake_decks(monkeypatch, {"low": 0.0012, "high": 0.0013, "last": 0.0012})
    inner = offset.ngspice.run_deck
    failed, texts = [], {}

    def run_deck(workdir, name, header_text, build, note="", log=print):
        deck = build("/models/header.spice")
        texts[name] = deck
        if name == "corner_low" and not failed:
            failed.append(deck)
            (tmp_path / f"{name}.log").write_text(f"RESULT search low 0 1.32 0.0009\n{message}\n")
            raise offset.ngspice.SimulationError("ngspice reported: meas tran decision find v(out) at=54n failed!")
        return inner(workdir, name, header_text, build, note, log)

    monkeypatch.setattr(offset.ngspice, "run_deck", run_deck)
    return decks, failed, texts


def test_stalled_search_runs_again_at_the_finer_cap(monkeypatch, tmp_path):
    message = 'doAnalyses: TRAN:  Timestep too small; time = 3.1488e-08, timestep = 5e-22: trouble with node "phz"'
    decks, failed, texts = _stalling_decks(monkeypatch, tmp_path, message)
    offsets, _ = offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=print)
    print(f"decks {_names(decks)}")
    assert f"tran {offset.SEARCH_STEP} " in failed[0]
    assert f"tran {offset.TIME_STEP} " in texts["corner_low_fine"] and offset.TIME_STEP != offset.SEARCH_STEP
    assert _names(decks) == ["corner", "corner_low_fine", "corner_high", "corner_last"]
    assert offsets["low"] == pytest.approx(1.2, abs=0.02)


def test_other_failures_of_a_search_are_not_run_again(monkeypatch, tmp_path):
    decks, failed, _ = _stalling_decks(monkeypatch, tmp_path, "Error: no such vector v(out)")
    with pytest.raises(MeasurementError, match="failed"):
        offset.run("header", "comparator.spice", str(tmp_path), "corner", SAMPLED, log=print)
    assert _names(decks) == ["corner"]
