"""Figures that a bench prints as "name = value" lines."""

import math
import os
import re
from pathlib import Path

LINE = re.compile(r"\s*(\w+)\s*=(.*)")
# float() would also take nan, inf and 1_000, none of which ngspice prints for a good measure
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def finite(text: str) -> bool:
    return bool(NUMBER.fullmatch(text.strip())) and math.isfinite(float(text))


def exactly_once(text: str, names, error: type[Exception]) -> dict[str, float]:
    """Exactly one finite value for each of names, or error naming the first that is missing, repeated or garbled."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2].strip())

    readings = {}
    for name, values in found.items():
        if not values:
            raise error(f"{name} is missing")
        if len(values) > 1:
            raise error(f"{name} is printed {len(values)} times")
        if not finite(values[0]):
            raise error(f"{name} = {values[0]!r} is not a finite number")
        readings[name] = float(values[0])
    return readings


def run_log(error: type[Exception]) -> Path:
    """The run.log of the signoff run that this post script belongs to."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("SIGNOFF_DIR is not set, so there is no run.log to read")
    return Path(folder) / "run.log"


def read(path: Path, error: type[Exception]) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as problem:
        raise error(f"cannot read {path} ({problem.strerror or problem})") from None
