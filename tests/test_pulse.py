"""Figures that twinpump.pulse draws from the run.log of branch_pulse."""
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from twinpump import pulse
from twinpump.pulse import PulseError

LIMITS = {"min_fraction": ("min", 0.5), "worst_t0_ps": ("max", 30), "t0_skew_ps": ("max", 10),
          "slope_error_pct": ("max", 5), "reset_fraction": ("min", 0.8)}
FIGURES = ["up_slope_ua", "down_slope_ua", "up_t0_ps", "down_t0_ps", "t0_difference_ps", "min_fraction",
           "worst_t0_ps", "t0_skew_ps", "slope_error_pct", "reset_fraction"]

# figures of tests/cases/pulse_good.txt, worked apart from the module
GOOD = {"up_slope_ua": 49.0827217391, "down_slope_ua": 46.8738747826, "up_t0_ps": 16.9957532209,
        "down_t0_ps": 24.4924603964, "t0_difference_ps": -7.4967071755, "min_fraction": 0.6089021494,
        "worst_t0_ps": 24.4924603964, "t0_skew_ps": 7.4967071755, "slope_error_pct": 4.8613229767,
        "reset_fraction": 0.6954758570}


def line(slope_ua: float, t0_ps: float = 0.0) -> dict[int, float]:
    """Charge of each width in the side's own sense, on Q = I (t - t0)."""
    return {width: slope_ua * (width - t0_ps) / 1000 for width in pulse.WIDTHS}


def readings(up=None, down=None, ipump_up=50.0, ipump_down=50.0, after=None) -> dict[str, float]:
    values = {"ipump_up_ua": ipump_up, "ipump_down_ua": ipump_down}
    for side, sign, charges in (("up", 1, up or line(50)), ("down", -1, down or line(50))):
        values.update({f"{side}_{width}ps_fc": sign * charge for width, charge in charges.items()})
    values.update({name: 0.0 for name in pulse.AFTER})
    values.update(after or {})
    return values


def changed(charges: dict[int, float], width: int, fraction: float, current: float = 50.0) -> dict[int, float]:
    """The same charges with one width moved to the given fraction of I x t."""
    return {**charges, width: fraction * current * width / 1000}


def holds(name: str, value: float) -> bool:
    bound, limit = LIMITS[name]
    return value >= limit if bound == "min" else value <= limit


def run_log_text(values: dict[str, float]) -> str:
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def printed(text: str) -> dict[str, float]:
    found = {}
    for row in text.splitlines():
        name, equals, value = row.partition(" = ")
        if equals:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


# hand calculation
def test_hand_line_is_fifty_microamps_from_zero():
    values, _ = pulse.figures(readings(up={50: 2.5, 100: 5.0, 200: 10.0, 400: 20.0},
                                       down={50: 2.5, 100: 5.0, 200: 10.0, 400: 20.0}))
    assert values["up_slope_ua"] == 50.0 and values["up_t0_ps"] == 0.0
    assert values["down_slope_ua"] == 50.0 and values["down_t0_ps"] == 0.0
    assert values["min_fraction"] == 1.0
    assert values["slope_error_pct"] == 0.0
    assert values["reset_fraction"] == 1.0


def test_down_charge_is_taken_in_its_own_sense():
    parsed = pulse.parse(run_log_text(readings()))
    assert pulse.side_charges(parsed, "down") == {50: 2.5, 100: 5.0, 200: 10.0, 400: 20.0}


def test_known_line_comes_back():
    values, sources = pulse.figures(readings(up=line(48, 12), down=line(51, -7)))
    expected = {"up_slope_ua": 48, "down_slope_ua": 51, "up_t0_ps": 12, "down_t0_ps": -7, "t0_difference_ps": 19,
                "min_fraction": 48 * 38 / (50 * 50), "worst_t0_ps": 12, "t0_skew_ps": 19, "slope_error_pct": 4,
                "reset_fraction": 48 * 188 / (50 * 200)}
    assert list(values) == FIGURES
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-9), name
    assert sources == {"min_fraction": "up 50 ps", "worst_t0_ps": "up", "slope_error_pct": "up", "reset_fraction": "up"}


def test_fit_alone():
    assert pulse.fit(line(48, 12)) == pytest.approx((48, 12), abs=1e-9)


# row limits
@pytest.mark.parametrize("name, values, figure, passes", [
    ("min_fraction", readings(up=changed(line(50), 50, 0.499)), 0.499, False),
    ("min_fraction", readings(up=changed(line(50), 50, 0.501)), 0.501, True),
    ("worst_t0_ps", readings(up=line(50, 30.01), down=line(50, 25)), 30.01, False),
    ("worst_t0_ps", readings(up=line(50, 29.99), down=line(50, 25)), 29.99, True),
    ("worst_t0_ps", readings(down=line(50, -30.01)), 30.01, False),
    ("t0_skew_ps", readings(up=line(50, 5.005), down=line(50, -5.005)), 10.01, False),
    ("t0_skew_ps", readings(up=line(50, 4.995), down=line(50, -4.995)), 9.99, True),
    ("slope_error_pct", readings(up=line(52.505)), 5.01, False),
    ("slope_error_pct", readings(up=line(52.495)), 4.99, True),
    ("slope_error_pct", readings(down=line(47.495)), 5.01, False),
    ("slope_error_pct", readings(down=line(47.505)), 4.99, True),
    ("reset_fraction", readings(up=changed(line(50), 200, 0.799)), 0.799, False),
    ("reset_fraction", readings(up=changed(line(50), 200, 0.8)), 0.8, True),
    ("reset_fraction", readings(down=changed(line(50), 200, 0.799)), 0.799, False),
    ("reset_fraction", readings(down=changed(line(50), 200, 0.801)), 0.801, True),
    ("reset_fraction", readings(ipump_down=50 / 0.799), 0.799, False),
])
def test_row_edges(name, values, figure, passes):
    value = pulse.figures(values)[0][name]
    assert value == pytest.approx(figure, abs=1e-9)
    assert holds(name, value) is passes


# worst-of picks
@pytest.mark.parametrize("name, values, figure, source", [
    ("worst_t0_ps", readings(up=line(50, 20), down=line(50, -25)), 25, "down"),
    ("worst_t0_ps", readings(up=line(50, -25), down=line(50, 20)), 25, "up"),
    ("slope_error_pct", readings(up=line(52), down=line(47)), 6, "down"),
    ("slope_error_pct", readings(up=line(47), down=line(52)), 6, "up"),
    ("min_fraction", readings(up=changed(line(50), 100, 0.7), down=changed(line(50), 200, 0.8)), 0.7, "up 100 ps"),
    ("min_fraction", readings(up=changed(line(50), 100, 0.8), down=changed(line(50), 200, 0.7)), 0.7, "down 200 ps"),
    ("min_fraction", readings(down=line(50, 10)), 0.8, "down 50 ps"),
    ("min_fraction", readings(up=line(50, -5), down=line(50, -10)), 1.0125, "up 400 ps"),
    ("min_fraction", readings(down=changed(line(50), 400, 0.6)), 0.6, "down 400 ps"),
    ("reset_fraction", readings(up=changed(line(50), 200, 0.82), down=changed(line(50), 200, 0.85)), 0.82, "up"),
    ("reset_fraction", readings(up=changed(line(50), 200, 0.85), down=changed(line(50), 200, 0.82)), 0.82, "down"),
    ("reset_fraction", readings(ipump_up=40, ipump_down=60), 50 / 60, "down"),
    ("reset_fraction", readings(ipump_up=60, ipump_down=40), 50 / 60, "up"),
    # the 50 ps UP pulse is the worst of all, but reset_fraction reads 200 ps alone
    ("reset_fraction", readings(up=changed(line(50), 50, 0.3), down=changed(line(50), 200, 0.9)), 0.9, "down"),
])
def test_worst_of_picks(name, values, figure, source):
    figures, sources = pulse.figures(values)
    assert figures[name] == pytest.approx(figure, abs=1e-9)
    assert sources[name] == source


@pytest.mark.parametrize("values, source", [
    (readings(up={**line(50), 200: -2.0}), "up 200 ps"),
    (readings(down={**line(50), 100: -1.0}), "down 100 ps"),
])
def test_wrong_sign_gives_negative_fraction(values, source):
    figures, sources = pulse.figures(values)
    assert figures["min_fraction"] < 0
    assert not holds("min_fraction", figures["min_fraction"])
    assert sources["min_fraction"] == source


@pytest.mark.parametrize("values, source", [
    (readings(up={**line(50), 200: -2.0}), "up"),
    (readings(down={**line(50), 200: -2.0}), "down"),
])
def test_reset_pulse_against_its_side(values, source):
    figures, sources = pulse.figures(values)
    assert figures["reset_fraction"] == pytest.approx(-0.2, abs=1e-12)
    assert not holds("reset_fraction", figures["reset_fraction"])
    assert sources["reset_fraction"] == source


# parsing
@pytest.mark.parametrize("text, value", [("4.6717E-06", 4.6717e-06), ("-18.1101", -18.1101), ("+3", 3.0),
                                         (".5", 0.5), ("5.", 5.0), ("1e2", 100.0)])
def test_number_forms(text, value):
    values = readings()
    values.pop("up_50ps_fc")
    parsed = pulse.parse(run_log_text(values) + f"up_50ps_fc = {text}\n")
    assert parsed["up_50ps_fc"] == value


@pytest.mark.parametrize("text", ["4.3.1", "nan", "inf", "-inf", "", "1_0", "1e999", "4.3 fC", "0x10", "four"])
def test_garbled_values_are_refused(text):
    values = readings()
    values.pop("up_100ps_fc")
    with pytest.raises(PulseError, match="up_100ps_fc"):
        pulse.parse(run_log_text(values) + f"up_100ps_fc = {text}\n")


@pytest.mark.parametrize("current", [0.0, -49.3])
def test_pump_current_must_be_positive(current):
    with pytest.raises(PulseError, match="ipump_up_ua"):
        pulse.figures(readings(ipump_up=current))


@pytest.mark.parametrize("charges", [{width: 0.0 for width in pulse.WIDTHS}, {width: 5.0 for width in pulse.WIDTHS},
                                     line(-50)])
def test_side_that_does_not_pump(charges):
    with pytest.raises(PulseError, match="up side does not pump"):
        pulse.figures(readings(up=charges))


# whole files through main
@pytest.mark.parametrize("case, names", [
    ("pulse_missing.txt", "up_200ps_fc is missing"),
    ("pulse_garbled.txt", "up_100ps_fc = '4.3.1'"),
    ("pulse_nan.txt", "up_100ps_fc = 'nan'"),
    ("pulse_twice.txt", "down_400ps_fc is printed 2 times"),
    ("pulse_zero_current.txt", "ipump_down_ua"),
    ("pulse_no_charge.txt", "down side does not pump"),
    ("pulse_unsettled.txt", "down_400ps_after_fc = -0.1002 fC, more than 0.1 fC"),
    ("pulse_after_missing.txt", "up_200ps_after_fc is missing"),
    ("pulse_reset_missing.txt", "down_200ps_fc is missing"),
])
def test_bad_run_log_fails(capsys, case, names):
    assert pulse.main([str(CASES / case)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("error: ")
    assert names in err


def test_without_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pulse.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "SIGNOFF_DIR" in err


def test_without_run_log(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulse.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "run.log" in err


def test_good_run_log(capsys):
    assert pulse.main([str(CASES / "pulse_good.txt")]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    found = printed(out)
    assert list(found) == FIGURES
    for name, value in GOOD.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name
    assert "min_fraction is set by down 50 ps" in out.splitlines()
    assert "worst_t0_ps is set by down" in out.splitlines()
    assert "slope_error_pct is set by down" in out.splitlines()
    assert "reset_fraction is set by down" in out.splitlines()
    assert "up_50ps_after_fc is the largest charge after a pulse, within 0.1 fC" in out.splitlines()


def test_down_pulse_with_the_sign_of_up(capsys):
    assert pulse.main([str(CASES / "pulse_reset_wrong_sign.txt")]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    fraction = printed(out)["reset_fraction"]
    assert fraction == pytest.approx(-GOOD["reset_fraction"], rel=1e-9)
    assert not holds("reset_fraction", fraction)
    assert "reset_fraction is set by down" in out.splitlines()


# the period after each pulse
@pytest.mark.parametrize("value, settled", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_charge_after_a_pulse_edges(tmp_path, capsys, value, settled):
    path = tmp_path / "run.log"
    path.write_text(run_log_text(readings(after={"down_200ps_after_fc": value})))
    assert pulse.main([str(path)]) == (0 if settled else 1)
    out, err = capsys.readouterr()
    if settled:
        assert "down_200ps_after_fc is the largest charge after a pulse" in out
    else:
        assert out == "" and err.startswith("error: down_200ps_after_fc")


@pytest.mark.parametrize("after, worst", [
    ({"up_400ps_after_fc": 0.06, "down_50ps_after_fc": -0.08}, "down_50ps_after_fc"),
    ({"up_400ps_after_fc": -0.08, "down_50ps_after_fc": 0.06}, "up_400ps_after_fc"),
])
def test_largest_charge_after_a_pulse_is_named(tmp_path, capsys, after, worst):
    path = tmp_path / "run.log"
    path.write_text(run_log_text(readings(after=after)))
    assert pulse.main([str(path)]) == 0
    assert f"{worst} is the largest charge after a pulse" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["nan", "", "0.01 fC"])
def test_garbled_charge_after_a_pulse_fails(tmp_path, text):
    values = readings()
    values.pop("up_100ps_after_fc")
    path = tmp_path / "run.log"
    path.write_text(run_log_text(values) + f"up_100ps_after_fc = {text}\n")
    assert pulse.main([str(path)]) == 1


def test_module_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "pulse_good.txt").read_text())
    run = subprocess.run([sys.executable, "-m", "twinpump.pulse"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["slope_error_pct"] == pytest.approx(GOOD["slope_error_pct"], rel=1e-9)


def summary(text: str, bench: str, name: str, corner: str = "tt") -> tuple[float, float]:
    """Least and greatest value of one figure in the summary line of signoff sim."""
    found = re.findall(rf"^{bench} {corner}: .*?\b{name}=([^,\s]+)", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one summary of {bench} at {corner} with {name}, found {len(found)}")
    low, _, high = found[0].partition("..")
    return float(low), float(high or low)


def test_summary_reading():
    text = "branch_dc tt: mismatch_pct=0.05..0.11, ipump_ua=50.2..50.3\nbranch_pulse tt: up_slope_ua=56.7, x=1\n"
    assert summary(text, "branch_dc", "ipump_ua") == (50.2, 50.3)
    assert summary(text, "branch_pulse", "up_slope_ua") == (56.7, 56.7)
    with pytest.raises(ValueError):
        summary(text, "branch_dc", "up_slope_ua")
    with pytest.raises(ValueError):
        summary("branch_dc tt: ipump_ua=oops\n", "branch_dc", "ipump_ua")


# Second simulation: the fitted slope of each side at tt against the DC pump current of branch_dc.
# 20 % is loose enough for the dead-zone bend of the fit and tight enough to catch a factor of 2 or a sign.
def test_slope_against_branch_dc():
    outputs = {}
    for bench in ("branch_pulse", "branch_dc"):
        run = subprocess.run(["signoff", "sim", "signoff/twinpump.toml", bench, "--schematic", "--corner", "tt"],
                             cwd=ROOT, capture_output=True, text=True, timeout=1800)
        outputs[bench] = run.stdout + run.stderr
    low, high = summary(outputs["branch_dc"], "branch_dc", "ipump_ua")
    assert 45 < low <= high < 55, f"branch_dc pump current {low} to {high} uA at tt"
    for side in ("up", "down"):
        slope, _ = summary(outputs["branch_pulse"], "branch_pulse", f"{side}_slope_ua")
        assert 0.8 < slope / ((low + high) / 2) < 1.2, f"{side} slope {slope} uA against {low} to {high} uA"
