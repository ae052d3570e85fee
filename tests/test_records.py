import pytest

from conftest import CASES, ROOT, pair, run_build
from twinpump.records import BuildError, Loose, load, stage_plan


@pytest.mark.parametrize("case, message", [
    ("missing_l", "missing field 'l'"),
    ("garbled", "garbled YAML at line 5"),
    ("unknown_device", "unknown device 'nokit_nmos'"),
    ("odd_units", "pattern abba cannot place 3 units of each device in 1 rows"),
    ("floating_dummy", "dummy_net FOO is no port of the cell"),
    ("dummy_on_drain", "dummy_net OUT would turn the dummies on: row 0 starts on VSS"),
    # stopped by the dummy rule, which comes before the rule that a row ends on a source
    ("three_finger_pullup", "dummy_net VHN would turn the dummies on: row 0 ends on GU"),
    ("ratio_unknown", "ratio entry small_mirror.mirror: tial is no device"),
    ("ratio_garbled", "ratio entry small_mirror.mirror must list the devices"),
    ("floorplan_unknown", "floorplan names tial, which the cell does not place"),
    ("floorplan_missing", "floorplan leaves out tail"),
    ("floorplan_twice", "floorplan names pull more than once"),
    ("floorplan_capacitor", "capacitors over a floorplanned cell are not drawn yet"),
    ("floorplan_column_wells", "floorplan: the column of tail holds parts of two wells"),
    ("stage_unknown", "stage pair: tial is no loose transistor of the cell"),
    ("stage_twice", "stage second: sink is in a stage already"),
    ("stage_unlike", "stage pair: sink differs from tail in model, bulk, length or finger width"),
    ("stage_apart", "stage pair: tail cannot end on a diffusion of cascode"),
    ("stage_three_gates", "stage all: 3 gate nets (A, B, C); a row contacts two at most"),
])
def test_bad_input_stops_the_build(case, message, tmp_path):
    path = CASES / f"{case}.yaml"
    result = run_build("--out", tmp_path / "build", path)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"error: {path}: {case}: ")
    assert message in lines[0]
    assert not (tmp_path / "build").exists() or not any(p.is_file() for p in (tmp_path / "build").rglob("*"))


def test_bad_input_removes_older_views(tmp_path, variant):
    good = variant("small_mirror", "flip")
    out = tmp_path / "build"
    assert run_build("--out", out, good).returncode == 0
    assert (out / "spice" / "flip.spice").is_file()
    bad = variant("small_mirror", "flip", device="nokit_nmos")
    assert run_build("--out", out, bad).returncode == 1
    assert not [p for p in out.rglob("*") if p.is_file()]


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(BuildError, match="cannot read the file"):
        load(tmp_path / "absent.yaml")


def test_entry_must_match_file_name(variant, tmp_path):
    path = variant("small_mirror", "one")
    renamed = tmp_path / "other.yaml"
    renamed.write_text(path.read_text())
    with pytest.raises(BuildError, match="other.yaml: one: entry name must match"):
        load(renamed)


@pytest.mark.parametrize("changes, message", [
    ({"w": 0.145}, "under the 0.15 um minimum"),
    ({"l": 0.125}, "under the 0.13 um minimum"),
    ({"w": 5.0025}, "off the 5 nm grid"),
    ({"dummies": 0}, "'dummies' must be a whole number of 1 or more"),
    ({"fingers": 3}, "units diode and sink would share a diffusion on VBN"),
    ({"fingers": 1, "pattern": ["AAB", "B"]}, "row 0: the row ends on OUT, the drain of sink"),
    ({"dummy_net": "FOO"}, "dummy_net FOO is no port of the cell"),
    ({"dummy_net": "OUT"}, "dummy_net OUT would turn the dummies on: row 0 starts on VSS"),
    ({"ring": "ntap"}, "needs a ptap ring"),
    ({"extra": 1}, "unknown field 'extra'"),
    ({"ports": ["VBN", "OUT", "VDD"]}, "ports VDD are on no net"),
    ({"matched": {"mirror": ["diode", "cascode"]}}, "names unknown devices cascode"),
    ({"pattern": ["AABB", "B"]}, "explicit rows place 3 units of B"),
    ({"pattern": ["AABX"]}, "names unknown units X"),
    ({"pattern": "abba", "rows": 2}, "cannot place 2 units of each device in 2 rows"),
    ({"pattern": "spiral"}, "unknown pattern 'spiral'"),
    ({"pattern": ["AABB"], "rows": 1}, "rows goes with a named pattern"),
])
def test_just_past_each_limit(variant, changes, message):
    with pytest.raises(BuildError, match=message):
        load(variant("small_mirror", "limit", **changes))


@pytest.mark.parametrize("changes", [
    {"w": 0.15}, {"l": 0.13}, {"w": 5.005}, {"dummies": 1}, {"fingers": 4},
    {"fingers": 1, "pattern": ["AABB"]},
    {"pattern": "abba", "rows": 1}, {"pattern": "interdigitated", "rows": 2},
])
def test_just_inside_each_limit(variant, changes):
    assert load(variant("small_mirror", "limit", **changes)).name == "limit"


def test_unit_defaults_and_overrides(variant):
    cell = load(variant("small_mirror", "nets", units={
        "A": {"device": "diode", "drain": "VBN", "count": 2},
        "B": {"device": "sink", "drain": "OUT", "count": 2, "gate": "VBN2"}},
        ports=["VBN", "VBN2", "OUT", "VSS"]))
    assert cell.device("A").gate == "VBN"
    assert cell.device("B").gate == "VBN2"
    assert cell.bulk == "VSS"


def test_shipped_cells_load():
    for path in sorted((ROOT / "cells").glob("*.yaml")):
        assert load(path).name == path.stem


def test_three_finger_pullup_on_the_ring_net_stops_at_the_row_end(tmp_path):
    path = tmp_path / "three_finger_pullup.yaml"
    path.write_text((CASES / "three_finger_pullup.yaml").read_text().replace("dummy_net: VHN", "dummy_net: VSS"))
    with pytest.raises(BuildError, match="row 0: the row ends on GU, the drain of pullup, not on its source"):
        load(path)


@pytest.mark.parametrize("dummy_net", ["SN", "VSS"])
def test_dummies_on_the_shared_end_or_the_ring_build(variant, tmp_path, dummy_net):
    path = pair(variant, dummy_net=dummy_net)
    result = run_build("--out", tmp_path / "build", path)
    assert result.returncode == 0, result.stderr
    netlist = (tmp_path / "build" / "spice" / "pair.spice").read_text()
    assert f"Xdummy_0_left0 {dummy_net} {dummy_net} SN VSS sg13_lv_nmos" in netlist


@pytest.mark.parametrize("dummy_net", ["OUT", "GD"])
def test_pair_dummies_on_another_port_stop(variant, dummy_net):
    with pytest.raises(BuildError, match=f"dummy_net {dummy_net} would turn the dummies on: row 0 starts on SN,"
                                         " so its dummies must sit on SN or on the ring's net VSS"):
        load(pair(variant, dummy_net=dummy_net))


@pytest.mark.parametrize("units, dummy_net, message", [
    (3, "VDD", None),
    (2, "VDD", None),
    (2, "TOP", "row 0 starts on VDD, so its dummies must sit on VDD"),
    # an odd stack row ends on TOP, so a dummy on TOP is off at that end and on at the VDD end
    (3, "TOP", "row 0 starts on VDD"),
    (3, "VBP", "dummy_net VBP would turn the dummies on: row 0 starts on VDD"),
])
def test_stack_row_ends(tmp_path, units, dummy_net, message):
    text = (CASES / "small_stack.yaml").read_text().replace("units: 2", f"units: {units}")
    path = tmp_path / "small_stack.yaml"
    path.write_text(text.replace("dummy_net: VDD", f"dummy_net: {dummy_net}"))
    if message is None:
        assert load(path).dummy_net == dummy_net
    else:
        with pytest.raises(BuildError, match=message):
            load(path)


# ratio devices of composites

def test_ratio_devices_are_read_in_order():
    cell = load(CASES / "ratio_declared.yaml")
    assert [(ratio.cell, ratio.group, ratio.devices) for ratio in cell.ratio] == [("small_mirror", "mirror", ("tail",))]


def test_shipped_bias_declares_its_ratio_devices():
    ratios = {(ratio.cell, ratio.group): ratio.devices for ratio in load(ROOT / "cells" / "cp_bias.yaml").ratio}
    assert ratios == {("mirror_n", "sink"): ("tail", "feed", "vlp_sink", "vhn_sink", "vhn_tail", "vhn_idle", "vbn_decap"),
                      ("mirror_p", "source"): ("vlp_source",)}


@pytest.mark.parametrize("ratio, message", [
    ({"small_mirror.mirror": ["tial"]}, "ratio entry small_mirror.mirror: tial is no device"),
    ({"small_mirror.mirror": ["hold"]}, "ratio entry small_mirror.mirror: hold is a passive device"),
    # a device of an array sits in that array's own groups
    ({"small_mirror.mirror": ["mirror.diode"]}, "ratio entry small_mirror.mirror: mirror.diode is no device"),
    ({"small_mirror.mirror": ["tail", "tail"]}, "ratio entry small_mirror.mirror: tail is listed twice"),
    ({"small_mirror.mirror": "tail"}, "ratio entry small_mirror.mirror must list the devices"),
    ({"small_mirror.mirror": []}, "ratio entry small_mirror.mirror must list the devices"),
    ({"small_mirror.mirror": [{"tail": 1}]}, "ratio entry small_mirror.mirror: {'tail': 1} is no device name"),
    ({"small_mirror.mirror": [3]}, "ratio entry small_mirror.mirror: 3 is no device name"),
    ({"small_mirror": ["tail"]}, "ratio entry 'small_mirror' must name a matched group as cell.group"),
    ({"small_mirror.mirror.x": ["tail"]}, "ratio entry 'small_mirror.mirror.x' must name a matched group"),
    ({"small_mirror.": ["tail"]}, "ratio entry 'small_mirror.' must name a matched group"),
    ({"nokit_mirror.mirror": ["tail"]}, "ratio entry nokit_mirror.mirror: nokit_mirror has no file"),
    ({"small_mirror.sink": ["tail"]}, "ratio entry small_mirror.sink: small_mirror has no matched group sink \\(groups: mirror\\)"),
    ({"ratio.mirror": ["tail"]}, "ratio entry ratio.mirror: ratio contains this cell"),
    (["tail"], "ratio must map a matched group"),
    ({}, "ratio must map a matched group"),
    ("tail", "ratio must map a matched group"),
])
def test_bad_ratio_entry_stops_the_build(variant, ratio, message):
    with pytest.raises(BuildError, match=f"ratio.yaml: ratio: {message}"):
        load(variant("ratio_declared", "ratio", ratio=ratio))


def test_name_listed_under_two_groups_stops_the_build(variant, tmp_path):
    (tmp_path / "twin_mirror.yaml").write_text((CASES / "small_mirror.yaml").read_text().replace("small_mirror:", "twin_mirror:"))
    instances = {"mirror": {"cell": "small_mirror", "nets": {"VBN": "IN", "OUT": "OUT", "VSS": "VSS"}},
                 "twin": {"cell": "twin_mirror", "nets": {"VBN": "IN", "OUT": "OUT", "VSS": "VSS"}}}
    ratio = {"small_mirror.mirror": ["tail"], "twin_mirror.mirror": ["tail"]}
    with pytest.raises(BuildError, match="ratio.yaml: ratio: ratio entry twin_mirror.mirror: tail is listed twice"):
        load(variant("ratio_declared", "ratio", instances=instances, ratio=ratio))


def test_group_beside_must_reach_the_cell_through_its_ports(variant):
    # small_mirror is on VBN and VSS; without VBN among the ports no net of the cell is the mirror's gate
    with pytest.raises(BuildError, match="ratio entry small_mirror.mirror: small_mirror is not placed here, and no"
                                         " device of the group has its gate and source on ports of beside"):
        load(variant("ratio_beside", "beside", ports=["IREF", "VSS"]))
    assert load(variant("ratio_beside", "beside")).ratio[0].devices == ("tail",)


def test_ratio_device_of_a_placed_composite_is_named_by_its_path(variant, tmp_path):
    (tmp_path / "ratio_beside.yaml").write_text((CASES / "ratio_beside.yaml").read_text())
    instances = {"bias": {"cell": "ratio_beside", "nets": {"IREF": "IREF", "VBN": "VBN", "VSS": "VSS"}},
                 "mirror": {"cell": "small_mirror", "nets": {"VBN": "VBN", "OUT": "OUT", "VSS": "VSS"}}}
    fields = dict(ports=["IREF", "VBN", "OUT", "VSS"], instances=instances, devices=None)
    cell = load(variant("ratio_declared", "outer", ratio={"small_mirror.mirror": ["bias.tail", "bias.spare"]}, **fields))
    assert cell.ratio[0].devices == ("bias.tail", "bias.spare")
    with pytest.raises(BuildError, match="tail is no device"):
        load(variant("ratio_declared", "outer", ratio={"small_mirror.mirror": ["tail"]}, **fields))


def mos(name, drain, gate, source, ng=1):
    return Loose(name, "sg13_lv_nmos", (drain, gate, source, "VSS"), 1000 * ng, 130, ng)


@pytest.mark.parametrize("devices, diffusions", [
    # an even first device starts and ends on the net that it shares
    ([mos("a", "X", "G", "S", 2), mos("b", "Y", "H", "S", 1)], ["S", "X", "S", "Y"]),
    # an odd one starts on its other net
    ([mos("a", "X", "G", "S", 1), mos("b", "Y", "H", "X", 2)], ["S", "X", "Y", "X"]),
    ([mos("a", "S", "G", "X", 3), mos("b", "X", "H", "Y", 1)], ["S", "X", "S", "X", "Y"]),
])
def test_stage_plan_joins_neighbours_on_their_shared_net(devices, diffusions):
    found, fingers = stage_plan(devices)
    assert found == diffusions
    assert [name for name, _ in fingers] == [device.name for device in devices for _ in range(device.ng)]


def test_stage_plan_refuses_a_third_device_that_shares_nothing():
    devices = [mos("a", "X", "G", "S", 2), mos("b", "Y", "H", "S", 1), mos("c", "Z", "G", "W", 1)]
    with pytest.raises(ValueError, match="b and c share no diffusion"):
        stage_plan(devices)


def test_stage_plan_refuses_a_gate_on_its_own_diffusion():
    with pytest.raises(ValueError, match="a has its gate on its own diffusion"):
        stage_plan([mos("a", "X", "X", "S", 2), mos("b", "Y", "H", "S", 1)])


def test_floorplan_columns_are_read_as_tuples():
    cell = load(CASES / "floorplan_columns.yaml")
    assert cell.floorplan == ((("pair", "tie"), "latch"),)
    assert [part.name for part in cell.parts] == ["pair", "latch", "tie"]
