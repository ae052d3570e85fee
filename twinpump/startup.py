"""Whether cp_bias reaches one state from every start of bias_startup, from its run.log."""

import os
import sys
from pathlib import Path

from twinpump.printed import exactly_once, finite, read, run_log

NODES = ("vbp", "mid", "vlp", "vhn")
COPIES = range(1, 9)
# the bench holds VBP, VLP and VHN of copy k at VDD where bits 2, 1 and 0 of k - 1 are set, and at 0 V elsewhere
STARTS = {copy: {"vbp": (copy - 1) >> 2 & 1, "vlp": (copy - 1) >> 1 & 1, "vhn": (copy - 1) & 1} for copy in COPIES}
START_TOLERANCE = 0.05      # V, across the 1 ohm of a holding switch
VCM = 0.6                   # V, the bench's common mode, where the VBP loop holds MID
NAMES = tuple(f"{time}_{node}_{copy}_v" for time in ("start", "end", "before") for node in NODES for copy in COPIES)


class StartupError(Exception):
    """A run.log that can't be read, or a start that did not take, in one line."""


def parse(text: str) -> dict[str, float]:
    """Exactly one finite value for each of NAMES."""
    return exactly_once(text, NAMES, StartupError)


def check_starts(readings: dict[str, float], vdd: float) -> None:
    """Each copy must be held where its switches put it, or the run shows nothing."""
    for copy, levels in STARTS.items():
        for node, high in levels.items():
            start = readings[f"start_{node}_{copy}_v"]
            if abs(start - high * vdd) > START_TOLERANCE:
                raise StartupError(f"copy {copy} starts {node} at {start:g} V, not at {high * vdd:g} V")


def figures(readings: dict[str, float]) -> tuple[dict[str, float], dict[str, str]]:
    """Spread between the copies, drift over the last microsecond and MID's distance from VCM, in mV, with what set each."""
    spreads = {}
    for node in NODES:
        ends = [readings[f"end_{node}_{copy}_v"] for copy in COPIES]
        spreads[node] = 1000 * (max(ends) - min(ends))
    drifts = {(node, copy): 1000 * abs(readings[f"end_{node}_{copy}_v"] - readings[f"before_{node}_{copy}_v"])
              for node in NODES for copy in COPIES}

    # eight copies that agree can still agree on a wrong state, so MID must also sit at VCM
    errors = {copy: 1000 * abs(readings[f"end_mid_{copy}_v"] - VCM) for copy in COPIES}

    widest = max(NODES, key=spreads.get)
    moving = max(drifts, key=drifts.get)
    off = max(errors, key=errors.get)
    values = {"start_spread_mv": spreads[widest], "start_drift_mv": drifts[moving], "mid_error_mv": errors[off]}
    values.update({f"{node}_v": readings[f"end_{node}_1_v"] for node in NODES})
    return values, {"start_spread_mv": widest, "start_drift_mv": f"{moving[0]} of copy {moving[1]}",
                    "mid_error_mv": f"copy {off}"}


def supply() -> float:
    text = os.environ.get("SIGNOFF_VDD", "")
    if not finite(text) or not float(text) > 0:
        raise StartupError(f"SIGNOFF_VDD = {text!r} is not a supply voltage")
    return float(text)


def main(arguments: list[str]) -> int:
    if len(arguments) > 1:
        print("usage: python3 -m twinpump.startup [RUN_LOG]", file=sys.stderr)
        return 2
    try:
        path = Path(arguments[0]) if arguments else run_log(StartupError)
        readings = parse(read(path, StartupError))
        check_starts(readings, supply())
        values, sources = figures(readings)
    except StartupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value!r}")
    for name, source in sources.items():
        print(f"{name} is set by {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
