# Comparator noise estimate tests
import pytest

from dhasar import noise


def test_results_are_read():
    print("noise: both results read")
    values = noise.parse_results("x\nRESULT integration_s 7.0e-10\nRESULT noise_v 1.86e-4\n")
    assert values == {"integration_s": 7.0e-10, "noise_v": 1.86e-4}


@pytest.mark.parametrize("log", ["RESULT integration_s 7e-10\n", "RESULT noise_v 1e-4\n",
                                 "RESULT integration_s 7e-10\nRESULT noise_v nan\n",
                                 "RESULT integration_s 7e-10\nRESULT noise_v -1e-4\n",
                                 "RESULT integration_s 7e-10\nRESULT noise_v\n", ""])
def test_missing_or_garbled_results_fail(log):
    print("noise: a missing, garbled or negative result fails")
    with pytest.raises(noise.NoiseError):
        noise.parse_results(log)


def test_deck_integrates_up_to_the_measured_bandwidth():
    print("noise: the deck integrates to 1/(2 T) from the tail gate to the latch drop")
    deck = noise.build_deck("/h.spice", "/n.spice")
    assert "let bandwidth = 1 / (2 * integration)" in deck
    assert "v(xtran.clkd)" in deck and "v(xtran.lp)" in deck
    assert "noise v(sensep, sensen) Vinput dec 20 1k $&bandwidth" in deck


def test_corner_noise_is_shared_by_its_samples(monkeypatch, tmp_path):
    # two samples of one corner run the nominal comparator once; another corner runs again
    runs = []

    def measure(header_text, netlist_path, workdir, name="noise", log=print):
        runs.append(header_text)
        return 2.4e-4 if ".temp 85" in header_text else 2.1e-4, 4e-10

    monkeypatch.setattr(noise, "measure", measure)
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator\n.ends\n")
    header = ".lib /m/cornerMOSlv.lib mos_ff_mismatch\n.option seed={seed} reltol=1e-4\n.temp {temp}\n"
    found = [noise.measure_nominal(header.format(seed=seed, temp=temp), str(netlist), str(tmp_path / "run"),
                                   str(tmp_path / "cache"), log=print)
             for seed, temp in ((1, 85), (2, 85), (1, -20))]
    print(f"{found}, {len(runs)} runs")
    assert [value for value, _ in found] == [2.4e-4, 2.4e-4, 2.1e-4]
    assert len(runs) == 2
    assert all("mismatch" not in text and "seed" not in text for text in runs)


def test_missing_netlist_fails_the_corner_noise(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.measure_nominal(".temp 27\n", str(tmp_path / "none.spice"), str(tmp_path), str(tmp_path / "cache"))
