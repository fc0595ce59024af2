"""Top-plate residues"""

import math

import numpy as np
import pytest

from dhasar import residue

VDD = 1.2
LSB = 2 * VDD / 256


def ideal(position, gain=0.9):
    """Residues of an ideal SAR for an input at position LSB above zero, in volts."""
    values = [gain * (position - 128) * LSB]
    for step in residue.STEPS_LSB:
        values.append(values[-1] - math.copysign(step * gain * LSB, values[-1]))
    return values


# Known sequences
def test_hand_worked_sequence():
    # Centre of code 178 (10110010): 50.5, -13.5, 18.5, 2.5, -5.5, -1.5, 0.5, -0.5 LSB
    values = [value * LSB for value in (50.5, -13.5, 18.5, 2.5, -5.5, -1.5, 0.5, -0.5)]
    assert residue.position(values, 178) == pytest.approx(178.5)
    assert residue.error(values, 178) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code", [0, 5, 51, 128, 178, 250, 255])
def test_code_centre_has_no_error(code):
    values = ideal(code + 0.5)
    print(f"code {code}: residues {[round(value * 1e3, 2) for value in values]} mV")
    assert residue.error(values, code, code) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code, shift", [(178, 0.2), (178, -0.3), (77, 0.45), (0, -0.1), (255, 0.4)])
def test_input_off_centre(code, shift):
    assert residue.position(ideal(code + 0.5 + shift), code) == pytest.approx(code + 0.5 + shift)
    assert residue.error(ideal(code + 0.5 + shift), code) == pytest.approx(abs(shift))


def test_error_scales_with_the_last_step_not_the_gain():
    assert residue.error(ideal(100.7, gain=0.5), 100) == pytest.approx(0.2)
    assert residue.error(ideal(100.7, gain=1.0), 100) == pytest.approx(0.2)


def test_wrong_last_decision():
    # The input lies 0.2 LSB into code 101, but the last decision read 0
    values = ideal(101.2)
    assert residue.error(values, 100) == pytest.approx(0.7)
    assert residue.error(values, 100, intended=101) == pytest.approx(0.3)


def test_steps_in_units_of_the_last():
    assert residue.steps(ideal(178.5), 178) == pytest.approx([64, 32, 16, 8, 4, 2, 1])


# Sequences that must fail
def test_swapped_sign_fails():
    values = [-value for value in ideal(178.5)]
    with pytest.raises(residue.ResidueError):
        residue.error(values, 178)


def test_reversed_bit_order_fails():
    with pytest.raises(residue.ResidueError):
        residue.error(ideal(178.5), 77)


@pytest.mark.parametrize("values", [ideal(178.5)[:7], ideal(178.5)[:6] + [None, 0.001],
                                    ideal(178.5)[:7] + [math.nan]])
def test_missing_sample_fails(values):
    with pytest.raises(residue.ResidueError):
        residue.error(values, 178)


def test_flat_last_step_fails():
    values = ideal(178.5)
    values[-1] = values[-2]
    with pytest.raises(residue.ResidueError):
        residue.error(values, 178)


@pytest.mark.parametrize("code", [256, -1, 12.0, True])
def test_code_outside_range_fails(code):
    with pytest.raises(residue.ResidueError):
        residue.error(ideal(178.5), code)


# Read times and sampling
def test_read_times_fall_before_each_decision():
    times = residue.read_times(1e-6, 1, 100e-9)
    assert times[0] == pytest.approx(1e-6 + 249e-9)
    assert times[-1] == pytest.approx(1e-6 + 949e-9)
    slow = residue.read_times(1e-6, 8, 100e-9)
    assert slow[0] - times[0] == pytest.approx(700e-9)


def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    assert residue.sample(time, [0.0, 1.0, 3.0], [0.5e-9, 1.5e-9]) == pytest.approx([0.5, 2.0])


def test_sample_outside_run_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(residue.ResidueError):
        residue.sample(time, [0.0, 1.0, 3.0], [0.5e-9, 2.5e-9])
