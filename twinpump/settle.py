"""The charge that a single pulse leaves in the period after its own, for branch_pulse and branch_charge."""

import sys
from pathlib import Path

from twinpump.printed import exactly_once, read, run_log

# fC; a pump still moving this much one period after its pulse has not come back to rest
LIMIT_FC = 0.1
CHARGE_NAMES = ("net_charge_fc", "after_charge_fc")


class SettleError(Exception):
    """A run.log that can't be read, or a pulse whose charge has not ended within its period, in one line."""


def largest(readings: dict[str, float], names) -> str:
    """The name among names whose charge is largest in magnitude; SettleError when it is past LIMIT_FC."""
    worst = max(names, key=lambda name: abs(readings[name]))
    if not abs(readings[worst]) <= LIMIT_FC:
        raise SettleError(f"{worst} = {readings[worst]:g} fC, more than {LIMIT_FC} fC in the period after the pulse")
    return worst


def main(arguments: list[str]) -> int:
    if len(arguments) > 1:
        print("usage: python3 -m twinpump.settle [RUN_LOG]", file=sys.stderr)
        return 2
    try:
        path = Path(arguments[0]) if arguments else run_log(SettleError)
        readings = exactly_once(read(path, SettleError), CHARGE_NAMES, SettleError)
        worst = largest(readings, CHARGE_NAMES[1:])
    except SettleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{worst} is within {LIMIT_FC} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
