"""The crossing study: the shortest bench of each block once at every crossing of the supply, temperature and corner ranges."""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from twinpump.printed import LINE, finite, read

STUDY = Path("signoff/crossings.toml")
# crossings that failed once are kept as corners of the sign-off, and run here too
KEPT = Path("signoff/twinpump.toml")
BENCHES = ("mirror_dc", "branch_dc", "branch_charge", "branch_pulse", "bias_startup")
OUT = Path("build/crossings")
TABLE = Path("doc/crossings_table.rst")

# the benches without a row of their own, whose printed figures go into the table
FIGURE_BENCHES = ("mirror_dc",)
# signoff's closing lines, one a row, with the worst value of a measured row:
#   row branch_charge, met on the schematic: 0.25169 fC (at least -2, at most 2) at ss_cold_hv
#   row pulse_t0, not measured: 1 of 1 runs gave no value: ...
VERDICT = re.compile(r"row (\w+), (?:(met|missed) on the schematic: (\S+)[^(]*\(|(not measured):)")

class CrossingError(Exception):
    """A crossing or a bench that gave no value, or an output that can't be read, in one line."""


def number(text: str, what: str) -> float:
    if not finite(text):
        raise CrossingError(f"{what} = {text.strip()!r} is not a finite number")
    return float(text)


def load(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise CrossingError(f"cannot read {path} ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def crossings(*files: Path) -> list[str]:
    """Names of the corners that the files add to the locked ones, each file read without its includes."""
    names = []
    for path in files:
        for corner in load(path).get("corner", []):
            name = corner.get("name")
            if not isinstance(name, str) or not name:
                raise CrossingError(f"{path} has a [[corner]] without a name")
            names.append(name)
    if not names:
        raise CrossingError(f"{', '.join(map(str, files))} hold no [[corner]] of their own")
    return names


def rows(study: Path, benches=BENCHES) -> dict[str, dict]:
    """The single-run rows of the included files whose figures come from the benches, by name."""
    found, seen, pending = {}, set(), [study]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        config = load(path)
        include = config.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        for spec in config.get("spec", []):
            if spec["figure"].split(".")[0] in benches and "samples" not in spec:
                found[spec["name"]] = spec
    if not found:
        raise CrossingError(f"{study} and its includes hold no row of {', '.join(benches)}")
    return found


def verdicts(text: str, names) -> dict[str, tuple[str, float | None]]:
    """signoff's word on each row and the worst value it found, from what `signoff sim` printed for one crossing."""
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            word = match[2] or match[4]
            found[match[1]] = (word, number(match[3], match[1]) if match[3] is not None else None)
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"signoff printed no verdict for {', '.join(missing)}")
    return found


def figures(text: str) -> dict[str, float]:
    """Every "name = value" line of a bench's run.log, each printed once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            if match[1] in found:
                raise CrossingError(f"{match[1]} is printed twice")
            found[match[1]] = number(match[2], match[1])
    if not found:
        raise CrossingError("no figure is printed")
    return found


def simulate(crossing: str, study: Path, out: Path) -> str:
    folder = out / crossing
    command = ["signoff", "sim", str(study), *BENCHES, "--schematic", "--corner", crossing,
               "--out", str(folder), "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(result.stdout + result.stderr)
    # signoff sim ends with 1 when a row is missed; only its closing line shows that it ran to the end
    last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
    if result.returncode not in (0, 1) or not last[0].startswith("Not a sign-off."):
        raise CrossingError(f"signoff sim ended with {result.returncode} at {crossing}: {last[0]}")
    return result.stdout


def collect(crossing: str, printed: str, folder: Path, specs: dict) -> dict:
    """Verdicts and worst values of the rows and the bench figures of one crossing, or what gave no value."""
    said = verdicts(printed, specs)
    unmeasured = [name for name in specs if said[name][0] == "not measured"]
    if unmeasured:
        benches = sorted({specs[name]["figure"].split(".")[0] for name in unmeasured})
        raise CrossingError(f"{', '.join(benches)} gave no value at {crossing} "
                            f"({', '.join(unmeasured)} not measured)")
    benches = {}
    for bench in FIGURE_BENCHES:
        try:
            benches[bench] = figures(read(folder / "spec" / bench / crossing / "run.log", CrossingError))
        except CrossingError as error:
            raise CrossingError(f"{bench} gave no value at {crossing}: {error}") from None
    return {"verdicts": {name: said[name][0] for name in specs}, "values": {name: said[name][1] for name in specs},
            "figures": benches}


def limit(spec: dict) -> str:
    bounds = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    words = ", ".join(bound for bound in bounds if bound) or "none"
    return words + (" (stretch)" if spec.get("stretch") else "")


def table(results: dict, specs: dict, run: str) -> str:
    names = list(results)
    lines = [f".. Generated by python3 -m twinpump.crossings (make crossings); do not edit.", "",
             f"Rows at the crossings ({run}):", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"]
    lines += [f"     - {name}" for name in names]
    for row, spec in specs.items():
        unit = f" ({spec['unit']})" if spec.get("unit") else ""
        lines += [f"   * - {row}{unit}", f"     - {limit(spec)}"]
        for crossing in names:
            result = results[crossing]
            mark = " missed" if result["verdicts"][row] == "missed" else ""
            lines.append(f"     - {result['values'][row]:.4g}{mark}")
    for bench in FIGURE_BENCHES:
        lines += ["", f"Figures of {bench}, which has no row ({run}):", "", ".. list-table::",
                  "   :header-rows: 1", "", "   * - Figure"]
        lines += [f"     - {name}" for name in names]
        first = results[names[0]]["figures"][bench]
        for figure in first:
            lines.append(f"   * - {figure}")
            for crossing in names:
                shown = results[crossing]["figures"][bench].get(figure)
                if shown is None:
                    raise CrossingError(f"{bench} printed no {figure} at {crossing}")
                lines.append(f"     - {shown:.4g}")
    return "\n".join(lines) + "\n"


def revision() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError("git rev-parse gave no commit to name the run by")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "cells", "benches", "twinpump", "signoff"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(arguments: list[str]) -> int:
    if arguments:
        print("usage: python3 -m twinpump.crossings", file=sys.stderr)
        return 2
    try:
        names = crossings(KEPT, STUDY)
        specs = rows(STUDY)
        run = f"signoff sim --schematic at {revision()}"
        with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
            printed = dict(zip(names, pool.map(lambda name: simulate(name, STUDY, OUT), names)))
        results = {name: collect(name, printed[name], OUT / name, specs) for name in names}
        TABLE.write_text(table(results, specs, run))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: {len(names)} crossings, table in {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
