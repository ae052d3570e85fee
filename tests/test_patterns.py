import pytest

from conftest import CASES, ROOT
from twinpump import array
from twinpump.patterns import PatternError, expand, parse_rows
from twinpump.records import load


def test_abba_expands_without_mirroring():
    assert expand("abba", {"A": 4, "B": 4}, 1) == ["ABBAABBA"]
    assert expand("abba", {"A": 4, "B": 4}, 2) == ["ABBA", "BAAB"]
    assert expand("abba", {"0": 2, "1": 2, "2": 2, "3": 2}, 1) == ["01233210"]


def test_interdigitated_expands_without_mirroring():
    assert expand("interdigitated", {"A": 2, "B": 2}, 1) == ["ABAB"]
    assert expand("interdigitated", {"A": 2, "B": 2}, 2) == ["AB", "BA"]


@pytest.mark.parametrize("counts", [{"A": 2, "B": 4}, {"A": 4, "B": 2}])
def test_unequal_counts_fail_in_either_order(counts):
    with pytest.raises(PatternError, match="same unit count"):
        expand("abba", counts, 1)


def test_explicit_rows_keep_their_order():
    assert parse_rows(["AA BB", "BBAA"], {"A": 4, "B": 4}) == ["AABB", "BBAA"]
    with pytest.raises(PatternError, match="is empty"):
        parse_rows([" "], {"A": 1})
    with pytest.raises(PatternError, match="not a string"):
        parse_rows([12], {"A": 1})


def test_explicit_aabb_is_drawn_as_written():
    cell = load(CASES / "explicit_aabb.yaml")
    assert cell.rows == ("AABB",)
    built = array.build(cell)
    order = [finger.device for finger in built.rows[0].fingers]
    assert order == ["", "diode", "diode", "diode", "diode", "sink", "sink", "sink", "sink", ""]
    units = [instance.name for instance in built.instances if not instance.name.startswith("dummy")]
    assert units == ["diode_0_0", "diode_0_1", "sink_0_2", "sink_0_3"]


def test_named_rows_are_drawn_as_expanded():
    cell = load(ROOT / "cells" / "mirror_n.yaml")
    assert cell.pattern == "abba" and cell.rows == ("ABBA", "BAAB")
    built = array.build(cell)
    for row, sequence in zip(built.rows, cell.rows):
        names = [cell.device(key).name for key in sequence for _ in range(cell.fingers)]
        assert [finger.device for finger in row.fingers if finger.device] == names
