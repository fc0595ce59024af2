"""ngspice run support"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed|timestep too small|simulation\(s\) aborted|no such vector",
                     re.IGNORECASE)

# The supply parameter on a .param line
VDD_PARAM = re.compile(r"(^|\s)vdd\s*=\s*([^\s]+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    """Write ngspice's start-up file: one thread and the kit's compiled models.

    The kit's own file is not copied, because it leaves ngspice on every core.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = sorted((Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled models under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failures(log):
    """Return the lines of an ngspice log that void the run."""
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def check(log, returncode):
    """Raise SimulationError when ngspice exited badly or its log reports a failure."""
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")
    found = failures(log)
    if found:
        raise SimulationError(f"ngspice reported: {found[0]}")


def header_vdd(text):
    """Return the supply voltage that a header's .param line sets."""
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.lower().startswith(".param"):
            continue
        match = VDD_PARAM.search(stripped[len(".param"):])
        if match:
            try:
                return float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable supply in {stripped!r}") from None
    raise SimulationError("header sets no vdd")


def named_results(log):
    """Return the values of an ngspice log's "RESULT name value" lines by name.

    A garbled, repeated or non-finite result raises SimulationError.
    """
    values = {}
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            value = float(fields[2])
        except ValueError:
            raise SimulationError(f"garbled result line: {line!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"non-finite value in result line: {line!r}")
        if fields[1] in values:
            raise SimulationError(f"{fields[1]} given twice")
        values[fields[1]] = value
    return values


def run_deck(workdir, name, header_text, build, note="", log=print):
    """Run one deck on one thread in workdir and return ngspice's output.

    The header is written beside the deck, and build(header_path) returns the deck's text.
    The output is kept in NAME.log. A failed run raises SimulationError.
    """
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)

    # write header and deck
    header_path = os.path.join(workdir, f"{name}_header.spice")
    with open(header_path, "w") as handle:
        handle.write(header_text)
    deck_path = os.path.join(workdir, f"{name}.cir")
    with open(deck_path, "w") as handle:
        handle.write(build(os.path.abspath(header_path)))

    # run ngspice on one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log(f"{name}: ngspice on {os.path.basename(deck_path)}{note}")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(output)
    log(f"{name}: done in {time.monotonic() - start:.1f} s")

    try:
        check(output, result.returncode)
    except SimulationError as error:
        raise SimulationError(f"{error}, see {name}.log") from None
    return output
