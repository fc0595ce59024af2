"""Code-centre inputs, VCD results and raw files"""

import math
from pathlib import Path

import numpy as np
import pytest

from dhasar import codes, rawfile, residue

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


def test_raw_file_named_vectors_in_blocks(tmp_path, monkeypatch):
    monkeypatch.setattr(rawfile, "BLOCK_ROWS", 3)
    time = np.linspace(0, 6e-6, 7)
    write_raw(tmp_path / "run.raw", time, np.arange(7.0))
    waves = rawfile.read(tmp_path / "run.raw", ["I(VVDD)"])
    assert list(waves) == ["time", "i(vvdd)"]
    assert waves["i(vvdd)"].tolist() == list(range(7))
    rows = [block["i(vvdd)"].tolist() for block in rawfile.blocks(tmp_path / "run.raw", rows=3)]
    assert rows == [[0, 1, 2], [3, 4, 5], [6]]


def test_raw_file_without_a_named_vector_fails(tmp_path):
    write_raw(tmp_path / "run.raw", np.array([0.0, 1e-6]), [1.0, 2.0])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "run.raw", ["v(vin)"])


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


# Judging a run
PERIOD = 100e-9
VDD = 1.2
LSB = 2 * VDD / 256
GAIN = 0.9


def ideal_residues(position):
    values = [GAIN * (position - 128) * LSB]
    for step in residue.STEPS_LSB:
        values.append(values[-1] - math.copysign(step * GAIN * LSB, values[-1]))
    return values


def synthetic_run(codes_read, slow=(0, 0), shifts=None):
    """A plan of one conversion for each entry of slow, a phi_s waveform that samples where planned,
    flat supplies, and top plates that step as an ideal SAR would for an input shifts LSB from the
    centre of each code read."""
    plan, start = [], 1e-6
    for index, slow_sample in enumerate(slow):
        clocks = 17 if slow_sample else 10
        plan.append({"code": 100 + index, "ohms": 5e3, "slow": slow_sample, "start": start, "clocks": clocks,
                     "apply": 0.0 if index == 0 else start - 4 * PERIOD})
        start += clocks * PERIOD
    time = np.arange(0, start + 3 * PERIOD, 1e-9)
    sampling = np.zeros_like(time)
    plates = np.zeros_like(time)
    for entry, code, shift in zip(plan, codes_read, shifts or [0.0] * len(plan)):
        length = 8 if entry["slow"] else 1
        sampling[(time >= entry["start"] + PERIOD + 1e-9) & (time < entry["start"] + (1 + length) * PERIOD + 1e-9)] = 1.2
        for bit, value in enumerate(ideal_residues(code + 0.5 + shift)):
            begin = entry["start"] + (length + 1 + bit) * PERIOD + 10e-9
            plates[(time >= begin) & (time < begin + PERIOD)] = value
    waves = {"time": time, "v(phi_s)": sampling, "i(vvdd)": np.full_like(time, -5e-6),
             "v(xtop.t1)": np.full_like(time, 0.4), "v(xtop.t2)": 0.4 + plates,
             "v(xtop.vdd2x)": np.full_like(time, 2.3), "v(xtop.xcmp.gp)": np.full_like(time, 0.5),
             "v(xtop.xcmp.gn)": np.full_like(time, 0.6), "v(xtop.xcmp.xp)": np.full_like(time, 1.2),
             "v(xtop.xcmp.xn)": np.full_like(time, 0.2), "v(vin)": np.full_like(time, 1.0)}
    results = [(entry["start"] + entry["clocks"] * PERIOD, code) for entry, code in zip(plan, codes_read)]
    return plan, results, waves


def sample_end(entry):
    return entry["start"] + (1 + (8 if entry["slow"] else 1)) * PERIOD + 1e-9


def test_judge_takes_the_worst_error_in_either_order():
    for codes_read, worst in (([100, 103], 2), ([98, 101], 2), ([101, 101], 1)):
        plan, results, waves = synthetic_run(codes_read)
        figures = codes.judge(plan, results, waves, VDD, PERIOD)["figures"]
        print(f"codes read {codes_read}: error {figures['code_error_lsb']}")
        assert figures["code_error_lsb"] == worst


def test_judge_takes_the_worst_residue_in_either_order():
    for shifts in ((0.1, -0.3), (0.3, -0.1)):
        plan, results, waves = synthetic_run([100, 101], shifts=shifts)
        figures = codes.judge(plan, results, waves, VDD, PERIOD)["figures"]
        assert figures["residue_error_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_judge_counts_the_residue_from_the_intended_code():
    # The second input is planned at the centre of code 101 but seen at the centre of 103
    plan, results, waves = synthetic_run([100, 103])
    assert codes.judge(plan, results, waves, VDD, PERIOD)["figures"]["residue_error_lsb"] == pytest.approx(2.0)


def test_judge_fails_on_top_plates_of_swapped_sign():
    plan, results, waves = synthetic_run([100, 101])
    waves["v(xtop.t2)"], waves["v(xtop.t1)"] = waves["v(xtop.t1)"], waves["v(xtop.t2)"]
    with pytest.raises(residue.ResidueError):
        codes.judge(plan, results, waves, VDD, PERIOD)


def test_judge_fails_on_a_run_that_ends_before_the_last_decision():
    plan, results, waves = synthetic_run([100, 101])
    short = waves["time"] < plan[-1]["start"] + 9 * PERIOD
    waves = {name: values[short] for name, values in waves.items()}
    with pytest.raises((residue.ResidueError, codes.CodeError)):
        codes.judge(plan, results, waves, VDD, PERIOD)


def test_judge_power_and_review_voltages():
    plan, results, waves = synthetic_run([100, 101])
    report = codes.judge(plan, results, waves, VDD, PERIOD)
    figures = report["figures"]
    assert figures["analog_power_uw"] == pytest.approx(6.0)
    assert report["power_window"] == pytest.approx(20 * PERIOD)
    assert figures["lowest_top_plate_v"] == pytest.approx(0.4 + min(ideal_residues(100.5) + ideal_residues(101.5)))
    assert figures["input_pair_vgd_v"] == pytest.approx(0.4)
    assert figures["vin_excursion_v"] == 0


def test_judge_finds_the_pin_kick_after_either_sampling_end():
    for first, second in ((2.9, -0.1), (-0.1, 2.9)):
        plan, results, waves = synthetic_run([100, 101])
        time = waves["time"]
        for entry, level in zip(plan, (first, second)):
            kick = (time > sample_end(entry) + 3e-9) & (time < sample_end(entry) + 5e-9)
            waves["v(vin)"][kick] = level
        report = codes.judge(plan, results, waves, VDD, PERIOD)
        assert report["figures"]["vin_excursion_v"] == pytest.approx(2.9 - 2 * VDD)
        highest = max(report["kicks"], key=lambda kick: kick["high"][0])
        lowest = min(report["kicks"], key=lambda kick: kick["low"][0])
        assert highest["code"] == (100 if first > second else 101)
        assert lowest["code"] == (101 if first > second else 100)
        assert highest["high"][1] - highest["sample_end"] == pytest.approx(3e-9, abs=1.5e-9)


def test_judge_counts_a_missing_result_as_a_full_scale_error():
    plan, results, waves = synthetic_run([100, 101])
    figures = codes.judge(plan, results[:1], waves, VDD, PERIOD)["figures"]
    assert figures["code_error_lsb"] == 256
    assert figures["residue_error_lsb"] == 256


def test_judge_fails_when_sampling_is_off_plan():
    plan, results, waves = synthetic_run([100, 101])
    waves["v(phi_s)"] = np.zeros_like(waves["time"])
    with pytest.raises(codes.CodeError):
        codes.judge(plan, results, waves, VDD, PERIOD)


def test_judge_without_a_fast_conversion_has_no_power():
    plan, results, waves = synthetic_run([100, 102], slow=(1, 1))
    report = codes.judge(plan, results, waves, VDD, PERIOD)
    assert "analog_power_uw" not in report["figures"]
    assert report["figures"]["code_error_lsb"] == 1


def test_judge_fails_on_a_slow_conversion_inside_the_power_window():
    plan, results, waves = synthetic_run([100, 101, 102], slow=(0, 1, 0))
    with pytest.raises(codes.CodeError):
        codes.judge(plan, results, waves, VDD, PERIOD)


# Merging runs
def report(code_error, residue_error, power=None, window=None, lowest=0.0, excursion=0.0):
    found = {"figures": {"code_error_lsb": code_error, "residue_error_lsb": residue_error,
                         "lowest_top_plate_v": lowest, "lowest_rail_v": 2.3, "input_pair_vgd_v": 0.5,
                         "vin_excursion_v": excursion}}
    if power is not None:
        found["figures"]["analog_power_uw"] = power
        found["power_window"] = window
    return found


def test_merge_takes_the_worst_in_either_order():
    runs = [report(0, 0.05, 10.0, 3e-6, lowest=-0.10, excursion=0.3),
            report(1, 0.20, 12.0, 1e-6, lowest=-0.15, excursion=0.1), report(0, 0.10)]
    for ordered in (runs, runs[::-1]):
        figures = codes.merge(ordered)
        assert figures["code_error_lsb"] == 1
        assert figures["residue_error_lsb"] == pytest.approx(0.20)
        assert figures["lowest_top_plate_v"] == pytest.approx(-0.15)
        assert figures["vin_excursion_v"] == pytest.approx(0.3)
        assert figures["analog_power_uw"] == pytest.approx(10.5)


def test_merge_fails_on_a_figure_missing_from_one_run():
    runs = [report(0, 0.05, 10.0, 3e-6), report(0, 0.10)]
    del runs[1]["figures"]["residue_error_lsb"]
    with pytest.raises(codes.CodeError):
        codes.merge(runs)


def test_merge_without_a_power_window_fails():
    with pytest.raises(codes.CodeError):
        codes.merge([report(0, 0.1)])
    with pytest.raises(codes.CodeError):
        codes.merge([])


def test_disagreement_takes_the_largest_difference_either_way():
    print("disagreement: the largest difference, model above or below")
    assert codes.disagreement([10, 20, 30], [10, 22, 30]) == 2
    assert codes.disagreement([10, 22, 30], [10, 20, 29]) == 2
    assert codes.disagreement([5, 5], [5, 5]) == 0


def test_disagreement_refuses_missing_results():
    print("disagreement: a missing transistor code or a short list fails")
    with pytest.raises(codes.CodeError):
        codes.disagreement([1, 2], [1, None])
    with pytest.raises(codes.CodeError):
        codes.disagreement([1, 2], [1])
    with pytest.raises(codes.CodeError):
        codes.disagreement([], [])


def test_raw_file_cut_inside_a_value_fails(tmp_path):
    print("raw: a binary file cut in the middle of a value fails with a raw-file error")
    time = np.array([0.0, 1e-6, 2e-6])
    write_raw(tmp_path / "run.raw", time, [1.0, 2.0, 3.0])
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-3])
    with pytest.raises(rawfile.RawError, match="bytes of values"):
        rawfile.read(tmp_path / "cut.raw")
