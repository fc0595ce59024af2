"""Standard-cell drive model"""

import math

import pytest

from dhasar import drive


# Ramp through one RC
def test_midpoint_limits():
    assert drive.ramp_midpoint(100e-12, 0) == pytest.approx(50e-12)
    assert drive.ramp_midpoint(1e-15, 100e-12) == pytest.approx(math.log(2) * 100e-12, rel=1e-3)
    # A ramp much longer than the RC lags it by one RC
    assert drive.ramp_midpoint(10e-9, 10e-12) == pytest.approx(5e-9 + 10e-12, rel=1e-4)


def test_time_constant_inverts_the_midpoint():
    for tau in (5e-12, 50e-12, 400e-12):
        assert drive.time_constant(40e-12, drive.ramp_midpoint(40e-12, tau)) == pytest.approx(tau, rel=1e-6)


def test_half_swing_before_the_ramp_middle_fails():
    with pytest.raises(drive.DriveError):
        drive.time_constant(100e-12, 40e-12)


# Fit of a synthetic buffer with a known answer
def synthetic(resistance, load, ramp, start=1e-9, extra=drive.EXTRA_CAP):
    free_mid = start + ramp / 2
    return (0.8 * ramp, free_mid, start + drive.ramp_midpoint(ramp, resistance * load),
            start + drive.ramp_midpoint(ramp, resistance * (load + extra)))


@pytest.mark.parametrize("resistance, load, ramp", [(4e3, 23e-15, 34e-12), (2e3, 23e-15, 34e-12),
                                                    (4e3, 46e-15, 100e-12)])
def test_fit_recovers_resistance_and_load(resistance, load, ramp):
    found = drive.fit(*synthetic(resistance, load, ramp))
    print(found)
    assert found["resistance"] == pytest.approx(resistance, rel=1e-4)
    assert found["load"] == pytest.approx(load, rel=1e-4)
    assert found["ramp"] == pytest.approx(ramp)


def test_swapped_loads_fail():
    free_edge, free_mid, near, far = synthetic(4e3, 23e-15, 34e-12)
    with pytest.raises(drive.DriveError):
        drive.fit(free_edge, free_mid, far, near)


# Result lines
LOG = "\n".join(f"RESULT {load}_{edge}_{kind} 1.5e-10" for load in drive.LOADS for edge in drive.EDGES
                for kind in ("mid", "edge"))


def test_parse_reads_every_result():
    found = drive.parse("Circuit: drive\n" + LOG + "\nDone\n", drive.LOADS)
    assert len(found) == 12
    assert found["far_fall_edge"] == pytest.approx(1.5e-10)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("RESULT near_rise_mid 1.5e-10\n", ""),
    lambda text: text.replace("RESULT far_fall_edge 1.5e-10", "RESULT far_fall_edge garbage"),
    lambda text: text.replace("RESULT free_rise_edge 1.5e-10", "RESULT free_rise_edge -1e-12"),
    lambda text: text.replace("RESULT free_fall_mid 1.5e-10", "RESULT free_fall_mid"),
])
def test_parse_fails_on_a_missing_or_garbled_result(change):
    with pytest.raises(drive.DriveError):
        drive.parse(change(LOG), drive.LOADS)


def test_measure_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(drive.DriveError):
        drive.measure(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2)
