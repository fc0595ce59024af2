"""Histogram DNL and INL"""

import numpy as np
import pytest

from dhasar import linearity

HITS = 1000
BINARY = [1, 2, 4, 8, 16, 32, 64, 128]


def ramp(low, high, hits=HITS):
    """A ramp from low to high in LSB, with hits samples per LSB placed mid-step."""
    return low + (np.arange(round((high - low) * hits)) + 0.5) / hits


def quantize(inputs, thresholds):
    """Codes of a quantizer in which thresholds[k - 1] opens code k."""
    return np.searchsorted(thresholds, inputs, side="right")


def ideal_thresholds():
    return np.arange(1.0, 256.0)


def sar(inputs, weights):
    """Codes of a SAR that tries each weight from the largest down and keeps it when the input reaches the sum."""
    codes = np.zeros(len(inputs), dtype=int)
    level = np.zeros(len(inputs))
    for bit in reversed(range(len(weights))):
        trial = level + weights[bit]
        keep = inputs >= trial
        level = np.where(keep, trial, level)
        codes |= keep.astype(int) << bit
    return codes


# Ideal quantizer
def test_ideal_quantizer_is_flat():
    codes = quantize(ramp(-1, 257), ideal_thresholds())
    found = linearity.histogram_linearity(codes)
    print(f"ideal ramp of {len(codes)} samples: worst DNL {found.worst_dnl:.4f}, worst INL {found.worst_inl:.4f} LSB")
    assert list(found.codes) == list(range(1, 255))
    assert found.worst_dnl < 0.01
    assert found.worst_inl < 0.01


def test_binary_sar_is_the_ideal_quantizer():
    inputs = ramp(-1, 257)
    assert np.array_equal(sar(inputs, BINARY), quantize(inputs, ideal_thresholds()))


def test_order_of_the_record_does_not_matter():
    codes = quantize(ramp(-1, 257), ideal_thresholds())
    found = linearity.histogram_linearity(np.random.default_rng(1).permutation(codes))
    assert found.worst_dnl < 0.01


# Moved thresholds
@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3), (-0.3, 0.45), (0.45, -0.3)])
def test_worst_is_the_largest_magnitude(first, second):
    # Moving the threshold into code k by d widens code k-1 and narrows code k by d, and moves the
    # end-point INL of code k-1 by d
    thresholds = ideal_thresholds()
    thresholds[60 - 1] += first
    thresholds[180 - 1] += second
    found = linearity.histogram_linearity(quantize(ramp(-1, 257), thresholds))
    print(f"thresholds of codes 60 and 180 moved by {first:+} and {second:+} LSB: "
          f"worst DNL {found.worst_dnl:.3f}, worst INL {found.worst_inl:.3f}")
    for code, expected in ((59, (first, first)), (60, (-first, 0)), (179, (second, second)), (180, (-second, 0))):
        assert found.at(code) == pytest.approx(expected, abs=0.01)
    assert found.worst_dnl == pytest.approx(0.45, abs=0.01)
    assert found.worst_inl == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("dnl", [[0.3, -0.6, 0.1], [-0.6, 0.3, 0.1], [0.6, -0.3, 0.1], [0.1, -0.3, 0.6]])
def test_worst_of_given_figures(dnl):
    found = linearity.Linearity(codes=np.arange(1, 4), dnl=np.array(dnl), inl=-np.array(dnl[::-1]))
    assert found.worst_dnl == pytest.approx(0.6)
    assert found.worst_inl == pytest.approx(0.6)


def test_missing_code_reads_minus_one():
    # Code 100 closes where it opens, so codes 99 and 101 take half an LSB each
    thresholds = ideal_thresholds()
    thresholds[100 - 1] = thresholds[101 - 1] = 100.5
    found = linearity.histogram_linearity(quantize(ramp(-1, 257), thresholds))
    print(f"code 100 missing: DNL {found.at(99)[0]:.3f} {found.at(100)[0]:.3f} {found.at(101)[0]:.3f}")
    assert found.at(99) == pytest.approx((0.5, 0.5), abs=0.01)
    assert found.at(100) == pytest.approx((-1.0, -0.5), abs=0.01)
    assert found.at(101) == pytest.approx((0.5, 0.0), abs=0.01)


# Binary DAC with the weight of bit 3 doubled
DOUBLED = [1, 2, 4, 16, 16, 32, 64, 128]

# The residue left for bit 3 is below 16, so bit 3 only sets once bits 4 to 7 are all set. Below
# code 240, every code with bit 3 set is missing, code 16g+7 spans from 16g+7 to 16g+16 (9 units)
# and every other code spans 1 unit. The inner codes span from 1 to 263, so the mean width is
# 262/254 units.
MEAN = 262 / 254


def test_doubled_weight_by_hand():
    found = linearity.histogram_linearity(sar(ramp(-1, 265), DOUBLED))
    print(f"bit 3 weighs 16: DNL of codes 6 to 9 {np.round(found.dnl[5:9], 3)}, "
          f"worst DNL {found.worst_dnl:.3f}, worst INL {found.worst_inl:.3f} LSB")

    # Check the codes on either side of bit 3
    expected = {
        6: (1 / MEAN - 1, 6 * (1 / MEAN - 1)),
        7: (9 / MEAN - 1, 15 / MEAN - 7),
        8: (-1.0, 15 / MEAN - 8),
        15: (-1.0, 15 / MEAN - 15),
        16: (1 / MEAN - 1, 16 / MEAN - 16),
        247: (9 / MEAN - 1, 255 / MEAN - 247),
        248: (1 / MEAN - 1, 256 / MEAN - 248),
    }
    for code, figures in expected.items():
        print(f"code {code}: DNL {found.at(code)[0]:+.3f} INL {found.at(code)[1]:+.3f}, "
              f"by hand {figures[0]:+.3f} {figures[1]:+.3f}")
        assert found.at(code) == pytest.approx(figures, abs=0.02)

    # Check the worst figures, taken at code 7 above a larger negative INL at code 239
    assert found.worst_dnl == pytest.approx(9 / MEAN - 1, abs=0.02)
    assert found.worst_inl == pytest.approx(15 / MEAN - 7, abs=0.02)
    assert found.at(239)[1] == pytest.approx(239 / MEAN - 239, abs=0.02)
    assert found.inl[-1] == pytest.approx(0, abs=1e-9)


def test_doubled_weight_mirrored():
    # Reading every code as 255 minus itself turns the INL of code k into minus that of code 254-k
    found = linearity.histogram_linearity(255 - sar(ramp(-1, 265), DOUBLED))
    print(f"mirrored: worst DNL {found.worst_dnl:.3f}, worst INL {found.worst_inl:.3f} at code 247")
    assert found.at(248)[0] == pytest.approx(9 / MEAN - 1, abs=0.02)
    assert found.at(247)[1] == pytest.approx(-(15 / MEAN - 7), abs=0.02)
    assert found.worst_dnl == pytest.approx(9 / MEAN - 1, abs=0.02)
    assert found.worst_inl == pytest.approx(15 / MEAN - 7, abs=0.02)


# Records that must fail
@pytest.mark.parametrize("low, high", [(-1, 250), (3, 257), (-1, 254.5)])
def test_truncated_ramp_fails(low, high):
    codes = quantize(ramp(low, high), ideal_thresholds())
    print(f"ramp from {low} to {high} LSB reads codes {codes.min()} to {codes.max()}")
    with pytest.raises(linearity.LinearityError):
        linearity.histogram_linearity(codes)


def test_sparse_ramp_fails():
    codes = quantize(ramp(-1, 257, hits=10), ideal_thresholds())
    with pytest.raises(linearity.LinearityError):
        linearity.histogram_linearity(codes)
    assert linearity.histogram_linearity(codes, hits_min=10).worst_dnl < 0.11


def test_record_of_end_codes_only_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.histogram_linearity([0, 255] * 100, hits_min=0)


@pytest.mark.parametrize("codes", [
    [], np.array([]), [0, 1, 255, np.nan], [0, 1, 255, np.inf], ["0", "1", "255"], [0, 1, 255, None],
    [0, 1.5, 255], [0, 1, 256], [-1, 1, 255], [[0, 1], [254, 255]], 7, [True, False],
], ids=["empty list", "empty array", "nan", "inf", "strings", "none", "fraction", "above", "below", "2-D",
        "scalar", "booleans"])
def test_garbled_record_fails(codes):
    print(f"record {codes!r}")
    with pytest.raises(linearity.LinearityError):
        linearity.histogram_linearity(codes, hits_min=0)


def test_error_is_a_value_error():
    assert issubclass(linearity.LinearityError, ValueError)


def test_code_that_is_not_inner_fails():
    found = linearity.histogram_linearity(quantize(ramp(-1, 257), ideal_thresholds()))
    for code in (0, 255, 300):
        with pytest.raises(linearity.LinearityError):
            found.at(code)
