"""Trim code, flip point and residual figure."""

import math

import pytest

from dhasar import offset, trim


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
