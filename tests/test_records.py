import pytest

from conftest import CASES, ROOT, pair, run_build
from twinpump.records import BuildError, load


@pytest.mark.parametrize("case, message", [
    ("missing_l", "missing field 'l'"),
    ("garbled", "garbled YAML at line 5"),
    ("unknown_device", "unknown device 'nokit_nmos'"),
    ("odd_units", "pattern abba cannot place 3 units of each device in 1 rows"),
    ("floating_dummy", "dummy_net FOO is no port of the cell"),
    ("dummy_on_drain", "dummy_net OUT would turn the dummies on: row 0 starts on VSS"),
    # stopped by the dummy rule, which comes before the rule that a row ends on a source
    ("three_finger_pullup", "dummy_net VHN would turn the dummies on: row 0 ends on GU"),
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
