"""Comparator offset trim code."""

import math
import numbers

MAGNITUDE_MAX = 15
SIGN_BIT = 16


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def trim_code(offset_mv, step_mv):
    """Return the 5-bit code (TRIM4 is the sign) that cancels a measured offset.

    The offset is V(INP) - V(INN) at which the decision flips. TRIM4 high raises
    INP at hold, which moves the offset down by one step per count.
    """
    offset_mv = _real(offset_mv, "offset")
    step_mv = _real(step_mv, "trim step")
    if step_mv <= 0:
        raise ValueError(f"trim step must be positive, got {step_mv} mV")

    # round half away from zero, then clamp
    steps = math.floor(abs(offset_mv) / step_mv + 0.5)
    steps = min(steps, MAGNITUDE_MAX)
    if steps == 0:
        return 0
    return steps | SIGN_BIT if offset_mv > 0 else steps


def code_steps(code):
    """Return the signed number of steps by which a code moves V(INP) - V(INN)."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code <= SIGN_BIT + MAGNITUDE_MAX:
        raise ValueError(f"trim code must lie in 0..31, got {code}")
    magnitude = code & MAGNITUDE_MAX
    return magnitude if code & SIGN_BIT else -magnitude


def code_bits(code):
    """Return the pin levels TRIM4 ... TRIM0 of a code."""
    code_steps(code)
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def residual_figure(residual_mv):
    """Return the offset left after trim as the offset row judges it, by magnitude."""
    return abs(_real(residual_mv, "residual offset"))
