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


def test_composite_has_no_area_yet():
    with pytest.raises(CheckError, match="no layout drawn yet"):
        area.measure(CASES / "small_composite.yaml")
