"""Pump current and dead time of cp_branch from the charge of single pulses in branch_pulse."""

import math
import sys
from pathlib import Path

from twinpump.printed import exactly_once, read, run_log
from twinpump.settle import LIMIT_FC, SettleError, largest

SIDES = ("up", "down")
WIDTHS = (50, 100, 200, 400)        # ps
RESET_PS = 200                      # ps, the one width that reset_fraction judges
CHARGES = tuple(f"{side}_{width}ps_fc" for side in SIDES for width in WIDTHS)
# charge of the period after each pulse's own
AFTER = tuple(f"{side}_{width}ps_after_fc" for side in SIDES for width in WIDTHS)
NAMES = tuple(f"ipump_{side}_ua" for side in SIDES) + CHARGES + AFTER


class PulseError(Exception):
    """A run.log that can't be read, or a pump that can't be judged, in one line."""


def parse(text: str) -> dict[str, float]:
    """Exactly one finite value for each of NAMES."""
    return exactly_once(text, NAMES, PulseError)


def side_charges(readings: dict[str, float], side: str) -> dict[int, float]:
    """Charge of each width in fC, positive when the side pumps its own way."""
    sign = 1 if side == "up" else -1
    return {width: sign * readings[f"{side}_{width}ps_fc"] for width in WIDTHS}


def fit(charges: dict[int, float]) -> tuple[float, float]:
    """Least-squares line Q = I (t - t0) through charge against width, as I in uA and t0 in ps."""
    mean_t = sum(charges) / len(charges)
    mean_q = sum(charges.values()) / len(charges)
    spread = sum((t - mean_t) ** 2 for t in charges)
    # 1 fC/ps is 1000 uA. Scaling before the division keeps round figures exact.
    slope = 1000 * sum((t - mean_t) * (q - mean_q) for t, q in charges.items()) / spread
    if not slope > 0:
        raise PulseError(f"slope {slope:.6g} uA is not positive")
    return slope, mean_t - 1000 * mean_q / slope


def figures(readings: dict[str, float]) -> tuple[dict[str, float], dict[str, str]]:
    """The figures by name, and the side (and width) that set each worst-of figure."""
    currents, slopes, offsets, fractions = {}, {}, {}, {}
    for side in SIDES:
        current = readings[f"ipump_{side}_ua"]
        if not current > 0:
            raise PulseError(f"ipump_{side}_ua = {current:g} is not a positive pump current")
        currents[side] = current

        # A side that does not pump fails the run, and so pulse_reset, though reset_fraction needs no fit.
        # A charge that is flat or falls with width means a broken pump or bench, whatever its 200 ps value.
        charges = side_charges(readings, side)
        try:
            slopes[side], offsets[side] = fit(charges)
        except PulseError as error:
            shown = ", ".join(f"{charges[width] + 0.0:g}" for width in WIDTHS)
            raise PulseError(f"{side} side does not pump ({error}) with {shown} fC at 50, 100, 200, 400 ps") from None

        # fC = uA x ps / 1000
        for width, charge in charges.items():
            fractions[side, width] = 1000 * charge / (current * width)

    errors = {side: 100 * abs(slopes[side] / currents[side] - 1) for side in SIDES}
    least = min(fractions, key=fractions.get)
    weak = min(SIDES, key=lambda side: fractions[side, RESET_PS])
    late = max(SIDES, key=lambda side: abs(offsets[side]))
    off = max(SIDES, key=errors.get)

    values = {
        "up_slope_ua": slopes["up"],
        "down_slope_ua": slopes["down"],
        "up_t0_ps": offsets["up"],
        "down_t0_ps": offsets["down"],
        "t0_difference_ps": offsets["up"] - offsets["down"],
        "min_fraction": fractions[least],
        "worst_t0_ps": abs(offsets[late]),
        "t0_skew_ps": abs(offsets["up"] - offsets["down"]),
        "slope_error_pct": errors[off],
        "reset_fraction": fractions[weak, RESET_PS],
    }
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise PulseError(f"{', '.join(bad)} came out infinite from the readings")
    sources = {"min_fraction": f"{least[0]} {least[1]} ps", "worst_t0_ps": late, "slope_error_pct": off,
               "reset_fraction": weak}
    return values, sources


def main(arguments: list[str]) -> int:
    if len(arguments) > 1:
        print("usage: python3 -m twinpump.pulse [RUN_LOG]", file=sys.stderr)
        return 2
    try:
        path = Path(arguments[0]) if arguments else run_log(PulseError)
        readings = parse(read(path, PulseError))
        settled = largest(readings, AFTER)
        values, sources = figures(readings)
    except (PulseError, SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # repr keeps every digit, so no figure is rounded onto its limit
    for name, value in values.items():
        print(f"{name} = {value!r}")
    print(f"min_fraction is set by {sources['min_fraction']}")
    print(f"worst_t0_ps is set by {sources['worst_t0_ps']}")
    print(f"slope_error_pct is set by {sources['slope_error_pct']}")
    print(f"reset_fraction is set by {sources['reset_fraction']}")
    print(f"{settled} is the largest charge after a pulse, within {LIMIT_FC} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
