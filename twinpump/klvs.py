"""The kit's KLayout LVS deck on built cells, judged from the cross-reference it writes.

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read from the .lvsdb.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

GOOD = (kdb.NetlistCrossReference.Match,)


class LvsError(RuntimeError):
    pass


def deck() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise LvsError(f"no KLayout LVS deck at {path}")
    return path


def run(cell: str, build="build") -> Path:
    """Run the deck on build/gds/CELL.gds against build/cdl/CELL.cdl; returns the .lvsdb path."""
    build = Path(build)
    layout, netlist = build / "gds" / f"{cell}.gds", build / "cdl" / f"{cell}.cdl"
    for path in (layout, netlist):
        if not path.is_file():
            raise LvsError(f"{path} is missing")
    folder = build / "klvs" / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    with open(folder / "run.txt", "w") as log:
        result = subprocess.run(
            [sys.executable, str(deck()), f"--layout={layout}", f"--netlist={netlist}", f"--topcell={cell}",
             f"--run_dir={folder}", "--run_mode=deep"], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise LvsError(f"run_lvs.py exited with {result.returncode}, see {folder / 'run.txt'}")
    return folder / f"{cell}.lvsdb"


def ports(netlist, cell: str) -> list[str]:
    """Pins that the LVS netlist declares for `cell`."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].upper() == ".SUBCKT" and fields[1] == cell:
            return fields[2:]
    raise LvsError(f"{netlist} declares no subcircuit {cell}")


def judge(lvsdb, cell: str, declared: list[str]) -> list[str]:
    """Every problem found in the cross-reference; an empty list is a match.

    The deck drops floating schematic pins and pairs pins by net alone, so pin names and the
    declared pin list are compared here as well.
    """
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        return [f"no cross-reference {lvsdb}"]
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        return [f"unreadable cross-reference {lvsdb}: {str(error).splitlines()[0]}"]
    xref = database.xref()
    if xref is None or database.netlist() is None or database.reference is None:
        return [f"{lvsdb} holds no comparison"]

    pairs = [pair for pair in xref.each_circuit_pair()
             if pair.first() is not None and pair.first().name == cell]
    if len(pairs) != 1:
        return [f"layout cell {cell} is not in the comparison"]
    pair = pairs[0]
    if pair.second() is None:
        return [f"the schematic has no circuit for {cell}"]

    problems = []
    if pair.status() not in GOOD:
        problems.append(f"circuit {cell}: {_status(pair.status())}")
    for kind, items in (("pin", xref.each_pin_pair(pair)), ("net", xref.each_net_pair(pair)),
                        ("device", xref.each_device_pair(pair))):
        for item in items:
            if item.status() not in GOOD:
                names = [side.expanded_name() if side is not None else "(none)" for side in (item.first(), item.second())]
                problems.append(f"{kind} {names[0]} / {names[1]}: {_status(item.status())}")
    for item in xref.each_pin_pair(pair):
        names = [side.expanded_name() if side is not None else None for side in (item.first(), item.second())]
        if None in names:
            problems.append(f"pin {names[0] or '(none)'} / {names[1] or '(none)'}: unpaired")
        elif names[0].upper() != names[1].upper():
            problems.append(f"pin {names[0]} / {names[1]}: names differ")
    compared = {pin.expanded_name().upper() for pin in pair.second().each_pin()}
    for port in declared:
        if port.upper() not in compared:
            problems.append(f"pin {port}: declared in the netlist but not compared")

    devices = sum(1 for _ in pair.second().each_device())
    if not devices and not problems:
        problems.append(f"the schematic of {cell} has no device")
    return problems


def _status(status) -> str:
    return str(status).split(".")[-1]


def main(arguments: list[str]) -> int:
    build = "build"
    if arguments[:1] == ["--build"]:
        build, arguments = arguments[1], arguments[2:]
    if not arguments:
        print("usage: python3 -m twinpump.klvs [--build DIR] CELL ...", file=sys.stderr)
        return 2
    failed = 0
    for cell in arguments:
        try:
            problems = judge(run(cell, build), cell, ports(Path(build) / "cdl" / f"{cell}.cdl", cell))
        except LvsError as error:
            problems = [str(error)]
        if problems:
            failed += 1
            print(f"klvs {cell}: FAIL")
            for problem in problems:
                print(f"  {problem}")
        else:
            print(f"klvs {cell}: match, pins and sizes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
