"""ngspice run support"""

import os
import re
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
