"""Figures that an ngspice run prints as 'name = number', for the post scripts of the benches."""

import math
import os
import re
from pathlib import Path

NAMED_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)")


class BenchError(Exception):
    pass


def parse_figures(text, names, source="the log"):
    """Reads each name from its one 'name = number' line; ngspice's text after the number is ignored.

    A name printed twice, a value that is no finite number and a missing name are errors, since a
    failed ngspice measure prints either nothing or the word "failed".
    """
    found = {}
    for line in text.splitlines():
        match = NAMED_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} is printed more than once")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} is not finite: {line.strip()!r}")
        found[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no value for " + ", ".join(missing) + " (a failed measure prints none)")
    return found


def log_path(argv, script):
    """The log named as the only argument, or else run.log in the folder that signoff gives."""
    if len(argv) > 2:
        raise BenchError(f"usage: {script} [LOG]")
    if len(argv) == 2:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set and no log was given")
    return Path(folder) / "run.log"


def read_log(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
