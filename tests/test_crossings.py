"""What twinpump.crossings reads from the study file and from signoff's output."""
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from twinpump import crossings
from twinpump.crossings import CrossingError

SPECS = {
    "branch_charge": {"figure": "branch_charge.net_charge_fc", "min": -2.0, "max": 2.0, "unit": "fC"},
    "pulse_t0": {"figure": "branch_pulse.worst_t0_ps", "max": 30, "unit": "ps"},
}

PRINTED = """branch_charge ss_cold_hv: net_charge_fc=0.18168
row branch_charge, met on the schematic: 0.181682 fC (at least -2, at most 2) at ss_cold_hv; 1 value
row pulse_t0, missed on the schematic: 35.62 ps (at most 30) at ss_cold_hv; 1 value, 1 outside
Not a sign-off.
"""

MIRROR = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
sink_error_060_pct = 2.3165
source_error_060_pct = 0.76917
"""


def study(tmp_path, text: str) -> Path:
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


def crossing_folder(tmp_path, mirror=MIRROR, crossing="ss_cold_hv") -> Path:
    folder = tmp_path / crossing
    (folder / "spec" / "mirror_dc" / crossing).mkdir(parents=True)
    if mirror is not None:
        (folder / "spec" / "mirror_dc" / crossing / "run.log").write_text(mirror)
    return folder


def test_the_crossings_are_the_corners_beyond_the_locked_ones():
    signoff = ROOT / "signoff"
    assert crossings.crossings(signoff / "twinpump.toml", signoff / "crossings.toml") == [
        "ss_cold_hv", "ff_hot_lv", "sf_cold_lv", "sf_hot_lv", "fs_cold_lv", "fs_hot_lv", "ss_cold_bcs", "ff_hot_wcs"]
    assert "tt" not in crossings.crossings(signoff / "crossings.toml")


@pytest.mark.parametrize("text", ['include = "x.toml"\n', '[[corner]]\nprocess = "ss"\n', "[[corner]\nname = 1\n"])
def test_a_study_without_named_corners_fails(tmp_path, text):
    with pytest.raises(CrossingError):
        crossings.crossings(study(tmp_path, text))


def test_a_nameless_corner_fails_beside_a_named_one(tmp_path):
    (tmp_path / "kept.toml").write_text('[[corner]]\nname = "ss_cold_hv"\n')
    with pytest.raises(CrossingError, match="without a name"):
        crossings.crossings(tmp_path / "kept.toml", study(tmp_path, '[[corner]]\nprocess = "ff"\n'))


def test_a_missing_study_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.crossings(tmp_path / "none.toml")


def test_rows_follow_the_includes_and_leave_the_sampled_rows_out(monkeypatch):
    monkeypatch.chdir(ROOT)
    names = set(crossings.rows(Path("signoff/crossings.toml")))
    assert names == {"branch_mismatch", "branch_charge", "branch_current", "branch_mismatch_single",
                     "pulse_fraction", "pulse_t0", "pulse_t0_skew", "pulse_slope", "pulse_reset", "bias_start", "bias_mid"}


def test_verdicts_are_read_for_every_row():
    assert crossings.verdicts(PRINTED, SPECS) == {"branch_charge": ("met", 0.181682), "pulse_t0": ("missed", 35.62)}


def test_a_row_without_a_unit_keeps_its_value():
    printed = "row pulse_fraction, missed on the schematic: 0.0001564487 (at least 0.5) at ss_cold_hv\n"
    assert crossings.verdicts(printed, ["pulse_fraction"]) == {"pulse_fraction": ("missed", 0.0001564487)}


def test_a_row_not_measured_has_no_value():
    printed = "row bias_start, not measured: 1 of 1 runs gave no value: at ss_cold_hv\n"
    assert crossings.verdicts(printed, ["bias_start"]) == {"bias_start": ("not measured", None)}


@pytest.mark.parametrize("printed", [
    PRINTED.replace("row pulse_t0, missed", "row pulse_t0, judged"),
    PRINTED.replace("row pulse_t0", "Row pulse_t0"),
    PRINTED.replace("missed on the schematic: 35.62 ps (", "missed on the schematic: 35.62 ps "),
    "",
])
def test_a_row_without_a_verdict_fails(printed):
    with pytest.raises(CrossingError, match="pulse_t0"):
        crossings.verdicts(printed, SPECS)


@pytest.mark.parametrize("value", ["nan", "-nan", "35.62ps", "inf"])
def test_a_garbled_worst_value_fails(value):
    with pytest.raises(CrossingError, match="is not a finite number"):
        crossings.verdicts(PRINTED.replace("35.62 ps", f"{value} ps"), SPECS)


def test_figures_are_read_once_each():
    assert crossings.figures(MIRROR) == {"sink_error_060_pct": 2.3165, "source_error_060_pct": 0.76917}


@pytest.mark.parametrize("text", [MIRROR + "sink_error_060_pct = 2.4\n", MIRROR.replace("2.3165", "-nan"),
                                  MIRROR.replace("2.3165", "2.3165 V"), "Doing analysis at TEMP = 27\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(CrossingError):
        crossings.figures(text)


def test_a_crossing_is_collected_whole(tmp_path):
    result = crossings.collect("ss_cold_hv", PRINTED, crossing_folder(tmp_path), SPECS)
    assert result["verdicts"]["pulse_t0"] == "missed"
    assert result["values"] == {"branch_charge": 0.181682, "pulse_t0": 35.62}
    assert result["figures"]["mirror_dc"]["source_error_060_pct"] == 0.76917


def test_a_row_that_was_not_measured_names_its_bench_and_crossing(tmp_path):
    printed = PRINTED.replace("row pulse_t0, missed on the schematic: 35.62 ps",
                              "row pulse_t0, not measured: 1 of 1 runs gave no value")
    with pytest.raises(CrossingError, match=r"branch_pulse gave no value at ss_cold_hv \(pulse_t0 not measured\)"):
        crossings.collect("ss_cold_hv", printed, crossing_folder(tmp_path), SPECS)


def test_a_missing_mirror_log_names_the_bench(tmp_path):
    with pytest.raises(CrossingError, match="mirror_dc gave no value at ss_cold_hv"):
        crossings.collect("ss_cold_hv", PRINTED, crossing_folder(tmp_path, mirror=None), SPECS)


def test_the_table_marks_a_missed_row_and_needs_every_figure(tmp_path):
    first = crossings.collect("ss_cold_hv", PRINTED, crossing_folder(tmp_path), SPECS)
    text = crossings.table({"ss_cold_hv": first}, SPECS, "run x")
    assert "     - 35.62 missed\n" in text and "     - 0.1817\n" in text
    assert "   * - pulse_t0 (ps)\n     - at most 30\n" in text

    second = {**first, "figures": {"mirror_dc": {"sink_error_060_pct": 1.0}}}
    with pytest.raises(CrossingError, match="mirror_dc printed no source_error_060_pct at ff_hot_lv"):
        crossings.table({"ss_cold_hv": first, "ff_hot_lv": second}, SPECS, "run x")


@pytest.mark.parametrize("code, output, runs", [
    (0, PRINTED, True),
    (1, PRINTED, True),
    (2, PRINTED, False),
    (1, PRINTED.replace("Not a sign-off.\n", ""), False),
    (0, "", False),
])
def test_a_run_counts_only_when_signoff_sim_ran_to_its_end(tmp_path, monkeypatch, code, output, runs):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, code, output, ""))
    if runs:
        assert crossings.simulate("ss_cold_hv", Path("study.toml"), tmp_path) == output
    else:
        with pytest.raises(CrossingError, match=f"signoff sim ended with {code} at ss_cold_hv"):
            crossings.simulate("ss_cold_hv", Path("study.toml"), tmp_path)
    assert (tmp_path / "ss_cold_hv" / "sim.txt").read_text() == output
