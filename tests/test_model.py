# Real-number model tests
import numpy as np
import pytest

from dhasar import linearity, model

VDD = 1.2
LSB = 2 * VDD / 256


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print("compiling the controller and the model")
    return str(model.compile_model(str(folder))), str(folder)


def test_ideal_model_reads_every_centre(compiled):
    print("ideal model: every code centre, both sampling modes")
    vvp, folder = compiled
    inputs = [((code + 0.5) * LSB, code % 5 == 0) for code in range(256)]
    codes = model.run(vvp, folder, "centres", model.ideal_parameters(VDD), 0, ("list", inputs))
    assert codes == list(range(256))


def test_offset_and_trim_move_the_thresholds(compiled):
    print("offset: +0.35 LSB at the input moves the thresholds up, the trim brings them back")
    vvp, folder = compiled
    parameters = model.ideal_parameters(VDD)
    parameters["offset_v"] = 0.35 * LSB * model.top_gain(parameters, 1)
    parameters["trim_step_v"] = parameters["offset_v"] / 8
    above = [((code + 0.85) * LSB, 0) for code in (100, 200)]
    below = [((code + 0.15) * LSB, 0) for code in (100, 200)]
    assert model.run(vvp, folder, "above", parameters, 0, ("list", above)) == [100, 200]
    assert model.run(vvp, folder, "below", parameters, 0, ("list", below)) == [99, 199]

    # eight steps with the sign bit take the offset away, without it they double it
    assert model.run(vvp, folder, "trimmed", parameters, 16 + 8, ("list", below)) == [100, 200]
    assert model.run(vvp, folder, "trimmed_wrong_way", parameters, 8, ("list", below)) == [99, 199]
    assert model.run(vvp, folder, "trimmed_wrong_way_above", parameters, 8, ("list", above)) == [100, 200]


def test_top_gain_of_the_ideal_network():
    print("gain: 16 Cu over 16 Cu, Cp and the bridge")
    parameters = model.ideal_parameters(VDD, unit=25e-15, top_parasitic=100e-15, bridge_parasitic=0.0)
    # with no bridge parasitic the sub-DAC and Cc add exactly 1 Cu on T
    assert model.top_gain(parameters, 1) == pytest.approx(16 * 25 / (16 * 25 + 100), rel=1e-9)


def test_small_s8_shows_in_the_dnl(compiled):
    print("s8 of seven units: the DNL at the s8 transitions is near -1 LSB")
    vvp, folder = compiled
    parameters = model.ideal_parameters(VDD)
    for dac in (1, 2):
        parameters[f"c{dac}_4"] *= 7 / 8
        parameters[f"c{dac}_2"] *= 3 / 2
    conversions = 260 * 32
    low = -2 * LSB + LSB / 64
    codes = model.run(vvp, folder, "small_s8", parameters, 0, ("ramp", conversions, low, low + conversions * LSB / 32))
    found = linearity.histogram_linearity(codes)
    assert found.worst_dnl > 0.5
    ideal = model.run(vvp, folder, "ideal_ramp", model.ideal_parameters(VDD), 0,
                      ("ramp", conversions, low, low + conversions * LSB / 32))
    assert linearity.histogram_linearity(ideal).worst_dnl < 0.15


def test_parameters_must_be_whole_and_physical(tmp_path):
    print("parameters: missing, unknown, negative and non-finite values fail")
    good = model.ideal_parameters(VDD)
    model.write_parameters(tmp_path / "good.params", good)
    for change in ({"cc1": None}, {"extra": 1.0}, {"c2_3": -1e-15}, {"noise_v": float("nan")}, {"vdd": 0.0},
                   {"cp1": -1e-15}):
        bad = dict(good)
        for name, value in change.items():
            if value is None:
                del bad[name]
            else:
                bad[name] = value
        with pytest.raises(model.ModelError):
            model.write_parameters(tmp_path / "bad.params", bad)


def test_model_refuses_a_short_parameter_file(compiled, tmp_path):
    print("model: a file with a line missing stops the run")
    vvp, folder = compiled
    path = tmp_path / "short.params"
    model.write_parameters(path, model.ideal_parameters(VDD))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    import subprocess
    result = subprocess.run(["vvp", "-n", vvp, f"+dhasar_params={path}", f"+codes={tmp_path / 'codes'}", "+trim=0",
                             "+stimulus=list", f"+inputs={tmp_path / 'none'}"], capture_output=True, text=True)
    assert "parameters in" in result.stdout + result.stderr


def test_sine_gives_the_ideal_sndr(compiled):
    print("sine: the ideal model's spectrum is that of an ideal quantizer")
    from dhasar import spectrum
    vvp, folder = compiled
    codes = model.run(vvp, folder, "sine", model.ideal_parameters(VDD), 0, ("sine", 4096, 2039, VDD, 0.9 * VDD))
    assert spectrum.sndr_db(np.array(codes), 2039) == pytest.approx(49.0, abs=0.3)


def test_compiled_build_reads_as_icarus(compiled, tmp_path):
    # with offset, sampling noise and comparator noise the two simulators draw the same numbers,
    # so they give the same codes; a second build request reuses the first build
    print("Verilator build against Icarus on a noisy ramp")
    vvp, folder = compiled
    parameters = model.ideal_parameters(VDD)
    parameters.update({"noise_v": 0.3e-3, "offset_v": 0.2 * LSB, "seed": 7})
    stimulus = ("ramp", 600, 100 * LSB, 110 * LSB)
    binary = model.build_compiled(str(tmp_path / "builds"), log=print)
    assert model.build_compiled(str(tmp_path / "builds"), log=print) == binary
    icarus = model.run(vvp, folder, "icarus_ramp", parameters, 3, stimulus)
    built = model.run(binary, str(tmp_path), "built_ramp", parameters, 3, stimulus)
    changed = sum(1 for code in range(100, 111) if icarus.count(code) not in (0, 600 // 10))
    print(f"{changed} codes off their even share of hits")
    assert built == icarus
    assert changed > 0


def test_compiled_build_refuses_a_short_parameter_file(tmp_path, monkeypatch):
    # the parameter check is bypassed, so the built model itself must refuse the file
    binary = model.build_compiled(str(tmp_path / "builds"), log=print)
    monkeypatch.setattr(model, "check_parameters", lambda parameters: None)
    with pytest.raises(model.ModelError, match="failed"):
        model.run(binary, str(tmp_path), "short", {"vdd": 1.2}, 0, ("ramp", 10, 0.0, 0.1))
