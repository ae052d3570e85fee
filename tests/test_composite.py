import pytest

from conftest import CASES, ROOT
from twinpump import composite, kit, tile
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
    for row in result.rows:
        spans = sorted((column.x, column.x + column.width) for group in row for column in group.columns)
        for (_, right), (left, _) in zip(spans, spans[1:]):
            assert left - right >= composite.COLUMN_SPACE


def test_bias_groups_by_well():
    _, result = drawn("cp_bias")
    assert len(result.rows) == 1
    assert [group.kind for group in result.groups] == ["ntap", "ptap"] * (len(result.groups) // 2) \
        + ["ntap"] * (len(result.groups) % 2)


def test_branch_rows_keep_the_paths_apart():
    _, result = drawn("cp_branch")
    wells = [[(group.kind, group.net) for group in row] for row in result.rows]
    assert wells == [[("ntap", "VDD"), ("ptap", "VSS"), ("ntap", "VDD")],
                     [("ptap", "VSS"), ("ntap", "VHN"), ("ptap", "VSS"), ("ntap", "VDD")]]
    up = {"UP", "TU", "CU", "GU", "GUB", "drive_up_T1", "drive_up_C1"}
    down = {"DN", "TD", "CD", "GD", "GDB", "drive_down_T1", "drive_down_C1"}
    for row, path in zip(result.rows, (up, down)):
        landed = {net for group in row for column in group.columns for net in column.straps}
        assert path <= landed
    assert not (up | down) & set(result.spines)


def floorplanned():
    cell = load(CASES / "floorplan_rows.yaml")
    cells = {child: load(CASES / f"{child}.yaml") for child in cell.cells}
    return cell, composite.draw(cell, cells)


def test_floorplan_rows_stand_from_the_top_down():
    _, result = floorplanned()
    top, bottom = ([group.ring.outer for group in row] for row in result.rows)
    assert min(box[1] for box in top) > max(box[3] for box in bottom)
    assert [(group.kind, group.net) for group in result.rows[0]] == [("ptap", "VSS")]
    assert [(group.kind, group.net) for group in result.rows[1]] == [("ntap", "VDD"), ("ptap", "VSS")]


def test_floorplan_places_a_row_in_its_order():
    _, result = floorplanned()
    x = {part.name: column.x for group in result.rows[1] for column in group.columns for part, _ in column.parts}
    assert x["pull"] < x["tail"]


def test_a_net_in_two_rows_takes_a_spine():
    _, result = floorplanned()
    assert set(result.spines) == {"IN", "OUT", "VSS"}
    x = result.spines["OUT"]
    spines = [rect for rect in result.layout.rects if rect.layer == "m5" and rect.x0 < x < rect.x1]
    vias = [rect for rect in result.layout.rects if rect.layer == "via4" and rect.x0 < x < rect.x1]
    assert len(spines) == 1 and len(vias) == 2
    for row, via in zip(result.rows, sorted(vias, key=lambda rect: -rect.y0)):
        low = min(group.ring.outer[1] for group in row)
        high = max(group.ring.outer[3] for group in row)
        assert low < via.y0 < via.y1 < high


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


def test_a_floorplan_column_stands_in_its_order():
    cell = load(CASES / "floorplan_columns.yaml")
    result = composite.draw(cell, {})
    columns = [column for group in result.groups for column in group.columns]
    assert [[part.name for part, _ in column.parts] for column in columns] == [["pair", "tie"], ["latch"]]
    first, second = columns
    assert first.fixed and not second.fixed
    (_, bottom), (_, top) = first.parts
    assert top == bottom + first.parts[0][0].height + tile.TILE_SPACE


def test_a_placed_cell_keeps_its_own_columns():
    _, result = drawn("cp_branch")
    drive = load(ROOT / "cells" / "cp_drive.yaml")
    wanted = [entry for entry in drive.floorplan[0] if not isinstance(entry, str)]
    found = [[part.name for part, _ in column.parts] for group in result.groups for column in group.columns]
    for path in ("drive_up", "drive_down"):
        for column in wanted:
            assert [f"{path}_{name}" for name in column] in found
