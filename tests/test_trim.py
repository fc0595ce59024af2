"""Trim code and offset result parsing."""

import math

import pytest

from dhasar import blocks, offset, trim


# code from offset and step
@pytest.mark.parametrize("offset_mv, step_mv, code", [
    (0.0, 0.7, 0),
    (0.34, 0.7, 0),
    (2.8, 0.7, 16 + 4),
    (-2.8, 0.7, 4),
    (5.6, 1.4, 16 + 4),
    (5.6, 0.7, 16 + 8),
    (-7.0, 0.7, 10),
    (0.36, 0.7, 16 + 1),
    (-0.36, 0.7, 1),
])
def test_code(offset_mv, step_mv, code):
    print(f"offset {offset_mv} mV, step {step_mv} mV -> code {code}")
    assert trim.trim_code(offset_mv, step_mv) == code


def test_code_cancels_offset():
    # raising INP by the code's steps must bring the flip point near zero
    for offset_mv in (-9.1, -3.3, -0.5, 0.5, 3.3, 9.1):
        code = trim.trim_code(offset_mv, 0.7)
        left = offset_mv - trim.code_steps(code) * 0.7
        print(f"offset {offset_mv} mV, code {code}, left {left:.3f} mV")
        assert abs(left) <= 0.35 + 1e-9


def test_clamp():
    assert trim.trim_code(30.0, 0.7) == 31
    assert trim.trim_code(-30.0, 0.7) == 15
    assert trim.trim_code(10.5, 0.7) == 31


def test_steps_and_bits():
    assert trim.code_steps(31) == 15
    assert trim.code_steps(15) == -15
    assert trim.code_steps(16 + 3) == 3
    assert trim.code_steps(3) == -3
    assert trim.code_bits(16 + 5) == [1, 0, 1, 0, 1]
    assert trim.code_bits(6) == [0, 0, 1, 1, 0]


@pytest.mark.parametrize("offset_mv, step_mv", [
    (None, 0.7), (1.0, None), (math.nan, 0.7), (1.0, math.nan), (math.inf, 0.7),
    ("1.0", 0.7), ("garbled", 0.7), (1.0, 0.0), (1.0, -0.7), (True, 0.7),
])
def test_bad_input(offset_mv, step_mv):
    with pytest.raises(ValueError):
        trim.trim_code(offset_mv, step_mv)


@pytest.mark.parametrize("code", [-1, 32, 2.0, None, "3"])
def test_bad_code(code):
    with pytest.raises(ValueError):
        trim.code_steps(code)


# offset from search results
def _runs(flip, vdd=1.2):
    return [(vdd if difference > flip else 0.0, difference)
            for difference in (-0.02, -0.01, -0.004, -0.001, 0.0005, 0.003, 0.012)]


def test_flip_point():
    assert offset.flip_point(_runs(0.002), 1.2) == pytest.approx(0.00175)
    assert offset.flip_point(_runs(-0.002), 1.2) == pytest.approx(-0.0025)


def test_flip_point_out_of_span():
    with pytest.raises(offset.MeasurementError):
        offset.flip_point(_runs(0.1), 1.2)
    with pytest.raises(offset.MeasurementError):
        offset.flip_point(_runs(-0.1), 1.2)


def test_flip_point_not_monotonic():
    runs = [(0.0, 0.004), (1.2, 0.001)]
    with pytest.raises(offset.MeasurementError):
        offset.flip_point(runs, 1.2)


def _log(step_lines=True):
    lines = ["Circuit: comparator offset bench"]
    flip = -0.0013
    for difference in (0.0, -0.03, -0.015, -0.0075, -0.00375, -0.001875, -0.0009375, -0.00140625,
                       -0.00164062, -0.00152344, -0.00146484, -0.00143555, -0.0014502):
        node = 0.9 * difference
        level = 1.2 if node > flip else 8e-08
        lines.append(f"RESULT search 0 {difference} {level} {node:.7g} {node:.7g}")
    if step_lines:
        lines.append("RESULT step 31 -1.1E-06 0.010499")
        lines.append("RESULT step 15 -1.1E-06 -0.010501")
    return "\n".join(lines)


def test_summarize():
    offsets, step = offset.summarize(offset.parse_results(_log()), (0,), True, 1.2)
    print(f"offset {offsets[0]:.4f} mV, step {step:.4f} mV")
    assert offsets[0] == pytest.approx(-1.3, abs=0.01)
    assert step == pytest.approx(0.7, abs=1e-3)


def test_summarize_step_sign():
    # steps measured with the arrays swapped must not pass as positive
    log = _log(False) + "\nRESULT step 31 0 -0.0105\nRESULT step 15 0 0.0105"
    with pytest.raises(offset.MeasurementError):
        offset.summarize(offset.parse_results(log), (0,), True, 1.2)


def test_missing_runs():
    log = "\n".join(_log().splitlines()[:5])
    with pytest.raises(offset.MeasurementError):
        offset.summarize(offset.parse_results(log), (0,), True, 1.2)
    with pytest.raises(offset.MeasurementError):
        offset.summarize(offset.parse_results(_log(False)), (0,), True, 1.2)


@pytest.mark.parametrize("line", [
    "RESULT search 0 0.001 1.2 0.0009",
    "RESULT search x 0.001 1.2 0.0009 0.0009",
    "RESULT search 0 0.001 high 0.0009 0.0009",
    "RESULT search 0 0.001 1.2 nan 0.0009",
    "RESULT sweep 0 0.001 1.2 0.0009 0.0009",
    "RESULT search 0 0.0009 0.0009",
    "RESULT step 31 0 1.2 -1.1E-06 0.010499",
    "RESULT step 31 0.010499",
    "RESULT step 31 -1.1E-06 inf",
    "RESULT step",
    "RESULT",
])
def test_garbled_results(line):
    with pytest.raises(offset.MeasurementError):
        offset.parse_results(line)


# Offset left after trim
def test_negative_residual_fails_the_row():
    # A -5 mV residual must be judged as 5 mV against the 2 mV maximum, never as -5 mV.
    assert trim.residual_figure(-5.0) == pytest.approx(5.0)
    assert trim.residual_figure(-5.0) > 2.0


def test_residual_keeps_its_size():
    assert trim.residual_figure(1.5) == pytest.approx(1.5)
    assert trim.residual_figure(-0.25) == pytest.approx(0.25)


@pytest.mark.parametrize("bad", [None, float("nan"), "1.2", float("inf")])
def test_garbled_residual_fails(bad):
    with pytest.raises(ValueError):
        trim.residual_figure(bad)


# Offset searches over narrow spans first
def _bisect_log(flip, span_v, steps, code=0, vdd=1.2):
    """Return the RESULT lines of a search as the deck bisects it, and the two step runs."""
    lines, low, high = [], -span_v, span_v
    for _ in range(steps):
        middle = (low + high) / 2
        level = vdd if middle > flip else 8e-08
        lines.append(f"RESULT search {code} {middle:.9g} {level} {middle:.9g} {middle:.9g}")
        if level > 0.5 * vdd:
            high = middle
        else:
            low = middle
    lines.append("RESULT step 31 -1.1E-06 0.010499")
    lines.append("RESULT step 15 -1.1E-06 -0.010501")
    return "\n".join(lines)


@pytest.mark.parametrize("spans", [offset.UNTRIMMED_SPANS, offset.TRIMMED_SPANS, blocks.SPANS])
@pytest.mark.parametrize("flip", [0.00131, -0.00097, 0.00002, -0.0017])
def test_narrow_span_gives_the_wide_figure(spans, flip):
    figures = []
    for span_v, steps in spans:
        offsets, _ = offset.summarize(offset.parse_results(_bisect_log(flip, span_v, steps)), (0,), True, 1.2, steps)
        figures.append(offsets[0])
    print(f"flip {flip * 1e3} mV: {figures} mV over spans {spans}")
    assert figures[0] == pytest.approx(figures[-1], abs=1e-6)
    span_v, steps = spans[-1]
    assert figures[0] == pytest.approx(flip * 1e3, abs=1e3 * span_v / 2 ** steps)


def _fake_decks(monkeypatch, flip):
    runs = []

    def run_deck(workdir, name, header_text, build, note="", log=print):
        deck = build("/models/header.spice")
        span_v = float(deck.split("let hi = ")[1].split("\n")[0])
        steps = int(deck.split("while k < ")[1].split("\n")[0])
        runs.append((name, span_v, steps))
        return _bisect_log(flip, span_v, steps)

    monkeypatch.setattr(offset.ngspice, "run_deck", run_deck)
    monkeypatch.setattr(offset.ngspice, "header_vdd", lambda text: 1.2)
    monkeypatch.setattr(offset.os.path, "isfile", lambda path: True)
    return runs


def test_measure_in_span_runs_once(monkeypatch, tmp_path):
    runs = _fake_decks(monkeypatch, 0.0004)
    offsets, step = offset.measure("header", "comparator.spice", str(tmp_path), "corner", spans=offset.TRIMMED_SPANS,
                                   log=lambda text: None)
    print(f"runs {runs}, offset {offsets[0]:.4f} mV")
    assert [(span_v, steps) for _, span_v, steps in runs] == [offset.TRIMMED_SPANS[0]]
    assert offsets[0] == pytest.approx(0.4, abs=0.015)
    assert step == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("flip", [0.009, -0.0123])
def test_measure_widens_the_span(monkeypatch, tmp_path, flip):
    # an offset of 9 or -12.3 mV lies outside the first span, so the search runs again wide
    runs = _fake_decks(monkeypatch, flip)
    offsets, _ = offset.measure("header", "comparator.spice", str(tmp_path), "typical", log=lambda text: None)
    print(f"runs {runs}, offset {offsets[0]:.4f} mV")
    assert [name for name, _, _ in runs] == ["typical", "typical_span2"]
    assert [(span_v, steps) for _, span_v, steps in runs] == list(offset.UNTRIMMED_SPANS)
    assert offsets[0] == pytest.approx(flip * 1e3, abs=0.015)


def test_measure_fails_beyond_the_last_span(monkeypatch, tmp_path):
    runs = _fake_decks(monkeypatch, 0.07)
    with pytest.raises(offset.OutsideSpan):
        offset.measure("header", "comparator.spice", str(tmp_path), "typical", log=lambda text: None)
    assert len(runs) == len(offset.UNTRIMMED_SPANS)


def test_measure_needs_a_span(monkeypatch, tmp_path):
    _fake_decks(monkeypatch, 0.0)
    with pytest.raises(offset.MeasurementError):
        offset.measure("header", "comparator.spice", str(tmp_path), "typical", spans=(), log=lambda text: None)


def test_step_records_carry_no_decision():
    records = offset.parse_results("RESULT step 31 -1.1E-06 0.010499\nRESULT search 0 0.001 1.2 0.0009 0.00091")
    print(f"records {records}")
    assert records[0] == ("step", 31, None, None, -1.1e-06, 0.010499)
    assert records[1] == ("search", 0, 0.001, 1.2, 0.0009, 0.00091)


def test_step_runs_stop_before_the_clock():
    # a step run reads only the held difference, before CLKC rises at 40 ns; a search run
    # goes on to the decision at 88 ns
    deck = offset.build_deck("/models/header.spice", "/cells/comparator.spice", (0,), True, 1.2)
    steps = deck.split("* step ")[1:]
    search = deck.split("* search ")[1].split("* step ")[0]
    print(steps[0])
    assert len(steps) == len(offset.STEP_CODES)
    for text in steps:
        assert "tran 0.2n 40n" in text and "decision" not in text
        assert "at=39n" in text and "at=21n" in text
    assert "tran 0.2n 90n" in search and "meas tran decision find v(out) at=88n" in search
