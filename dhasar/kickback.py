"""VIN pin excursions at the end of sampling"""

import numpy as np


class KickbackError(ValueError):
    pass


def excursion(values, low, high):
    """Largest distance of a waveform beyond [low, high], 0 when it stays inside."""
    values = np.asarray(values)
    if values.size == 0:
        raise KickbackError("empty waveform")
    return float(max(0.0, values.max() - high, low - values.min()))


def peaks(time, values, start, stop):
    """Highest and lowest point of a waveform in [start, stop], each as (volts, time)."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise KickbackError(f"no point between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    window, values = time[inside], np.asarray(values)[inside]
    high, low = int(np.argmax(values)), int(np.argmin(values))
    return (float(values[high]), float(window[high])), (float(values[low]), float(window[low]))


def crossing(time, values, level, after, before):
    """First time in (after, before] at which a waveform crosses a level, or None."""
    above = np.asarray(values) > level
    found = np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > after) & (time[1:] <= before))
    if not found.size:
        return None
    index = found[0]
    first, second = values[index], values[index + 1]
    return float(time[index] + (level - first) / (second - first) * (time[index + 1] - time[index]))


def onset(time, values, start, peak_time, fraction=0.2):
    """Time at which the pin leaves its level at start by a fraction of its excursion at the peak."""
    if not start < peak_time:
        raise KickbackError("the peak does not follow the start")
    level = float(np.interp(start, time, values))
    peak = float(np.interp(peak_time, time, values))
    if peak == level:
        raise KickbackError("the pin does not move")
    inside = (time >= start) & (time <= peak_time)
    departure = (np.asarray(values)[inside] - level) / (peak - level)
    found = np.flatnonzero(departure >= fraction)
    return float(time[inside][found[0]]) if found.size else peak_time


def transition(time, values, start, stop, least=0.1):
    """Times at which a waveform passes 10 % and 90 % of its swing from its level at start to
    that at stop, or None when it swings less than least volts."""
    first, last = float(np.interp(start, time, values)), float(np.interp(stop, time, values))
    if abs(last - first) < least:
        return None
    begin = crossing(time, values, first + 0.1 * (last - first), start, stop)
    end = crossing(time, values, first + 0.9 * (last - first), start, stop)
    if begin is None or end is None:
        return None
    return begin, max(begin, end)


def cause(when, transitions):
    """The edge in transition at a time, the latest to begin if several are, else the nearest."""
    found = {name: span for name, span in transitions.items() if span is not None}
    if not found:
        return None
    during = {name: span for name, span in found.items() if span[0] <= when <= span[1]}
    if during:
        return max(during, key=lambda name: during[name][0])
    return min(found, key=lambda name: min(abs(when - found[name][0]), abs(when - found[name][1])))
