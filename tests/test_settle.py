"""twinpump.settle: the charge of the period after a single pulse, from the run.log of branch_charge."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from twinpump import settle
from twinpump.settle import SettleError


def run_log(tmp_path, net="-1.5062", after="-0.0061938", extra=""):
    path = tmp_path / "run.log"
    lines = [f"net_charge_fc = {net}" if net is not None else "", f"after_charge_fc = {after}" if after is not None else ""]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


@pytest.mark.parametrize("after, code", [("0.0999", 0), ("-0.0999", 0), ("0.1001", 1), ("-0.1001", 1), ("0", 0)])
def test_limit_edges(tmp_path, capsys, after, code):
    assert settle.main([str(run_log(tmp_path, after=after))]) == code
    out, err = capsys.readouterr()
    if code:
        assert out == "" and len(err.splitlines()) == 1 and "after_charge_fc" in err
    else:
        assert out == "after_charge_fc is within 0.1 fC\n" and err == ""


@pytest.mark.parametrize("readings, worst", [({"a": 0.05, "b": -0.07}, "b"), ({"a": -0.07, "b": 0.05}, "a")])
def test_largest_is_picked_in_either_order(readings, worst):
    assert settle.largest(readings, ("a", "b")) == worst


def test_largest_past_the_limit_is_named():
    with pytest.raises(SettleError, match="b = -0.11 fC"):
        settle.largest({"a": 0.05, "b": -0.11}, ("a", "b"))


@pytest.mark.parametrize("net, after, extra, problem", [
    ("-1.5", None, "", "after_charge_fc is missing"),
    (None, "0.01", "", "net_charge_fc is missing"),
    ("-1.5", "nan", "", "after_charge_fc = 'nan'"),
    ("-1.5", "0.0.1", "", "after_charge_fc = '0.0.1'"),
    ("-1.5", "0.01", "after_charge_fc = 0.01\n", "after_charge_fc is printed 2 times"),
])
def test_bad_run_log_fails(tmp_path, capsys, net, after, extra, problem):
    assert settle.main([str(run_log(tmp_path, net, after, extra))]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and problem in err


def test_missing_run_log_fails(tmp_path, capsys):
    assert settle.main([str(tmp_path / "run.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_module_reads_signoff_dir(tmp_path):
    run_log(tmp_path)
    run = subprocess.run([sys.executable, "-m", "twinpump.settle"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr


def test_without_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
