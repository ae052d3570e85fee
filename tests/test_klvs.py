import re
import shutil

import pytest

from conftest import CASES, draw
from twinpump import klvs


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """small_mirror built with its GDS, as make builds it."""
    out = tmp_path_factory.mktemp("klvs") / "build"
    draw(CASES / "small_mirror.yaml", out)
    return out


def copy_with(built, tmp_path, old, new):
    out = tmp_path / "build"
    shutil.copytree(built, out)
    netlist = out / "cdl" / "small_mirror.cdl"
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    return out


PORTS = ["VBN", "OUT", "VSS"]


def verdict(out):
    return klvs.judge(klvs.run("small_mirror", out), "small_mirror",
                      klvs.ports(out / "cdl" / "small_mirror.cdl", "small_mirror"))


def test_built_cell_matches(built):
    assert verdict(built) == []


@pytest.mark.parametrize("size", ["W=9u L=3u", "W=9.99u L=3u", "W=10u L=3.01u"])
def test_size_change_fails(built, tmp_path, size):
    out = copy_with(built, tmp_path, "Msink_0_1 OUT VBN VSS VSS sg13_lv_nmos W=10u L=3u",
                    f"Msink_0_1 OUT VBN VSS VSS sg13_lv_nmos {size}")
    assert "circuit small_mirror: NoMatch" in verdict(out)


@pytest.mark.parametrize("header, problem", [
    ("VBN OUTX VSS", "pin OUT / (none): unpaired"),
    ("VBN OUT VSS EXTRA", "pin EXTRA: declared in the netlist but not compared"),
    ("VBN OUT", "pin VSS / (none): unpaired"),
])
def test_pin_faults_fail(built, tmp_path, header, problem):
    out = copy_with(built, tmp_path, ".SUBCKT small_mirror VBN OUT VSS", f".SUBCKT small_mirror {header}")
    assert problem in verdict(out)


def test_renamed_pin_net_fails(built, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(built, out)
    netlist = out / "cdl" / "small_mirror.cdl"
    netlist.write_text(re.sub(r"\bOUT\b", "OUTX", netlist.read_text()))
    assert "pin OUT / OUTX: names differ" in verdict(out)


def test_swapped_terminals_fail(built, tmp_path):
    out = copy_with(built, tmp_path, "Msink_0_1 OUT VBN VSS", "Msink_0_1 OUT VSS VBN")
    assert "circuit small_mirror: NoMatch" in verdict(out)


def test_missing_layout_fails(built, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(built, out)
    (out / "gds" / "small_mirror.gds").unlink()
    with pytest.raises(klvs.LvsError, match="missing"):
        klvs.run("small_mirror", out)
    assert klvs.main(["--build", str(out), "small_mirror"]) == 1


def test_missing_cross_reference_fails(tmp_path):
    absent = tmp_path / "absent.lvsdb"
    assert klvs.judge(absent, "small_mirror", PORTS) == [f"no cross-reference {absent}"]


def test_garbled_cross_reference_fails():
    problems = klvs.judge(CASES / "garbled.lvsdb", "mirror_n", PORTS)
    assert len(problems) == 1 and problems[0].startswith("unreadable cross-reference")


def test_wrong_top_cell_fails(built):
    lvsdb = klvs.run("small_mirror", built)
    assert klvs.judge(lvsdb, "nokit_cell", PORTS) == ["layout cell nokit_cell is not in the comparison"]


def test_netlist_without_the_cell_fails(built):
    with pytest.raises(klvs.LvsError, match="declares no subcircuit nokit_cell"):
        klvs.ports(built / "cdl" / "small_mirror.cdl", "nokit_cell")
