import pytest

from conftest import CASES, pair, run_build
from twinpump import array, rows
from twinpump.records import BuildError, Composite, load


def test_steering_pair_builds(variant):
    cell = load(pair(variant))
    built = array.build(cell)
    assert [instance.name for instance in built.instances if instance.name.startswith("dummy")]
    dummy = next(instance for instance in built.instances if instance.name.startswith("dummy"))
    assert (dummy.drain, dummy.gate, dummy.source, dummy.bulk) == ("SN", "SN", "SN", "VSS")


@pytest.mark.parametrize("units, message", [
    ({"A": {"device": "a", "gate": "GD", "drain": "OUT", "count": 2},
      "B": {"device": "b", "gate": "GD", "drain": "OUTB", "count": 2}}, "drives its two gates apart"),
    ({"A": {"device": "a", "gate": "GD", "drain": "OUT", "count": 2},
      "B": {"device": "b", "gate": "GDB", "drain": "OUTB", "count": 2, "source": "VSS"}}, "shares its source"),
    ({"A": {"device": "a", "gate": "GD", "drain": "OUT", "count": 2}}, "two devices, not 1"),
])
def test_steering_pair_limits(variant, units, message):
    with pytest.raises(BuildError, match=message):
        load(pair(variant, units=units, matched={"pair": list(u["device"] for u in units.values()) * 2}))


def test_stack_alternates_and_shares_diffusion():
    cell = load(CASES / "small_stack.yaml")
    gates, diffusions, instances = rows.plan(cell, 0, cell.rows[0])
    assert diffusions == ["VDD", "VDD", "MIDDLE", "TOP", "MIDDLE", "VDD", "VDD"]
    assert [gate for _, gate, _ in gates] == ["VDD", "VBP", "TOP", "TOP", "VBP", "VDD"]
    assert [length for _, _, length in gates] == [2000, 2000, 200, 200, 2000, 2000]
    source = next(instance for instance in instances if instance.name == "source_0_1")
    assert (source.drain, source.gate, source.source) == ("MIDDLE", "VBP", "VDD")


@pytest.mark.parametrize("changes, message", [
    ({"chain": ["VDD", "TOP"]}, "chain must list the 3 diffusion nets"),
    ({"units": 3, "rows": 2}, "3 stack units do not fill 2 rows"),
    ({"stack": [{"device": "a", "gate": "VBP", "l": 0.125}]}, "under the 0.13 um minimum"),
])
def test_stack_limits(variant, changes, message):
    with pytest.raises(BuildError, match=message):
        load(variant("small_stack", "stack", **changes))


def test_composite_renders_instances_in_port_order(tmp_path):
    cell = load(CASES / "small_composite.yaml")
    assert isinstance(cell, Composite) and cell.cells == ("small_mirror",)
    assert run_build("--out", tmp_path, CASES / "small_composite.yaml").returncode == 0
    lines = (tmp_path / "spice" / "small_composite.spice").read_text().splitlines()
    assert "Xmirror IN OUT VSS small_mirror" in lines
    assert "Xtail OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2" in lines
    assert "Xhold IN VSS cap_cmim w=5u l=5u" in lines
    assert (tmp_path / "magic" / "small_composite.tcl").is_file()


def test_composite_renders_a_resistor_with_its_bulk(variant, tmp_path):
    zero = {"device": "rppd", "plus": "IN", "minus": "OUT", "bulk": "VSS", "w": 0.5, "l": 11.5}
    path = variant("small_composite", "resistor_composite", devices={"zero": zero})
    out = tmp_path / "out"
    assert run_build("--out", out, path).returncode == 0
    assert "Xzero IN OUT VSS rppd w=0.5u l=11.5u" in (out / "spice" / "resistor_composite.spice").read_text().splitlines()
    cdl = (out / "cdl" / "resistor_composite.cdl").read_text().splitlines()
    assert "Rzero IN OUT VSS rppd w=0.5u l=11.5u" in cdl


@pytest.mark.parametrize("changes, message", [
    ({"instances": {"mirror": {"cell": "small_mirror", "nets": {"VBN": "IN", "OUT": "OUT"}}}},
     "unconnected ports VSS"),
    ({"instances": {"mirror": {"cell": "small_mirror", "nets": {"VBN": "IN", "OUT": "OUT", "VSS": "VSS", "X": "Y"}}}},
     "unknown ports X"),
    ({"instances": {"mirror": {"cell": "nokit_cell", "nets": {}}}}, "has no file"),
    ({"devices": {"tail": {"device": "nokit_nmos", "d": "OUT", "g": "IN", "s": "VSS", "b": "VSS",
                           "w": 2.0, "l": 0.5, "ng": 2}}}, "unknown device 'nokit_nmos'"),
    ({"devices": {"hold": {"device": "cap_cmim", "plus": "IN", "minus": "VSS", "w": 1.135, "l": 5.0}}},
     "under the 1.14 um minimum"),
    ({"devices": {"tail": {"device": "sg13_lv_nmos", "d": "OUT", "g": "IN", "s": "VSS", "b": "VSS",
                           "w": 0.29, "l": 0.5, "ng": 2}}}, "under the 0.3 um minimum"),
    ({"devices": {"zero": {"device": "rppd", "plus": "IN", "minus": "OUT", "bulk": "VSS", "w": 0.495, "l": 5.0}}},
     "under the 0.5 um minimum"),
    ({"devices": {"zero": {"device": "rppd", "plus": "IN", "minus": "OUT", "w": 0.5, "l": 5.0}}}, "bulk"),
    ({"ports": ["IN", "OUT", "VDD"]}, "ports VDD are on no net"),
])
def test_composite_limits(variant, changes, message):
    with pytest.raises(BuildError, match=message):
        load(variant("small_composite", "composite", **changes))


def test_composite_that_contains_itself_fails():
    with pytest.raises(BuildError, match="contains this cell"):
        load(CASES / "self_composite.yaml")
