"""twinpump.forms: the short and full forms of the branch benches against each other."""
import pytest

from twinpump import forms
from twinpump.forms import FormsError

SHORT_DC = """at 0.35 V: UP 48.9355 uA, DN 48.8679 uA, idle 0.33472 uA
mismatch_pct = {mismatch}
mismatch_se_pct = 1.6
ipump_ua = {up}
ipump_ua = 48.8679
at 0.35 V the trim range gives -25.8 to 4.3 uA of idle current
at 0.4 V: UP 48.9985 uA, DN 48.9465 uA, idle 0.23 uA
mismatch_pct = 0.106
mismatch_se_pct = 1.5
ipump_ua = 48.9985
ipump_ua = 48.9465
at 0.4 V the trim range gives -27.1 to 4.2 uA of idle current
"""
FULL_DC = """at 0.35 V with the trim on VBP: UP 48.9355 uA, DN 48.8679 uA, idle 0.33472 uA
mismatch_pct = 0.138237
mismatch_se_pct = 1.6
ipump_ua = 48.9355
ipump_ua = 48.8679
at 0.35 V nulled: UP 49.6088 uA, DN 48.868 uA, idle 2.1E-06 uA
mismatch_nulled_pct = 1.5
"""


def write(root, bench, run, text, finished=True):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text + (f"{forms.FINISHED} \n" if finished else ""))


def dc(tmp_path, mismatch="0.138237", up="48.9355", full=FULL_DC):
    write(tmp_path / "short", "branch_dc", "tt", SHORT_DC.format(mismatch=mismatch, up=up))
    write(tmp_path / "full", "branch_dc_full", "tt", full)
    return forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_dc"])


def charge(tmp_path, short_fc, full_fc):
    write(tmp_path / "short", "branch_charge", "tt", f"net_charge_fc = {short_fc}\nafter_charge_fc = 0.001\n")
    write(tmp_path / "full", "branch_charge_full", "tt", f"net_charge_fc = {full_fc}\nafter_charge_fc = 0.002\n")
    return forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_charge"])


def test_dc_blocks_by_output_voltage():
    figures = forms.dc_figures(SHORT_DC.format(mismatch="0.1", up="48.9"), "run.log")
    assert figures == {"mismatch_pct at 0.35 V": 0.1, "ipump_ua up at 0.35 V": 48.9, "ipump_ua down at 0.35 V": 48.8679,
                       "mismatch_pct at 0.4 V": 0.106, "ipump_ua up at 0.4 V": 48.9985,
                       "ipump_ua down at 0.4 V": 48.9465}


def test_trim_guard_joins_its_voltage():
    figures = forms.dc_figures(FULL_DC + "trim search ended 0.2 uA from the null\nmismatch_pct = 100\n", "run.log")
    assert figures["mismatch_pct at 0.35 V"] == 100


@pytest.mark.parametrize("mismatch, code", [("0.148136", 0), ("0.128338", 0), ("0.148338", 1), ("0.128136", 1)])
def test_mismatch_tolerance_edges(tmp_path, capsys, mismatch, code):
    assert dc(tmp_path, mismatch=mismatch) == code
    assert ("DIFFER" in capsys.readouterr().out) is bool(code)


@pytest.mark.parametrize("up, code", [("48.9454", 0), ("48.9456", 1)])
def test_current_tolerance_edges(tmp_path, up, code):
    assert dc(tmp_path, up=up) == code


@pytest.mark.parametrize("short_fc, code", [("-1.4063", 0), ("-1.6061", 0), ("-1.4061", 1), ("-1.6063", 1)])
def test_charge_tolerance_edges(tmp_path, short_fc, code):
    assert charge(tmp_path, short_fc, "-1.5062") == code


@pytest.mark.parametrize("first, second, name", [(0.05, 0.08, "down_400ps_fc"), (0.08, 0.05, "up_50ps_fc")])
def test_furthest_apart_is_named_in_either_order(tmp_path, capsys, first, second, name):
    write(tmp_path / "short", "branch_pulse", "tt", f"up_50ps_fc = {1 + first}\ndown_400ps_fc = {-14 + second}\n")
    write(tmp_path / "full", "branch_pulse_full", "tt", "up_50ps_fc = 1\ndown_400ps_fc = -14\n")
    assert forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_pulse"]) == 0
    assert f"{name} at tt" in capsys.readouterr().out


def test_short_form_without_a_figure_of_the_full_form_fails(tmp_path, capsys):
    full = FULL_DC.replace("at 0.35 V", "at 0.6 V")
    assert dc(tmp_path, full=full) == 1
    assert "mismatch_pct at 0.6 V is not printed" in capsys.readouterr().err


def test_missing_run_of_the_short_form_fails(tmp_path, capsys):
    write(tmp_path / "short", "branch_charge", "tt", "net_charge_fc = 1\n")
    write(tmp_path / "full", "branch_charge_full", "ss_cold", "net_charge_fc = 1\n")
    assert forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_charge"]) == 1
    assert "has no run ss_cold" in capsys.readouterr().err


@pytest.mark.parametrize("text, problem", [("net_charge_fc = nan\n", "is not a finite number"),
                                           ("net_charge_fc = 1\nnet_charge_fc = 1\n", "printed twice"),
                                           ("charge lost\n", "no figure is printed")])
def test_garbled_run_fails(tmp_path, capsys, text, problem):
    write(tmp_path / "short", "branch_charge", "tt", text)
    write(tmp_path / "full", "branch_charge_full", "tt", "net_charge_fc = 1\n")
    assert forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_charge"]) == 1
    assert problem in capsys.readouterr().err


def test_unfinished_run_fails(tmp_path, capsys):
    write(tmp_path / "short", "branch_charge", "tt", "net_charge_fc = 1\n")
    write(tmp_path / "full", "branch_charge_full", "tt", "net_charge_fc = 1\n", finished=False)
    assert forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_charge"]) == 1
    assert "did not reach the end" in capsys.readouterr().err


def test_missing_bench_folder_fails(tmp_path, capsys):
    assert forms.main([str(tmp_path / "short"), str(tmp_path / "full"), "branch_mc"]) == 1
    assert "holds no run" in capsys.readouterr().err


def test_unknown_bench_fails(tmp_path, capsys):
    assert forms.main([str(tmp_path), str(tmp_path), "quad_dc"]) == 1
    assert "quad_dc has no full form" in capsys.readouterr().err


def test_figure_printed_before_a_voltage_fails():
    with pytest.raises(FormsError, match="before any output voltage"):
        forms.dc_figures("mismatch_pct = 0.1\n", "run.log")
