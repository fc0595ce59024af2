"""SNDR by FFT"""

import math
import numbers

import numpy as np


class SpectrumError(ValueError):
    pass


def read_record(codes):
    """The record as a 1-D float array whose length is a power of two."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError(f"a record must be a non-empty list of samples, not of shape {values.shape}")
    if values.dtype.kind not in "iuf":
        raise SpectrumError(f"a record must hold numbers, not {values.dtype}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a record holds a value that is not finite")
    if values.size < 4 or values.size & (values.size - 1):
        raise SpectrumError(f"a coherent record holds a power of two samples, at least 4, not {values.size}, "
                            "so it is truncated or padded")
    return values.astype(float)


def check_cycles(cycles, length):
    """Refuse a cycle count that does not sample every phase of the sine once."""
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise SpectrumError(f"the cycle count must be an integer, not {cycles!r}")
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles in {length} samples is not between 0 and {length // 2}")
    if math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {length} samples, so phases repeat")


def sndr_db(codes, cycles):
    """SNDR in dB of a coherently sampled sine, without a window.

    The record must hold exactly `cycles` periods of the sine. The signal is the power in bin
    `cycles` and its mirror, and every other bin except DC counts as noise and distortion.
    """
    values = read_record(codes)
    length = values.size
    check_cycles(cycles, length)
    if np.ptp(values) == 0:
        raise SpectrumError("the record is constant, so it holds no signal")

    # Split the power into signal and the rest
    power = np.abs(np.fft.fft(values)) ** 2
    signal = power[cycles] + power[length - cycles]
    rest = power[1:].sum() - signal

    # Refuse a record whose tone is not at the signal bin
    strongest = 1 + int(np.argmax(power[1:length // 2 + 1]))
    if strongest != cycles:
        raise SpectrumError(f"the strongest tone is in bin {strongest}, not in bin {cycles}, "
                            "so the record is not coherent with its cycle count")
    if rest == 0:
        raise SpectrumError("the record holds no noise or distortion at all, so it is not a converter's output")
    return float(10 * math.log10(signal / rest))
