import shutil

import pytest

from conftest import CASES, ROOT
from twinpump import area
from twinpump.invariants import CheckError


def test_gate_area_against_hand_count():
    # mirror_n: leg and sink of 30/6 um each, and four dummy fingers of 3.75/6 um
    row = area.measure(ROOT / "cells" / "mirror_n.yaml", ROOT / "build")
    assert row["gate_um2"] == pytest.approx(360.0)
    assert row["dummy_gate_um2"] == pytest.approx(90.0)
    assert row["density"] == pytest.approx(360.0 / row["area_um2"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        area.measure(CASES / "small_mirror.yaml", tmp_path)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    shutil.copy(CASES / "garbled_gds.txt", tmp_path / "gds" / "small_mirror.gds")
    assert area.main(["--build", str(tmp_path), str(CASES / "small_mirror.yaml")]) == 1


def test_composite_gate_area_against_hand_count():
    # cp_drive: twelve devices of 0.13 um with 38.65 um of gate width between them
    row = area.measure(ROOT / "cells" / "cp_drive.yaml", ROOT / "build")
    assert row["gate_um2"] == pytest.approx(38.65 * 0.13)
    assert row["dummy_gate_um2"] == 0
    assert sum(row["parts"].values()) == pytest.approx(row["area_um2"])


def test_composite_counts_the_dummies_of_its_arrays():
    # cp_branch holds the dummies of mirror_p, mirror_n, steer_p and steer_n
    dummies = sum(area.measure(ROOT / "cells" / f"{cell}.yaml", ROOT / "build")["dummy_gate_um2"]
                  for cell in ("mirror_p", "mirror_n", "steer_p", "steer_n"))
    row = area.measure(ROOT / "cells" / "cp_branch.yaml", ROOT / "build")
    assert row["dummy_gate_um2"] == pytest.approx(dummies)
    assert row["parts"]["arrays"] > row["parts"]["pairs"] > 0


def test_composite_without_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        area.measure(CASES / "small_composite.yaml", tmp_path)


@pytest.mark.parametrize("cell", ["mirror_p", "quad_p", "quad_n"])
def test_drawn_gate_area_is_the_netlists(cell):
    netlist = (ROOT / "build" / "spice" / f"{cell}.spice").read_text()
    row = area.measure(ROOT / "cells" / f"{cell}.yaml", ROOT / "build")
    assert row["gate_um2"] == pytest.approx(area.netlist_gate_area(netlist, cell), rel=1e-9)


@pytest.mark.parametrize("drawn, netlist", [(100.11, 100.0), (99.89, 100.0)])
def test_gate_area_just_past_the_tolerance_fails(drawn, netlist):
    with pytest.raises(CheckError, match="is not the netlist's"):
        area.compare_gate_area(drawn, netlist)


@pytest.mark.parametrize("drawn, netlist", [(100.09, 100.0), (99.91, 100.0)])
def test_gate_area_inside_the_tolerance_passes(drawn, netlist):
    area.compare_gate_area(drawn, netlist)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    shutil.copy(ROOT / "build" / "gds" / "mirror_n.gds", tmp_path / "gds")
    with pytest.raises(CheckError, match="mirror_n.spice is missing"):
        area.measure(ROOT / "cells" / "mirror_n.yaml", tmp_path)


def test_garbled_netlist_line_fails():
    text = ".subckt one A B\nXa A B B B sg13_lv_nmos w=2u l=0.5u\n.ends\n"
    with pytest.raises(CheckError, match="unparsed netlist line"):
        area.netlist_gate_area(text, "one")


@pytest.mark.parametrize("cell", ["quad_n", "steer_p"])
def test_inside_area_is_the_drawn_rings_hole(cell):
    # the generator's ring, against the hole of the tap loop read back from the GDS
    from twinpump import array
    from twinpump.records import load
    x0, y0, x1, y1 = array.build(load(ROOT / "cells" / f"{cell}.yaml")).ring.inner
    row = area.measure(ROOT / "cells" / f"{cell}.yaml", ROOT / "build")
    assert row["inside_um2"] == pytest.approx((x1 - x0) * (y1 - y0) / 1e6, rel=1e-9)
    assert row["inside_um2"] < row["area_um2"]
