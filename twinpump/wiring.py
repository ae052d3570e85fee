"""Wiring capacitance and UP/DN coupling of cp_branch, from the netlist that the sign-off extracts."""

import math
import re
import sys
from collections import defaultdict
from decimal import Decimal
from pathlib import Path

CELL = "cp_branch"
NETLIST = Path("build/signoff/twinpump/netlists/cp_branch.spice")

# fF for the wiring and the coupling, largest over smallest for the spread
WIRING_LIMIT_FF = Decimal(10)
SPREAD_LIMIT = Decimal("1.2")
COUPLING_LIMIT_FF = Decimal(1)

LIMITED = ("TU", "CU", "TD", "CD", "GU", "GUB", "GD", "GDB")
REPORTED = ("SP", "SN", "VLP", "VHN", "MID")
GATES = ("GU", "GUB", "GD", "GDB")
UP_PATH = ("UP", "TU", "CU", "GU", "GUB", "XDRIVE_UP_T1", "XDRIVE_UP_C1")
DOWN_PATH = ("DN", "TD", "CD", "GD", "GDB", "XDRIVE_DOWN_T1", "XDRIVE_DOWN_C1")

# Any other net that the extraction names inside a drive is added to that drive's path, so that an unlabelled
# piece of it is not left out of the coupling.
UP_INNER = "XDRIVE_UP_"
DOWN_INNER = "XDRIVE_DOWN_"

# A scale letter after an exponent is refused: SPICE reads 1e-15F as 1e-30 F, which is seldom what was meant.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:([eE][+-]?\d+)|([afpnum]))?", re.IGNORECASE)
SCALE = {"": 0, "a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3}


class WiringError(Exception):
    """A netlist that can't be read, or that lacks cp_branch or one of its nets, in one line."""


def statements(text: str) -> list[tuple[int, str]]:
    """Each statement with its '+' lines joined on, and the number of its first line; comments and blanks left out."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise WiringError(f"line {number} continues no statement")
            first, joined = found[-1]
            found[-1] = (first, f"{joined} {stripped[1:]}")
        else:
            found.append((number, stripped))
    return found


def farads(text: str, number: int) -> Decimal:
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"line {number}: capacitor value {text!r} is not a number")
    value = Decimal(match[1] + (match[2] or "")).scaleb(SCALE[(match[3] or "").lower()])
    if not (value > 0 and 0 < float(value) < math.inf):
        raise WiringError(f"line {number}: capacitor value {text!r} is not a positive finite number")
    return value


def capacitors(text: str, cell: str = CELL) -> list[tuple[str, str, Decimal]]:
    """Both nodes and the value in farads of every capacitor in the subcircuit `cell`."""
    found, placed, defined = [], set(), set()
    inside = seen = False
    for number, line in statements(text):
        fields = line.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if inside:
                raise WiringError(f"line {number}: a .subckt inside {cell}")
            name = fields[1].lower() if len(fields) > 1 else ""
            defined.add(name)
            if name == cell:
                if seen:
                    raise WiringError(f"line {number}: a second .subckt {cell}")
                inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword.startswith("c"):
            if len(fields) != 4:
                raise WiringError(f"line {number}: cannot read capacitor line {line!r}")
            found.append((fields[1], fields[2], farads(fields[3], number)))
        elif keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if names:
                placed.add(names[-1].lower())

    if not seen:
        raise WiringError(f"no .subckt {cell}")
    if inside:
        raise WiringError(f".subckt {cell} has no .ends")
    # A subcircuit placed from the same file keeps its wires to itself, so a hierarchical netlist would read low.
    nested = sorted(placed & defined)
    if nested:
        raise WiringError(f"{cell} places {', '.join(nested)} from the same file, whose wiring would be left out")
    return found


def net(node: str) -> str:
    return node.split("__", 1)[0].upper()


def wiring(found) -> dict[str, Decimal]:
    """Every capacitor touching a net, summed per net, in fF."""
    totals = defaultdict(Decimal)
    for first, second, value in found:
        for name in {net(first), net(second)}:
            totals[name] += value
    return {name: total.scaleb(15) for name, total in totals.items()}


def paths(totals: dict) -> tuple[list[str], list[str]]:
    """The UP-path and DN-path nets: the listed ones, then any other net inside each drive."""
    missing = [name for name in dict.fromkeys(LIMITED + REPORTED + UP_PATH + DOWN_PATH) if name not in totals]
    if missing:
        raise WiringError(f"no capacitor touches {', '.join(missing)}")
    up = list(UP_PATH) + sorted(name for name in totals if name.startswith(UP_INNER) and name not in UP_PATH)
    down = list(DOWN_PATH) + sorted(name for name in totals if name.startswith(DOWN_INNER) and name not in DOWN_PATH)
    return up, down


def couplings(found, up, down) -> dict[tuple[str, str], Decimal]:
    """Every capacitor between a net of up and a net of down, summed per pair, in fF."""
    pairs = {(first, second): Decimal(0) for first in up for second in down}
    for first, second, value in found:
        key = (net(first), net(second))
        if key not in pairs:
            key = key[::-1]
        if key in pairs:
            pairs[key] += value
    return {key: total.scaleb(15) for key, total in pairs.items()}


def largest(values: dict, keys):
    return max(keys, key=values.get)


def spread(totals: dict) -> tuple[Decimal, str, str]:
    """Largest over smallest wiring of the gate nets, with the nets that set it."""
    high = largest(totals, GATES)
    low = min(GATES, key=totals.get)
    return totals[high] / totals[low], high, low


def verdict(passed: bool) -> str:
    return "met" if passed else "missed"


def report(path: Path) -> bool:
    """Print every figure and a verdict per limit; True when all limits are met."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise WiringError(f"cannot read {path} ({error.strerror or error})") from None
    try:
        found = capacitors(text)
        totals = wiring(found)
        up, down = paths(totals)
    except WiringError as error:
        raise WiringError(f"{path}: {error}") from None
    pairs = couplings(found, up, down)

    # wiring per net
    print(f"wiring capacitance of {CELL} in fF, from {path}")
    for name in LIMITED:
        print(f"  {name:<5} {totals[name]:>10.4f}  {verdict(totals[name] <= WIRING_LIMIT_FF)}")
    for name in REPORTED:
        print(f"  {name:<5} {totals[name]:>10.4f}")
    heaviest = largest(totals, LIMITED)
    over = sum(totals[name] > WIRING_LIMIT_FF for name in LIMITED)
    wiring_met = totals[heaviest] <= WIRING_LIMIT_FF
    print(f"wiring: largest {heaviest} {totals[heaviest]:.4f} fF, {over} of {len(LIMITED)} nets over"
          f" {WIRING_LIMIT_FF} fF: {verdict(wiring_met)}")

    # gate spread
    ratio, high, low = spread(totals)
    spread_met = ratio <= SPREAD_LIMIT
    print(f"spread: {high} {totals[high]:.4f} fF over {low} {totals[low]:.4f} fF is {ratio:.4f},"
          f" limit {SPREAD_LIMIT}: {verdict(spread_met)}")

    # UP against DN
    row = max(map(len, up))
    column = max(map(len, down)) + 2
    print("coupling of UP-path nets (rows) to DN-path nets (columns) in fF")
    print(" " * (row + 2) + "".join(f"{name:>{column}}" for name in down))
    for first in up:
        print(f"  {first:<{row}}" + "".join(f"{pairs[first, second]:>{column}.4f}" for second in down))
    worst = largest(pairs, pairs)
    over = sum(value > COUPLING_LIMIT_FF for value in pairs.values())
    coupling_met = pairs[worst] <= COUPLING_LIMIT_FF
    print(f"coupling: largest {worst[0]}-{worst[1]} {pairs[worst]:.4f} fF, {over} of {len(pairs)} pairs over"
          f" {COUPLING_LIMIT_FF} fF: {verdict(coupling_met)}")
    missed = [name for name, met in (("wiring", wiring_met), ("spread", spread_met), ("coupling", coupling_met))
              if not met]
    print(f"targets missed: {', '.join(missed)}" if missed else "every target met")
    return not missed


def main(arguments: list[str]) -> int:
    if len(arguments) > 1:
        print("usage: python3 -m twinpump.wiring [NETLIST]", file=sys.stderr)
        return 2
    # A missed target is printed and kept as a listed miss, so only a netlist that can't be read fails.
    try:
        report(Path(arguments[0]) if arguments else NETLIST)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
