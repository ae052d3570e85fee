import pytest

from twinpump import array, kit, rows
from twinpump.build import views
from twinpump.records import BuildError, load


def test_row_is_fingers_and_one_gate_strip(variant):
    cell = load(variant("small_mirror", "dense"))
    built = array.build(cell)
    row = built.rows[0]
    assert row.diffusion == (kit.STRIP_DEPTH, kit.STRIP_DEPTH + 5000)
    assert row.height == kit.STRIP_DEPTH + 5000 + kit.GATE_ENDCAP
    low, high = row.diffusion
    # every diffusion bus runs over the fingers, the gate bus in the strip below them
    over = {net for net, y0, y1 in row.buses if low < y0 and y1 <= high}
    assert over == {"VSS", "OUT", "VBN"}
    assert [net for net, y0, y1 in row.buses if y1 <= low] == ["VBN"]


def test_second_gate_net_is_contacted_on_top(variant):
    units = {"A": {"device": "diode", "drain": "VBN", "count": 2},
             "B": {"device": "sink", "drain": "OUT", "count": 2, "gate": "TRIM"}}
    cell = load(variant("small_mirror", "trimmed", units=units, ports=["VBN", "TRIM", "OUT", "VSS"]))
    row = array.build(cell).rows[0]
    low, high = row.diffusion
    assert row.height == high + kit.STRIP_DEPTH
    assert [net for net, y0, y1 in row.buses if y0 >= high] == ["TRIM"]


@pytest.mark.parametrize("w, fits", [(2.31, False), (2.315, True)])
def test_fingers_must_carry_the_bus_stack(variant, tmp_path, w, fits):
    # VSS rail 0.8 um, VBN and OUT 0.39 um, two 0.3 um spaces, and 0.135 um clear of the gate strip's bus (M2.e)
    path = variant("small_mirror", "narrow", w=w)
    if fits:
        assert views(path, tmp_path)
    else:
        with pytest.raises(BuildError, match="fingers 2.310 um wide cannot carry the 2.180 um of Metal2 buses"):
            views(path, tmp_path)


def test_three_gate_nets_in_a_row_stop_the_build(variant, tmp_path):
    units = {"A": {"device": "diode", "drain": "VBN", "count": 2, "gate": "G1"},
             "B": {"device": "sink", "drain": "OUT", "count": 2, "gate": "G2"},
             "C": {"device": "extra", "drain": "X", "count": 2, "gate": "G3"}}
    path = variant("small_mirror", "three", units=units, pattern=["ABCCBA"],
                   matched={"mirror": ["diode", "sink", "extra"]}, ports=["G1", "G2", "G3", "VBN", "OUT", "X", "VSS"])
    with pytest.raises(BuildError, match="row 0 has 3 gate nets"):
        views(path, tmp_path)


def test_single_finger_units_share_each_drain(variant):
    cell = load(variant("small_mirror", "single", fingers=1, pattern=["AABB"]))
    gates, diffusions, instances = rows.plan(cell, 0, cell.rows[0])
    assert diffusions == ["VSS", "VSS", "VBN", "VSS", "OUT", "VSS", "VSS"]
    assert [(instance.drain, instance.source, instance.ng) for instance in instances[:4]] == [
        ("VBN", "VSS", 1), ("VBN", "VSS", 1), ("OUT", "VSS", 1), ("OUT", "VSS", 1)]
