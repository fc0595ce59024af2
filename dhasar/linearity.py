"""Histogram linearity"""

from dataclasses import dataclass

import numpy as np

# A ramp quantizes each count to within one hit, so 20 hits a code resolve the DNL to 0.05 LSB,
# a tenth of the specification's 0.5 LSB limit
HITS_MIN = 20


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    """DNL and INL of the inner codes, in LSB, with dnl[i] and inl[i] belonging to codes[i]."""

    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))

    def at(self, code):
        """DNL and INL of one inner code."""
        found = np.flatnonzero(self.codes == code)
        if found.size != 1:
            raise LinearityError(f"code {code!r} is not an inner code")
        return float(self.dnl[found[0]]), float(self.inl[found[0]])


def read_codes(codes, bits):
    """The record as a 1-D integer array, or an error if it is empty, garbled or out of range."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise LinearityError(f"a record must be a non-empty list of codes, not of shape {values.shape}")
    if values.dtype.kind not in "iuf":
        raise LinearityError(f"a record must hold numbers, not {values.dtype}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise LinearityError("a record holds a value that is not a whole code")
    if values.min() < 0 or values.max() > 2**bits - 1:
        raise LinearityError(f"a record holds codes from {values.min():g} to {values.max():g}, outside 0..{2**bits - 1}")
    return values.astype(int)


def histogram_linearity(codes, bits=8, hits_min=HITS_MIN):
    """DNL and INL from a ramp that crosses the whole range with a uniform density.

    The end codes 0 and 2**bits-1 are left out, because they also collect every input beyond the
    range. DNL is each inner code's count against the mean count of the inner codes, so a missing
    code reads -1. INL is end-point INL: the INL of code k is the DNL summed over the inner codes up
    to and including k, which is the error of the transition from k to k+1 against the straight
    line through the first and last transitions. It ends at zero on the last inner code.
    """
    values = read_codes(codes, bits)

    # Count every code
    hits = np.bincount(values, minlength=2**bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise LinearityError(f"the ramp does not reach code {0 if hits[0] == 0 else 2**bits - 1}, "
                             "so the record is truncated or the ramp too small")
    inner = hits[1:-1]
    if inner.sum() == 0 or inner.mean() < hits_min:
        raise LinearityError(f"the record holds {inner.mean():.1f} hits an inner code, fewer than {hits_min}")

    # Compare each inner code with the mean
    dnl = inner / inner.mean() - 1
    return Linearity(codes=np.arange(1, 2**bits - 1), dnl=dnl, inl=np.cumsum(dnl))
