"""Short and full forms of the branch benches held against each other, run by run, within fixed tolerances."""

import re
import sys
from pathlib import Path

from twinpump.printed import LINE, finite, read

# short form, its full form, and the tolerance of each kind of figure
PAIRS = {"branch_dc": "branch_dc_full", "branch_mc": "branch_mc", "branch_pulse": "branch_pulse_full",
         "branch_charge": "branch_charge_full"}
TOLERANCES = {"mismatch_pct": 0.01, "ipump_ua": 0.01, "fc": 0.1}
UNITS = {"mismatch_pct": "%", "ipump_ua": "uA", "fc": "fC"}
# a block of branch_dc begins at each output voltage with the trim on VBP
DC_BLOCK = re.compile(r"at (\S+) V(?: with the trim on VBP)?: UP \S+ uA, DN \S+ uA")
PULSE_NAMES = re.compile(r"(ipump_(?:up|down)_ua|(?:up|down)_\d+ps_fc|net_charge_fc)")
# the last line that ngspice prints in batch mode once the control section has run to its end
FINISHED = "Note: Simulation executed from .control section"


class FormsError(Exception):
    """A run that is missing or can't be read, or a figure that the two forms do not share, in one line."""


def number(text: str, where: str) -> float:
    if not finite(text):
        raise FormsError(f"{where}: {text.strip()!r} is not a finite number")
    return float(text)


def kind(name: str) -> str:
    return "fc" if name.endswith("_fc") else "ipump_ua" if name.startswith("ipump_") else "mismatch_pct"


def dc_figures(text: str, where: str) -> dict[str, float]:
    """mismatch_pct and the two currents at each output voltage; the trim guard's 100 % joins its voltage."""
    figures, voltage, currents = {}, None, 0
    for row in text.splitlines():
        block = DC_BLOCK.match(row.strip())
        if block:
            voltage, currents = f"{number(block[1], where):g}", 0
            continue
        match = LINE.fullmatch(row)
        if not match or match[1] not in ("mismatch_pct", "ipump_ua"):
            continue
        if voltage is None:
            raise FormsError(f"{where}: {match[1]} is printed before any output voltage")
        value = number(match[2], where)
        if match[1] == "mismatch_pct":
            key = f"mismatch_pct at {voltage} V"
            figures[key] = max(value, figures.get(key, value))
        else:
            currents += 1
            if currents > 2:
                raise FormsError(f"{where}: more than two ipump_ua at {voltage} V")
            figures[f"ipump_ua {'up' if currents == 1 else 'down'} at {voltage} V"] = value
    if not figures:
        raise FormsError(f"{where}: no output voltage is printed")
    return figures


def named_figures(text: str, where: str, pattern: re.Pattern) -> dict[str, float]:
    figures = {}
    for row in text.splitlines():
        match = LINE.fullmatch(row)
        if match and pattern.fullmatch(match[1]):
            if match[1] in figures:
                raise FormsError(f"{where}: {match[1]} is printed twice")
            figures[match[1]] = number(match[2], where)
    if not figures:
        raise FormsError(f"{where}: no figure is printed")
    return figures


def figures(bench: str, run: Path) -> dict[str, float]:
    """The figures of one run of a short or full form, by name."""
    text = read(run / "run.log", FormsError)
    where = str(run / "run.log")
    if FINISHED not in text:
        raise FormsError(f"{where}: the run did not reach the end of its control section")
    if bench.startswith("branch_dc"):
        return dc_figures(text, where)
    if bench == "branch_mc":
        return named_figures(text, where, re.compile("mismatch_pct"))
    return named_figures(text, where, PULSE_NAMES)


def runs(spec: Path, bench: str) -> list[str]:
    folder = spec / bench
    names = sorted(path.name for path in folder.glob("*") if path.is_dir())
    if not names:
        raise FormsError(f"{folder} holds no run")
    return names


def compare(short: Path, full: Path, bench: str) -> list[tuple[str, str, float, float]]:
    """For every run of the full form: each figure it prints, with the short and the full value."""
    rows = []
    short_runs = set(runs(short, bench))
    for run in runs(full, PAIRS[bench]):
        if run not in short_runs:
            raise FormsError(f"{short / bench} has no run {run}, which {full / PAIRS[bench]} has")
        ours, theirs = figures(bench, short / bench / run), figures(PAIRS[bench], full / PAIRS[bench] / run)
        for name, value in theirs.items():
            if name not in ours:
                raise FormsError(f"{short / bench / run}: {name} is not printed, though the full form prints it")
            rows.append((run, name, ours[name], value))
    return rows


def worst(rows) -> dict[str, tuple[str, str, float, float]]:
    """The row of each kind of figure whose two forms lie furthest apart."""
    found = {}
    for row in rows:
        key = kind(row[1])
        if key not in found or abs(row[2] - row[3]) > abs(found[key][2] - found[key][3]):
            found[key] = row
    return found


def main(arguments: list[str]) -> int:
    if len(arguments) < 2:
        print("usage: python3 -m twinpump.forms SHORT_SPEC FULL_SPEC [BENCH ...]", file=sys.stderr)
        return 2
    short, full, benches = Path(arguments[0]), Path(arguments[1]), arguments[2:] or list(PAIRS)
    status = 0
    try:
        for bench in benches:
            if bench not in PAIRS:
                raise FormsError(f"{bench} has no full form; the benches are {', '.join(PAIRS)}")
            for key, (run, name, ours, theirs) in worst(compare(short, full, bench)).items():
                apart = abs(ours - theirs)
                verdict = "agree" if apart <= TOLERANCES[key] else "DIFFER"
                if verdict == "DIFFER":
                    status = 1
                print(f"{bench} {verdict}: {name} at {run} {ours:.6g} against {theirs:.6g}, "
                      f"{apart:.3g} {UNITS[key]} apart (at most {TOLERANCES[key]})")
    except FormsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
