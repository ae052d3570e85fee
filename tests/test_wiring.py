"""twinpump.wiring: wiring capacitance and UP/DN coupling of cp_branch from its extracted netlist."""
import subprocess
import sys
from decimal import Decimal

import pytest

from conftest import CASES, ROOT
from twinpump import wiring
from twinpump.wiring import WiringError


def check(capsys, case):
    code = wiring.main([str(CASES / f"wiring_{case}.spice")])
    out, err = capsys.readouterr()
    return code, out, err


def verdicts(out):
    return {line.split(":")[0]: line.rsplit(": ", 1)[1] for line in out.splitlines()
            if line.split(":")[0] in ("wiring", "spread", "coupling")}


def test_every_limit_met(capsys):
    code, out, err = check(capsys, "good")
    assert code == 0 and err == ""
    assert verdicts(out) == {"wiring": "met", "spread": "met", "coupling": "met"}
    assert "  TU        9.9900  met" in out
    assert "  SP       20.0000\n" in out
    assert "wiring: largest TU 9.9900 fF, 0 of 8 nets over 10 fF" in out
    assert "spread: GDB 5.9000 fF over GU 5.0000 fF is 1.1800" in out
    assert "coupling: largest XDRIVE_UP_C1-XDRIVE_DOWN_C1 0.9000 fF" in out


@pytest.mark.parametrize("case, failed, named", [
    ("over", "wiring", "wiring: largest TU 10.0100 fF, 1 of 8 nets over 10 fF"),
    ("spread", "spread", "spread: GDB 6.0100 fF over GU 5.0000 fF is 1.2020"),
    ("coupling", "coupling", "coupling: largest XDRIVE_UP_C1-XDRIVE_DOWN_C1 1.0100 fF, 1 of 56 pairs over 1 fF"),
])
def test_just_past_a_limit_is_missed(capsys, case, failed, named):
    code, out, err = check(capsys, case)
    assert code == 0 and err == ""
    assert verdicts(out) == {name: "missed" if name == failed else "met" for name in ("wiring", "spread", "coupling")}
    assert named in out
    assert out.rstrip().endswith(f"targets missed: {failed}")


def test_coupling_is_summed_over_lines_in_either_node_order():
    found = wiring.capacitors((CASES / "wiring_good.spice").read_text())
    totals = wiring.wiring(found)
    up, down = wiring.paths(totals)
    pairs = wiring.couplings(found, up, down)
    assert pairs["TU", "TD"] == Decimal("0.5")
    assert totals["TU"] == Decimal("9.99") and totals["TD"] == Decimal("7.5")
    assert sum(pairs.values()) == Decimal("1.4")


def test_inner_nets_of_a_drive_join_its_path():
    totals = wiring.wiring(wiring.capacitors((CASES / "wiring_good.spice").read_text()))
    up, down = wiring.paths(totals)
    assert up == [*wiring.UP_PATH, "XDRIVE_UP_A_35_45"]
    assert down == list(wiring.DOWN_PATH)


@pytest.mark.parametrize("values, named", [({"a": Decimal(3), "b": Decimal(5)}, "b"),
                                           ({"a": Decimal(5), "b": Decimal(3)}, "a")])
def test_largest_in_either_order(values, named):
    assert wiring.largest(values, values) == named


@pytest.mark.parametrize("gates, high, low", [((5, 6, 7, 8), "GDB", "GU"), ((8, 7, 6, 5), "GU", "GDB"),
                                              ((6, 5, 8, 7), "GD", "GUB"), ((7, 8, 5, 6), "GUB", "GD")])
def test_spread_names_both_ends_in_either_order(gates, high, low):
    totals = dict(zip(wiring.GATES, map(Decimal, gates)))
    assert wiring.spread(totals) == (Decimal("1.6"), high, low)


@pytest.mark.parametrize("text, value", [("2.8065e-17", Decimal("2.8065e-17")), ("2.5f", Decimal("2.5e-15")),
                                         ("300A", Decimal("3e-16")), (".5e-15", Decimal("5e-16"))])
def test_values_read(text, value):
    assert wiring.farads(text, 1) == value


@pytest.mark.parametrize("text, problem", [
    ("0", "not a positive"), ("-1e-15", "not a positive"), ("1e999", "not a positive"), ("1e-999", "not a positive"),
    ("nan", "not a number"), ("inf", "not a number"), ("1meg", "not a number"), ("1e-15F", "not a number"),
    ("2.5fF", "not a number"), ("1_0e-15", "not a number"), ("", "not a number"),
])
def test_bad_values_fail(text, problem):
    with pytest.raises(WiringError, match=problem):
        wiring.farads(text, 1)


@pytest.mark.parametrize("case, problem", [
    ("garbled", "line 9: cannot read capacitor line 'Cw3 cu__a_10_70n0 VSS'"),
    ("missing_net", "no capacitor touches GDB"),
])
def test_bad_netlist_fails(capsys, case, problem):
    code, out, err = check(capsys, case)
    assert code == 1 and out == ""
    assert len(err.splitlines()) == 1 and problem in err and f"wiring_{case}.spice" in err


@pytest.mark.parametrize("text, problem", [
    ("Cw0 a VSS 1e-15\n", "no .subckt cp_branch"),
    (".subckt cp_branch A\nCw0 a VSS 1e-15\n", "has no .ends"),
    (".subckt cp_branch A\n.ends\n.subckt cp_branch A\n.ends\n", "a second .subckt cp_branch"),
    (".subckt cp_branch A\nX0 a b cp_drive\n.ends\n.subckt cp_drive A B\nCw0 A B 1e-15\n.ends\n",
     "places cp_drive from the same file"),
    ("+ VSS 1e-15\n", "line 1 continues no statement"),
])
def test_bad_structure_fails(text, problem):
    with pytest.raises(WiringError, match=problem):
        wiring.capacitors(text)


def test_only_cp_branch_is_read():
    text = (".subckt other A\nCw0 tu VSS 1e-12\n.ends\n"
            ".subckt cp_branch A\nCw0 tu VSS 1e-15\nX0 tu VSS VSS VSS sg13_lv_nmos w=1u\n.ends cp_branch\n")
    assert wiring.capacitors(text) == [("tu", "VSS", Decimal("1e-15"))]


def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "cp_branch.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "cannot read" in err


def test_module_reads_the_signoff_netlist_by_default(tmp_path):
    netlist = tmp_path / wiring.NETLIST
    run = subprocess.run([sys.executable, "-m", "twinpump.wiring"], cwd=tmp_path, capture_output=True, text=True,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 1 and str(wiring.NETLIST) in run.stderr
    netlist.parent.mkdir(parents=True)
    netlist.write_text((CASES / "wiring_good.spice").read_text())
    run = subprocess.run([sys.executable, "-m", "twinpump.wiring"], cwd=tmp_path, capture_output=True, text=True,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
