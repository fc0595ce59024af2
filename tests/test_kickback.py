"""VIN pin excursions"""

import numpy as np
import pytest

from dhasar import kickback

TIME = np.arange(0, 40e-9, 0.1e-9)


def pin(level=1.0, kicks=()):
    """A pin at a level, with (start, stop, volts) steps on top."""
    values = np.full_like(TIME, level)
    for start, stop, volts in kicks:
        values[(TIME >= start) & (TIME < stop)] = volts
    return values


# Excursion beyond the range
@pytest.mark.parametrize("values, expected", [
    ([0.1, 2.5, 2.6], 0.2), ([2.6, 2.5, 0.1], 0.2), ([-0.3, 2.5], 0.3), ([2.5, -0.3], 0.3),
    ([-0.1, 2.7], 0.3), ([2.45, -0.1], 0.1), ([0.0, 2.4], 0.0)])
def test_excursion(values, expected):
    assert kickback.excursion(values, 0.0, 2.4) == pytest.approx(expected)


def test_excursion_of_nothing_fails():
    with pytest.raises(kickback.KickbackError):
        kickback.excursion([], 0.0, 2.4)


# Extremes in a window
def test_peaks_in_either_order():
    for first, second in ((2.9, -0.2), (-0.2, 2.9)):
        values = pin(kicks=[(10e-9, 11e-9, first), (20e-9, 21e-9, second)])
        (high, high_at), (low, low_at) = kickback.peaks(TIME, values, 5e-9, 30e-9)
        assert (high, low) == (2.9, -0.2)
        assert high_at == pytest.approx(10e-9 if first > second else 20e-9)
        assert low_at == pytest.approx(20e-9 if first > second else 10e-9)


def test_peaks_outside_the_window_are_ignored():
    values = pin(kicks=[(2e-9, 3e-9, 3.0)])
    (high, _), _ = kickback.peaks(TIME, values, 5e-9, 30e-9)
    assert high == 1.0


def test_empty_window_fails():
    with pytest.raises(kickback.KickbackError):
        kickback.peaks(TIME, pin(), 50e-9, 60e-9)


# Edges and onset
def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert kickback.crossing(time, np.array([0.0, 0.0, 2.0, 2.0]), 0.5, 0.0, 3e-9) == pytest.approx(1.25e-9)
    assert kickback.crossing(time, np.array([2.0, 2.0, 0.0, 0.0]), 0.5, 0.0, 3e-9) == pytest.approx(1.75e-9)
    assert kickback.crossing(time, np.array([0.0, 0.0, 2.0, 2.0]), 0.5, 2e-9, 3e-9) is None


def test_onset_is_where_the_pin_leaves_its_level():
    values = pin(kicks=[(12e-9, 13e-9, 1.5), (13e-9, 14e-9, 2.9)])
    assert kickback.onset(TIME, values, 5e-9, 13.5e-9) == pytest.approx(12e-9)


def test_onset_of_a_still_pin_fails():
    with pytest.raises(kickback.KickbackError):
        kickback.onset(TIME, pin(), 5e-9, 10e-9)


def test_transition_of_a_ramp():
    values = np.clip((TIME - 10e-9) / 2e-9, 0, 1) * 2.4
    begin, end = kickback.transition(TIME, values, 5e-9, 30e-9)
    assert begin == pytest.approx(10.2e-9)
    assert end == pytest.approx(11.8e-9)
    assert kickback.transition(TIME, 2.4 - values, 5e-9, 30e-9) == pytest.approx((begin, end))


def test_small_swing_is_no_transition():
    assert kickback.transition(TIME, np.clip((TIME - 10e-9) / 2e-9, 0, 1) * 0.05, 5e-9, 30e-9) is None


def test_cause_is_the_edge_in_transition():
    transitions = {"phser_h": (1e-9, 1.5e-9), "phsb_h": (3.8e-9, 4.3e-9), "phs_h": (4.5e-9, 6e-9),
                   "xdac.gs": (5.5e-9, 7e-9), "p1b_7": None}
    assert kickback.cause(4.0e-9, transitions) == "phsb_h"
    assert kickback.cause(5.0e-9, transitions) == "phs_h"
    assert kickback.cause(5.7e-9, transitions) == "xdac.gs"
    assert kickback.cause(4.45e-9, transitions) == "phs_h"
    assert kickback.cause(0.2e-9, transitions) == "phser_h"
    assert kickback.cause(1e-9, {"p1b_7": None}) is None
