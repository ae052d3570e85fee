import pytest

from conftest import CASES, ROOT
from twinpump import composite, kit
from twinpump.records import load


def drawn(name):
    cell = load(ROOT / "cells" / f"{name}.yaml")
    cells = {child: load(ROOT / "cells" / f"{child}.yaml") for child in cell.cells}
    return cell, composite.draw(cell, cells)


@pytest.mark.parametrize("name", ["cp_drive", "cp_bias", "cp_branch"])
def test_every_port_is_labelled_on_its_track(name):
    cell, result = drawn(name)
    labels = {label.net: label for label in result.layout.labels}
    assert set(labels) == set(cell.ports)
    for net, label in labels.items():
        assert label.layer == "m4"
        assert label.y0 < result.tracks[net] < label.y1


@pytest.mark.parametrize("name", ["cp_bias", "cp_branch"])
def test_columns_never_overlap(name):
    _, result = drawn(name)
    spans = sorted((column.x, column.x + column.width) for group in result.groups for column in group.columns)
    for (_, right), (left, _) in zip(spans, spans[1:]):
        assert left - right >= composite.COLUMN_SPACE


def test_branch_groups_by_well():
    _, result = drawn("cp_branch")
    assert [(group.kind, group.net) for group in result.groups] == [("ntap", "VDD"), ("ptap", "VSS"), ("ntap", "VHN")]


def test_every_capacitor_pin_sits_on_its_track():
    cell, result = drawn("cp_bias")
    capacitors = [device for device in cell.devices if device.model == "cap_cmim"]
    assert len(result.capacitors) == len(capacitors) == 3
    for device, (built, x, y) in zip(capacitors, result.capacitors):
        for net, box in zip(device.terminals, (built.plus, built.minus)):
            assert y + box[1] < result.tracks[net] < y + box[3]


def test_tracks_share_a_row_only_apart():
    spans = {"A": (0, 1000), "B": (1000 + composite.TRACK_PITCH, 3000), "C": (500, 2000)}
    tracks = composite.assign(spans, [0, 600], {})
    assert tracks["A"] != tracks["C"] and tracks["B"] != tracks["C"]
    assert tracks["A"] == tracks["B"]


def test_tracks_one_short_of_a_gap_collide():
    spans = {"A": (0, 1000), "B": (1000 + composite.TRACK_PITCH - kit.GRID, 3000)}
    with pytest.raises(composite.LayoutError, match="no free Metal4 track"):
        composite.assign(spans, [0], {})


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_a_fixed_net_takes_its_row_in_either_order(order):
    spans = {net: (0, 1000) for net in order}
    tracks = composite.assign(spans, [0, 600], {"B": [0]})
    assert tracks == {"B": 0, "A": 600}


def test_a_fixed_net_with_no_row_fails():
    with pytest.raises(composite.LayoutError, match="no free Metal4 track for B"):
        composite.assign({"B": (0, 1000)}, [0, 600], {"B": []})


def test_columns_stay_under_the_height():
    parts = [composite.Part(f"p{number}", None, 1000 + number, 3000, {}) for number in range(5)]
    columns = composite._pack(parts, 6500)
    assert [len(column.parts) for column in columns] == [2, 2, 1]
    assert all(column.height <= 6500 for column in columns)


def test_strap_width_fits_the_straps():
    assert composite.strap_width(1) == composite.STRAP + 2 * kit.VIA_END
    assert composite.strap_width(3) - composite.strap_width(2) == composite.STRAP_PITCH


def test_unknown_device_has_no_tile():
    cell = load(CASES / "small_composite.yaml")
    bad = type(cell.devices[0])("odd", "nokit_res", ("A", "B"), 1000, 1000, 1)
    with pytest.raises(composite.LayoutError, match="no tile"):
        composite._loose(bad)
