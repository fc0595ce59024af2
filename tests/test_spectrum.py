"""SNDR by FFT"""

import math

import numpy as np
import pytest

from dhasar import spectrum

LENGTH = 4096
CYCLES = 2047
IDEAL_DB = 6.02 * 8 + 1.76 + 20 * math.log10(0.9)


def tone(length, cycles, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def quantized_sine(length=LENGTH, cycles=CYCLES, centre=128.25):
    """Codes of an ideal 8-bit quantizer for a sine at 90 % of range, in LSB."""
    return np.clip(np.floor(centre + tone(length, cycles, 0.9 * 128)), 0, 255).astype(int)


# Ideal quantizer
@pytest.mark.parametrize("length, cycles", [(LENGTH, CYCLES), (4096, 1021), (1024, 511), (16384, 8191)])
def test_ideal_quantizer(length, cycles):
    # Centre the sine a quarter LSB above mid-scale. At this amplitude the error of an exact sine is
    # not quite uniform, and its SNDR swings with the offset from 48.89 dB (centred on a threshold)
    # to 49.16 dB (centred on a code), while a quarter LSB reads the uniform figure.
    found = spectrum.sndr_db(quantized_sine(length, cycles), cycles)
    print(f"ideal 8 bits, {cycles} cycles in {length}: SNDR {found:.3f} dB, expected {IDEAL_DB:.3f} dB")
    assert found == pytest.approx(IDEAL_DB, abs=0.1)


def test_ideal_quantizer_at_seven_bits():
    codes = quantized_sine() // 2
    found = spectrum.sndr_db(codes, CYCLES)
    print(f"ideal 7 bits: SNDR {found:.3f} dB")
    assert found == pytest.approx(IDEAL_DB - 6.02, abs=0.3)


# Known tones
def test_harmonic_counts_as_distortion():
    # A third harmonic at a hundredth of the signal, folded to bin 4096 - 3 * 1021
    values = tone(LENGTH, 1021) + tone(LENGTH, 3 * 1021, 0.01)
    found = spectrum.sndr_db(values, 1021)
    print(f"harmonic at -40 dBc: SNDR {found:.4f} dB")
    assert found == pytest.approx(40.0, abs=1e-6)


def test_nyquist_bin_counts_once():
    # A tone of amplitude b in the Nyquist bin carries b**2, against a**2/2 for the sine
    values = tone(LENGTH, CYCLES) + 0.01 * (-1.0) ** np.arange(LENGTH)
    found = spectrum.sndr_db(values, CYCLES)
    print(f"Nyquist tone: SNDR {found:.4f} dB")
    assert found == pytest.approx(10 * math.log10(0.5 / 0.01**2), abs=1e-6)


def test_dc_does_not_count():
    values = tone(LENGTH, 1021) + tone(LENGTH, 5, 0.01)
    assert spectrum.sndr_db(values + 100.0, 1021) == pytest.approx(spectrum.sndr_db(values, 1021), abs=1e-9)
    assert spectrum.sndr_db(values, 1021) == pytest.approx(40.0, abs=1e-6)


def test_error_tones_add_in_power():
    for first, second in ((0.01, 0.02), (0.02, 0.01)):
        values = tone(LENGTH, 1021) + tone(LENGTH, 3, first) + tone(LENGTH, 7, second)
        expected = 10 * math.log10(1 / (first**2 + second**2))
        assert spectrum.sndr_db(values, 1021) == pytest.approx(expected, abs=1e-6)


# Records that must fail
@pytest.mark.parametrize("kept", [4000, 4095, 3072])
def test_truncated_record_fails(kept):
    print(f"record cut to {kept} of {LENGTH} samples")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantized_sine()[:kept], CYCLES)


def test_record_cut_to_a_power_of_two_fails():
    # Half a record of 1021 cycles holds 510.5 of them, so the tone leaks away from bin 1021
    codes = quantized_sine(cycles=1021)[:2048]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes, 1021)


def test_wrong_cycle_count_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantized_sine(cycles=1021), 1023)


def test_record_without_a_signal_fails():
    for cycles in (1, 1021):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr_db(np.full(LENGTH, 128), cycles)


@pytest.mark.parametrize("cycles", [0, -1, 2048, 3000, 2046, 1024, 1021.0, True, "1021", None])
def test_bad_cycle_count_fails(cycles):
    print(f"cycles {cycles!r}")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantized_sine(cycles=1021), cycles)


def test_cycle_count_as_numpy_integer():
    assert spectrum.sndr_db(quantized_sine(cycles=1021), np.int64(1021)) == pytest.approx(IDEAL_DB, abs=0.1)


@pytest.mark.parametrize("codes", [
    [], np.array([]), np.append(quantized_sine()[:-1], np.nan), np.append(quantized_sine()[:-1], np.inf),
    quantized_sine().astype(str), quantized_sine().reshape(64, 64), [None] * LENGTH, 7,
], ids=["empty list", "empty array", "nan", "inf", "strings", "2-D", "none", "scalar"])
def test_garbled_record_fails(codes):
    print(f"record of shape {np.shape(codes)}")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes, 1021)


def test_error_is_a_value_error():
    assert issubclass(spectrum.SpectrumError, ValueError)
