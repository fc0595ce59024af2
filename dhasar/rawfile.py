"""ngspice raw files."""

import os

import numpy as np


class RawError(ValueError):
    pass


def _open(path):
    """Header fields, vector names, point count and the values as a points x vectors array."""
    with open(path, "rb") as handle:
        head = handle.read(1 << 20)
        for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
            where = head.find(marker)
            if where >= 0:
                break
        else:
            raise RawError(f"{path}: no Binary: or Values: section")
    header = head[:where].decode(errors="replace").splitlines()
    offset = where + len(marker)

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

    # Map binary values in place, and read text values whole
    if kind == "binary":
        size = os.path.getsize(path) - offset
        if size < 8 * count * points:
            raise RawError(f"{path}: {size} bytes of values, {8 * count * points} announced")
        table = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count)) if points else \
            np.zeros((0, count))
    else:
        with open(path, "rb") as handle:
            words = handle.read()[offset:].split()
        if len(words) != points * (count + 1):
            raise RawError(f"{path}: {len(words)} words, {points * (count + 1)} announced")
        table = np.array(words, dtype=object).reshape(points, count + 1)[:, 1:].astype(float)
    return names, table


def read(path, names=None):
    """Return {vector name in lower case: array} of a real transient raw file, binary or ASCII.

    With names, only those vectors and the time are read, in blocks of rows, so that a file
    with many vectors never sits in memory whole. A name that the file lacks raises RawError.
    """
    every, table = _open(path)
    if names is None:
        wanted = every
    else:
        wanted = list(dict.fromkeys(["time"] + [name.lower() for name in names]))
        if missing := [name for name in wanted if name not in every]:
            raise RawError(f"{path}: no vector {', '.join(missing)}")
    columns = [every.index(name) for name in wanted]
    values = np.empty((len(table), len(columns)))
    for start in range(0, len(table), BLOCK_ROWS):
        values[start:start + BLOCK_ROWS] = table[start:start + BLOCK_ROWS][:, columns]
    return {name: values[:, index].copy() for index, name in enumerate(wanted)}


# Rows read at once, about 80 MB of a file with 1000 vectors
BLOCK_ROWS = 10000


def blocks(path, rows=BLOCK_ROWS):
    """Yield {vector name: array} of a raw file for successive blocks of rows."""
    names, table = _open(path)
    for start in range(0, len(table), rows):
        block = np.array(table[start:start + rows])
        yield {name: block[:, index] for index, name in enumerate(names)}


def average(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    if not (time[0] <= start < stop <= time[-1]):
        raise RawError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))
