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
