"""Results kept between the runs of a bench."""

import fcntl
import hashlib
import json
import os
import tempfile


class CacheError(RuntimeError):
    pass


def key(*parts):
    """Return a key for a result from every text that the result depends on."""
    digest = hashlib.sha256()
    for part in parts:
        if not isinstance(part, str):
            raise CacheError(f"a cache key is made of texts, got {type(part).__name__}")
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def header_part(text):
    """A header without its comment lines, which name the corner and sample of the run."""
    return "\n".join(line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*"))


def load(folder, name):
    """Return the result stored under a key, or None when there is none."""
    path = os.path.join(folder, f"{name}.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        return None
    except ValueError as error:
        raise CacheError(f"{path}: {error}") from None


def store(folder, name, value):
    """Store a result under a key, whole or not at all."""
    os.makedirs(folder, exist_ok=True)
    handle, path = tempfile.mkstemp(dir=folder, suffix=".part")
    with os.fdopen(handle, "w") as output:
        json.dump(value, output)
    os.replace(path, os.path.join(folder, f"{name}.json"))


def shared(folder, name, compute):
    """Return (result, True) when stored under the key, else (compute(), False) after storing it.

    A lock on the key lets one run compute while the other runs of the bench that need the same
    result wait for it.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = load(folder, name)
        if found is not None:
            return found, True
        value = compute()
        store(folder, name, value)
        return value, False


def shared_numbers(folder, name, compute, fields):
    """Return (the named numbers of a shared result in order, whether it was stored already)."""
    found, reused = shared(folder, name, compute)
    try:
        return tuple(float(found[field]) for field in fields), reused
    except (KeyError, TypeError, ValueError):
        raise CacheError(f"garbled result {name} in {folder}") from None
