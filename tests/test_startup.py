"""Figures that twinpump.startup draws from the run.log of bias_startup."""
import subprocess
import sys

import pytest

from conftest import ROOT
from twinpump import startup
from twinpump.startup import StartupError

VDD = 1.2
STATE = {"vbp": 0.695515, "mid": 0.603439, "vlp": 0.279397, "vhn": 0.773707}


def readings(end=None, before=None, start=None) -> dict[str, float]:
    """Eight copies held as the bench holds them and settled on STATE, with some values moved."""
    values = {}
    for copy in startup.COPIES:
        for node in startup.NODES:
            held = startup.STARTS[copy].get(node)
            values[f"start_{node}_{copy}_v"] = 0.3 if held is None else held * VDD
            values[f"end_{node}_{copy}_v"] = STATE[node]
            values[f"before_{node}_{copy}_v"] = STATE[node]
    for prefix, moved in (("end", end), ("before", before), ("start", start)):
        for (node, copy), value in (moved or {}).items():
            values[f"{prefix}_{node}_{copy}_v"] = value
    return values


def log(values: dict[str, float]) -> str:
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def test_one_state_gives_no_spread():
    values, sources = startup.figures(startup.parse(log(readings())))
    assert values["start_spread_mv"] == 0 and values["start_drift_mv"] == 0
    assert values["vbp_v"] == STATE["vbp"] and values["vhn_v"] == STATE["vhn"]


# worked apart from the module: copies 3 and 6 end 2.5 mV apart on VLP, and only copy 6 moved (0.4 mV) in the last microsecond
def test_spread_and_drift_against_a_hand_count():
    moved = readings(end={("vlp", 3): 0.279397 - 0.0010, ("vlp", 6): 0.279397 + 0.0015},
                     before={("vlp", 3): 0.279397 - 0.0010, ("vlp", 6): 0.279397 + 0.0011})
    values, sources = startup.figures(moved)
    assert values["start_spread_mv"] == pytest.approx(2.5, abs=1e-9)
    assert values["start_drift_mv"] == pytest.approx(0.4, abs=1e-9)
    assert sources == {"start_spread_mv": "vlp", "start_drift_mv": "vlp of copy 6", "mid_error_mv": "copy 1"}
    assert values["mid_error_mv"] == pytest.approx(3.439, abs=1e-9)


@pytest.mark.parametrize("first, second, widest", [("vbp", "vhn", "vhn"), ("vhn", "vbp", "vbp")])
def test_the_widest_node_is_picked_in_either_order(first, second, widest):
    moved = readings(end={(first, 2): STATE[first] + 0.001, (second, 7): STATE[second] - 0.003})
    values, sources = startup.figures(moved)
    assert sources["start_spread_mv"] == widest
    assert values["start_spread_mv"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(1, 8), (8, 1)])
def test_the_spread_takes_the_extremes_in_either_order(low, high):
    moved = readings(end={("mid", low): STATE["mid"] - 0.0004, ("mid", high): STATE["mid"] + 0.0008,
                          ("mid", 4): STATE["mid"] + 0.0005})
    values, _ = startup.figures(moved)
    assert values["start_spread_mv"] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("offset, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_a_start_that_did_not_take_fails(offset, fails):
    # copy 6 holds VBP and VHN at VDD
    moved = readings(start={("vhn", 6): VDD + offset})
    if fails:
        with pytest.raises(StartupError, match="copy 6 starts vhn"):
            startup.check_starts(moved, VDD)
    else:
        startup.check_starts(moved, VDD)


def test_a_low_start_held_high_fails():
    with pytest.raises(StartupError, match="copy 1 starts vbp at 1.2 V, not at 0 V"):
        startup.check_starts(readings(start={("vbp", 1): VDD}), VDD)


@pytest.mark.parametrize("text, message", [
    (log(readings()).replace("end_vhn_8_v", "end_vhn_9_v"), "end_vhn_8_v is missing"),
    (log(readings()) + "end_mid_2_v = 0.6\n", "printed 2 times"),
    (log(readings()).replace("end_vbp_4_v = 0.695515", "end_vbp_4_v = nan"), "not a finite number"),
    (log(readings()).replace("end_vbp_4_v = 0.695515", "end_vbp_4_v = 0.69 V"), "not a finite number"),
    ("", "is missing"),
])
def test_a_garbled_log_fails(text, message):
    with pytest.raises(StartupError, match=message):
        startup.parse(text)


def run(*arguments, **environment):
    env = {"PATH": "/usr/bin:/bin", **environment}
    return subprocess.run([sys.executable, "-m", "twinpump.startup", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_the_post_prints_every_figure(tmp_path):
    (tmp_path / "run.log").write_text(log(readings()))
    result = run(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode == 0, result.stderr
    assert "start_spread_mv = 0.0\n" in result.stdout and "vlp_v = 0.279397\n" in result.stdout


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": "1.2"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "high"}, "is not a supply voltage"),
    ({}, "is not a supply voltage"),
])
def test_the_post_needs_its_run(tmp_path, environment, message):
    (tmp_path / "run.log").write_text(log(readings()))
    if "SIGNOFF_DIR is not set" not in message:
        environment = {**environment, "SIGNOFF_DIR": str(tmp_path)}
    result = run(**environment)
    assert result.returncode == 1 and message in result.stderr


def test_a_missing_log_fails(tmp_path):
    result = run(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode == 1 and "cannot read" in result.stderr


@pytest.mark.parametrize("high, low", [(2, 7), (7, 2)])
def test_mid_error_takes_the_copy_farthest_from_vcm_either_side(high, low):
    # STATE leaves MID 3.439 mV above VCM; one copy ends 5 mV above it and another 6 mV below
    moved = readings(end={("mid", high): 0.605, ("mid", low): 0.594})
    values, sources = startup.figures(moved)
    assert values["mid_error_mv"] == pytest.approx(6.0, abs=1e-9)
    assert sources["mid_error_mv"] == f"copy {low}"


def test_copies_that_agree_on_a_wrong_state_show_in_mid_error():
    wrong = readings(end={("mid", copy): 1.19 for copy in startup.COPIES})
    values, _ = startup.figures(wrong)
    assert values["start_spread_mv"] == 0
    assert values["mid_error_mv"] == pytest.approx(590.0, abs=1e-9)
