"""Where the time of a CI run goes: each stage of make test, each bench of the sign-off and each planted fault."""

import math
import re
import sys
from pathlib import Path

from twinpump.printed import finite

EXITED = re.compile(r"Command exited with non-zero status \d+")


class TimeError(Exception):
    """A times file, run folder or fault folder that is missing or can't be read, in one line."""


def stages(folder: Path) -> dict[str, tuple[float, float, float]]:
    """Wall, user and system seconds of each stage, from the STAGE.txt files that /usr/bin/time writes."""
    if not folder.is_dir():
        raise TimeError(f"{folder} is not a folder of stage times")
    found = {}
    for path in sorted(folder.glob("*.txt")):
        try:
            lines = [line for line in path.read_text().splitlines() if line.strip()]
        except OSError as error:
            raise TimeError(f"cannot read {path} ({error.strerror or error})") from None
        # a stage that failed is timed all the same, after the line that says so
        if lines and EXITED.fullmatch(lines[0]):
            lines = lines[1:]
        fields = lines[0].split() if len(lines) == 1 else []
        if len(fields) != 3 or not all(finite(field) for field in fields):
            raise TimeError(f"{path} does not hold one line of wall, user and system seconds")
        found[path.stem] = tuple(float(field) for field in fields)
    if not found:
        raise TimeError(f"{folder} holds no stage")
    return found


def run_seconds(run: Path) -> float:
    """Seconds from a run's deck to the last of its logs. A run is one ngspice process on one core."""
    logs = [run / name for name in ("run.log", "post.log") if (run / name).exists()]
    if not (run / "run.sp").exists() or not (run / "run.log") in logs:
        raise TimeError(f"{run} has no run.sp or no run.log")
    seconds = max(log.stat().st_mtime for log in logs) - (run / "run.sp").stat().st_mtime
    if not math.isfinite(seconds) or seconds < 0:
        raise TimeError(f"{run}: its logs are older than its deck")
    return seconds


def benches(spec: Path) -> dict[str, tuple[int, float, str, float]]:
    """For each bench: its runs, their summed seconds, and the longest run with its seconds."""
    if not spec.is_dir():
        raise TimeError(f"{spec} is not a folder of bench runs")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = {run.name: run_seconds(run) for run in bench.iterdir() if run.is_dir()}
        if not times:
            raise TimeError(f"{bench} holds no run")
        longest = max(times, key=times.get)
        found[bench.name] = (len(times), sum(times.values()), longest, times[longest])
    if not found:
        raise TimeError(f"{spec} holds no bench")
    return found


def faults(folder: Path) -> dict[str, tuple[float, float]]:
    """For each planted fault: seconds from its first command to its last log, and the seconds of its bench runs."""
    if not folder.is_dir():
        raise TimeError(f"{folder} is not a folder of planted faults")
    found = {}
    for fault in sorted(path for path in folder.iterdir() if path.is_dir()):
        commands = list(fault.glob("*.cmd"))
        if not commands:
            raise TimeError(f"{fault} holds no command")
        start = min(path.stat().st_mtime for path in commands)
        end = max(path.stat().st_mtime for path in fault.rglob("*") if path.is_file())
        spec = fault / "run" / "spec"
        simulated = sum(entry[1] for entry in benches(spec).values()) if spec.is_dir() else 0.0
        found[fault.name] = (end - start, simulated)
    if not found:
        raise TimeError(f"{folder} holds no fault")
    return found


def rates(runs: dict, simulated: list[str]) -> dict[str, float]:
    """Run seconds per simulated nanosecond, from BENCH=NS pairs that give each run's simulated time."""
    found = {}
    for pair in simulated:
        bench, equals, nanoseconds = pair.partition("=")
        if not equals or not finite(nanoseconds) or not float(nanoseconds) > 0:
            raise TimeError(f"{pair!r} is not BENCH=NS with a positive NS")
        if bench not in runs:
            raise TimeError(f"no run of {bench} to take a rate from")
        count, seconds = runs[bench][:2]
        found[bench] = seconds / (count * float(nanoseconds))
    return found


def main(arguments: list[str]) -> int:
    usage = "usage: python3 -m twinpump.ci_time TIMES_FOLDER SIGNOFF_FOLDER | --runs SPEC_FOLDER [BENCH=NS ...]"
    if len(arguments) < 2 or (arguments[0] != "--runs" and len(arguments) != 2):
        print(usage, file=sys.stderr)
        return 2
    try:
        if arguments[0] == "--runs":
            timed, planted = {}, {}
            runs = benches(Path(arguments[1]))
            per_ns = rates(runs, arguments[2:])
        else:
            folder = Path(arguments[1])
            timed, runs, planted, per_ns = stages(Path(arguments[0])), benches(folder / "spec"), \
                faults(folder / "faults"), {}
    except TimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if timed:
        print("stage      wall s    user s     sys s")
        for name, (wall, user, system) in timed.items():
            print(f"{name:<8} {wall:>8.0f} {user:>9.0f} {system:>9.0f}")
    print("bench                runs   run s   longest run")
    for name, (count, seconds, longest, longest_seconds) in runs.items():
        print(f"{name:<20} {count:>4} {seconds:>7.0f}   {longest} {longest_seconds:.0f} s")
    for name, rate in per_ns.items():
        print(f"{name}: {rate:.3g} s of run per simulated ns")
    if planted:
        print("fault              wall s   run s")
        for name, (wall, simulated) in planted.items():
            print(f"{name:<18} {wall:>6.0f} {simulated:>7.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
