"""Typical-corner header from a corner's header."""

import os
import re

from dhasar import ngspice

TYPICAL_TEMP = "27"
TYPICAL_VDD = "1.2"

_SECTION = [
    (re.compile(r"^mos_(tt|ss|ff|sf|fs)(_mismatch|_stat)?$"), "mos_tt"),
    (re.compile(r"^res_(typ|wcs|bcs)(_mismatch|_stat)?$"), "res_typ"),
    (re.compile(r"^cap_(typ|wcs|bcs)(_mismatch|_stat)?$"), "cap_typ"),
    (re.compile(r"^hbt_(typ|wcs|bcs)(_mismatch|_stat)?$"), "hbt_typ"),
    (re.compile(r"^dio_(tt|ss|ff)(_mismatch|_stat)?$"), "dio_tt"),
]
_LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_INCLUDE = re.compile(r"^\.include\s+\S+\s*$", re.IGNORECASE)
_OPTION = re.compile(r"^\.options?\s+\S.*$", re.IGNORECASE)
_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
_PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)


class HeaderError(ValueError):
    pass


def _typical_section(section):
    for pattern, base in _SECTION:
        match = pattern.match(section)
        if match:
            return base + (match.group(2) or "")
    raise HeaderError(f"unknown model section {section!r}")


def typical_header(text):
    """Return (header text, sections) for the typical corner of the same sample.

    Each .lib section keeps its mismatch suffix and the .option line keeps its
    seed, so the mismatch draw is that of the corner's own header.
    """
    if not isinstance(text, str):
        raise HeaderError("header must be text")
    lines = []
    sections = []
    seen = {"temp": 0, "vdd": 0, "mos": 0}

    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            lines.append(line)
            continue

        match = _LIB.match(stripped)
        if match:
            path, section = match.groups()
            typical = _typical_section(section.lower())
            if typical.startswith("mos_"):
                seen["mos"] += 1
            sections.append((os.path.basename(path), typical))
            lines.append(f".lib {path} {typical}")
            continue

        if _INCLUDE.match(stripped) or _OPTION.match(stripped):
            lines.append(stripped)
            continue

        match = _TEMP.match(stripped)
        if match:
            seen["temp"] += 1
            lines.append(f".temp {TYPICAL_TEMP}")
            continue

        match = _PARAM.match(stripped)
        if match:
            body, count = ngspice.VDD_PARAM.subn(lambda m: f"{m.group(1)}vdd={TYPICAL_VDD}", match.group(1))
            seen["vdd"] += count
            lines.append(f".param {body}")
            continue

        raise HeaderError(f"line {number} of the header is not understood: {stripped!r}")

    if seen["mos"] == 0:
        raise HeaderError("header loads no MOS models")
    if seen["temp"] != 1:
        raise HeaderError(f"header sets .temp {seen['temp']} times, expected once")
    if seen["vdd"] != 1:
        raise HeaderError(f"header sets vdd {seen['vdd']} times, expected once")
    return "\n".join(lines) + "\n", sections


def header_seed(text):
    """Return the mismatch seed set by the header's .option line, or None."""
    for line in text.splitlines():
        if _OPTION.match(line.strip()):
            match = re.search(r"(^|\s)seed\s*=\s*(\d+)", line, re.IGNORECASE)
            if match:
                return int(match.group(2))
    return None


def header_mismatch(text):
    """Whether the header draws mismatch, as a mismatch sample's header does."""
    sections = [match.group(2).lower() for match in map(_LIB.match, (line.strip() for line in text.splitlines()))
                if match]
    if not any(section.startswith("mos_") for section in sections):
        raise HeaderError("header loads no MOS models")
    return any(section.endswith("_mismatch") for section in sections)


def nominal_header(text):
    """Return the header of the same corner without mismatch: each .lib section loses its
    mismatch suffix and the .option line its seed."""
    if not isinstance(text, str):
        raise HeaderError("header must be text")
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        match = _LIB.match(stripped)
        if match:
            path, section = match.groups()
            lines.append(f".lib {path} {re.sub(r'_mismatch$', '', section, flags=re.IGNORECASE)}")
        elif _OPTION.match(stripped):
            lines.append(re.sub(r"\s+seed\s*=\s*\d+", "", stripped, flags=re.IGNORECASE))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
