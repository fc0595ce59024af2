"""Code-centre inputs, VCD results and raw files"""

from pathlib import Path

import numpy as np
import pytest

from dhasar import codes, rawfile

CASES = Path(__file__).parent / "cases"


# Code centres
def test_centre_of_code_zero_is_half_an_lsb():
    assert codes.centre_voltage(0, 1.2) == pytest.approx(1.2 * 2 / 256 / 2)


def test_centre_of_full_scale_code():
    assert codes.centre_voltage(255, 1.2) == pytest.approx(2.3953125)
    assert codes.centre_voltage(128, 1.08) == pytest.approx(1.08 * 257 / 256)


@pytest.mark.parametrize("code", [-1, 256, 3.5])
def test_code_outside_range_fails(code):
    with pytest.raises(codes.CodeError):
        codes.centre_voltage(code, 1.2)


def test_nonpositive_supply_fails():
    with pytest.raises(codes.CodeError):
        codes.centre_voltage(10, 0)


def test_first_edge_is_a_rising_edge():
    assert codes.first_edge(520e-9, 100e-9) == pytest.approx(550e-9)
    assert codes.first_edge(550e-9, 100e-9) == pytest.approx(550e-9)


# Results from the controller
def test_vcd_gives_data_at_each_done():
    found = codes.read_vcd(CASES / "done_codes.vcd")
    assert [code for _, code in found] == [0b10000001, 0b01100000]
    assert found[0][0] == pytest.approx(1e-6)
    assert found[1][0] == pytest.approx(2e-6)


def test_vcd_without_done_fails(tmp_path):
    text = (CASES / "done_codes.vcd").read_text().replace(" done ", " ready ")
    (tmp_path / "no_done.vcd").write_text(text)
    with pytest.raises(codes.CodeError):
        codes.read_vcd(tmp_path / "no_done.vcd")


def test_garbled_vcd_fails(tmp_path):
    text = (CASES / "done_codes.vcd").read_text().replace("#2000000", "#2000000\n1 garbage here")
    (tmp_path / "garbled.vcd").write_text(text)
    with pytest.raises(codes.CodeError):
        codes.read_vcd(tmp_path / "garbled.vcd")


def test_unknown_data_gives_no_code(tmp_path):
    text = (CASES / "done_codes.vcd").read_text().replace("#1000000\n1!", "#1000000\nx!")
    (tmp_path / "unknown.vcd").write_text(text)
    assert codes.read_vcd(tmp_path / "unknown.vcd")[0][1] is None


# Raw files
def write_raw(path, time, values, announced=None):
    names = ["time", "i(vvdd)"]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {announced or len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([time, values]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_file_round_trip(tmp_path):
    time = np.array([0.0, 1e-6, 3e-6, 4e-6])
    write_raw(tmp_path / "run.raw", time, [1.0, 2.0, 4.0, 5.0])
    waves = rawfile.read(tmp_path / "run.raw")
    assert list(waves) == ["time", "i(vvdd)"]
    assert waves["i(vvdd)"][2] == 4.0


def test_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 4e-6, 5)
    values = 1e-6 * np.arange(5)
    assert rawfile.average(time, values, 1e-6, 3e-6) == pytest.approx(2e-6)
    assert rawfile.average(time, values, 0.5e-6, 1.5e-6) == pytest.approx(1e-6)


def test_average_window_outside_run_fails():
    time = np.linspace(0, 4e-6, 5)
    with pytest.raises(rawfile.RawError):
        rawfile.average(time, time, 1e-6, 5e-6)


def test_truncated_raw_file_fails(tmp_path):
    time = np.array([0.0, 1e-6, 2e-6])
    write_raw(tmp_path / "short.raw", time, [1.0, 2.0, 3.0], announced=5)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "short.raw")


def test_raw_file_without_data_fails(tmp_path):
    (tmp_path / "empty.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "empty.raw")
