"""Top-plate residues of a conversion"""

import math

import numpy as np

BITS = 8

# Ideal steps between decisions, in LSB at the top plates
STEPS_LSB = tuple(2 ** (BITS - 2 - index) for index in range(BITS - 1))


class ResidueError(ValueError):
    pass


def read_times(start, sample_clocks, period, before=1e-9):
    """Times just before each of the eight decisions of a conversion.

    start is the rising CLK edge of the conversion's zero clock. Decision k is taken when
    CLK falls in the k-th clock after sampling, so it is read before that edge.
    """
    return [start + (sample_clocks + bit) * period + period / 2 - before for bit in range(1, BITS + 1)]


def sample(time, difference, times):
    """V(T2) - V(T1) at the read times, by linear interpolation."""
    time = np.asarray(time)
    if time.size < 2:
        raise ResidueError("waveform has fewer than two points")
    outside = [when for when in times if not time[0] <= when <= time[-1]]
    if outside:
        raise ResidueError(f"no sample at {outside[0] * 1e9:.1f} ns, the run covers "
                           f"{time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")
    return [float(value) for value in np.interp(times, time, difference)]


def decisions(code):
    """The eight decisions that give a code, MSB first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise ResidueError(f"code {code!r} is not an 8-bit code")
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def _complete(residues):
    if len(residues) != BITS:
        raise ResidueError(f"{len(residues)} residues, {BITS} expected")
    for index, value in enumerate(residues):
        if value is None or not math.isfinite(value):
            raise ResidueError(f"residue {index + 1} is missing")


def steps(residues, code):
    """Each step between decisions in units of the last one.

    A decision of 0 must raise V(T2) - V(T1) at the next step and a 1 must lower it. A
    step against its decision means a swapped polarity or bit order, so it fails.
    """
    _complete(residues)
    bits = decisions(code)
    last = residues[-1] - residues[-2]
    if last == 0:
        raise ResidueError("the last step is zero")
    found = []
    for index in range(BITS - 1):
        step = residues[index + 1] - residues[index]
        toward = -1 if bits[index] else 1
        if step * toward <= 0:
            raise ResidueError(f"step {index + 1} moves {'up' if step > 0 else 'down'} after a decision of "
                               f"{bits[index]}")
        found.append(abs(step) / abs(last))
    return found


def position(residues, code):
    """Input as the converter saw it, in LSB from zero.

    The last step is one LSB, so the residue before the last decision, in units of that
    step, is the input's distance past the last threshold. That threshold lies at the
    code read when its last bit is 1, and one LSB above it when the bit is 0.
    """
    steps(residues, code)
    threshold = code + 1 - decisions(code)[-1]
    return threshold + residues[-1] / abs(residues[-1] - residues[-2])


def error(residues, code, intended=None):
    """Distance of the input from the centre of its intended code, in LSB.

    Without an intended code, the centre of the code read is used.
    """
    centre = (code if intended is None else intended) + 0.5
    return abs(position(residues, code) - centre)
