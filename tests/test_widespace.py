import shutil

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from twinpump import invariants, widespace

METAL1, METAL2 = (8, 0), (10, 0)


def write(path, boxes, cell="lines"):
    """A GDS of one cell holding `boxes`, each (layer, x0, y0, x1, y1) in nm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def counts(path, cell="lines"):
    return {layer: count for layer, count, _ in widespace.check(path, cell)}


@pytest.mark.parametrize("gap, count", [(235, 1), (240, 0)])
def test_two_wide_lines_keep_the_wide_space(tmp_path, gap, count):
    path = write(tmp_path / "lines.gds", [(METAL2, 0, 0, 2000, 400), (METAL2, 0, 400 + gap, 2000, 800 + gap)])
    assert counts(path)["Metal2"] == count


def test_two_lines_of_390_nm_may_stand_at_the_plain_space(tmp_path):
    path = write(tmp_path / "lines.gds", [(METAL2, 0, 0, 2000, 390), (METAL2, 0, 600, 2000, 990)])
    assert counts(path)["Metal2"] == 0


@pytest.mark.parametrize("wide_below", [True, False])
def test_one_wide_line_is_enough_in_either_order(tmp_path, wide_below):
    low, high = (400, 200) if wide_below else (200, 400)
    path = write(tmp_path / "lines.gds", [(METAL2, 0, 0, 2000, low), (METAL2, 0, low + 230, 2000, low + 230 + high)])
    assert counts(path)["Metal2"] == 1


@pytest.mark.parametrize("run, count", [(1000, 0), (1005, 1)])
def test_the_rule_takes_a_run_over_one_micron(tmp_path, run, count):
    path = write(tmp_path / "lines.gds", [(METAL2, 0, 0, 3000, 400), (METAL2, 3000 - run, 610, 6000, 1010)])
    assert counts(path)["Metal2"] == count


@pytest.mark.parametrize("gap, count", [(215, 1), (220, 0)])
def test_metal1_keeps_its_own_wide_space(tmp_path, gap, count):
    path = write(tmp_path / "lines.gds", [(METAL1, 0, 0, 2000, 310), (METAL1, 0, 310 + gap, 2000, 510 + gap)])
    assert counts(path) == {"Metal1": count, "Metal2": 0, "Metal3": 0, "Metal4": 0, "Metal5": 0}


def test_missing_garbled_or_foreign_gds_fails(tmp_path):
    with pytest.raises(widespace.SpaceError, match="is missing"):
        widespace.check(tmp_path / "none.gds", "lines")
    shutil.copy(CASES / "garbled_gds.txt", tmp_path / "garbled.gds")
    with pytest.raises(widespace.SpaceError, match="not a readable GDS"):
        widespace.check(tmp_path / "garbled.gds", "lines")
    path = write(tmp_path / "lines.gds", [(METAL2, 0, 0, 2000, 400)])
    with pytest.raises(widespace.SpaceError, match="holds no cell other"):
        widespace.check(path, "other")


def test_the_line_of_make_check_fails_on_a_close_pair(tmp_path):
    (tmp_path / "gds").mkdir()
    write(tmp_path / "gds" / "lines.gds", [(METAL2, 0, 0, 2000, 400), (METAL2, 0, 610, 2000, 1010)])
    result = invariants.wide_space("lines", tmp_path)
    assert result.verdict == "FAIL" and "Metal2: 1 spaces" in result.detail
    assert invariants.wide_space("none", tmp_path).verdict == "FAIL"


@pytest.mark.parametrize("cell", ["mirror_p", "quad_p", "cp_branch"])
def test_built_rows_keep_the_wide_space(cell):
    # the rows of mirror_p and quad_p stood 0.21 um from their gate strips' buses before
    assert set(counts(ROOT / "build" / "gds" / f"{cell}.gds", cell).values()) == {0}
