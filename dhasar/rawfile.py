"""ngspice raw files."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: array} of a real transient raw file, binary or ASCII."""
    with open(path, "rb") as handle:
        data = handle.read()

    # Split header and body
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
        where = data.find(marker)
        if where >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: section")
    header = data[:where].decode(errors="replace").splitlines()
    body = data[where + len(marker):]

    # Read the variable table
    fields = {}
    names = []
    inside = False
    for line in header:
        if inside:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            inside = True
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")

    # Read the values
    if kind == "binary":
        if len(body) < 8 * count * points:
            raise RawError(f"{path}: {len(body)} bytes of values, {8 * count * points} announced")
        values = np.frombuffer(body, dtype="<f8", count=count * points)
        if values.size != count * points:
            raise RawError(f"{path}: {values.size} values, {count * points} announced")
        table = values.reshape(points, count)
    else:
        words = body.split()
        if len(words) != points * (count + 1):
            raise RawError(f"{path}: {len(words)} words, {points * (count + 1)} announced")
        table = np.array(words, dtype=object).reshape(points, count + 1)[:, 1:].astype(float)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def average(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    if not (time[0] <= start < stop <= time[-1]):
        raise RawError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))
