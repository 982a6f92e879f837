"""Figures that a bench run printed, read back from its logs."""

import re
from pathlib import Path

# The shapes that signoff itself reads as "name = number" in a log
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.0*e\+00)?|[-+]?inf")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.IGNORECASE)


class LogError(ValueError):
    """A run log that is missing or holds a figure that cannot be read."""


def figures(path):
    """{name: [printed values]} of every figure line in the log, in order.

    A measure that failed, or a figure line whose value is not a number,
    is an error. Our post scripts print inf for a time that never came.
    """
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise LogError(f"{path}:{number}: measure {failed[1] or failed[2]} failed")
        match = FIGURE.match(line)
        # ngspice's memory report prints "Stack = 0 bytes."
        if not match or match[3].strip() == "bytes.":
            continue
        value = NUMBER.fullmatch(match[2])
        if not value:
            raise LogError(f"{path}:{number}: no number in the figure line {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(value[1] or value[0])
    return found
