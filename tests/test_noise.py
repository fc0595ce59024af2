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
