import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, draw, run_build
from twinpump import invariants, kit
from twinpump.invariants import CheckError, Drawn, Finger, Loop
from twinpump.records import load

CUT_RING = ROOT / "tests" / "faults" / "cut_ring.py"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """small_mirror and explicit_aabb built with their GDS, as make builds them."""
    out = tmp_path_factory.mktemp("invariants") / "build"
    for case in ("small_mirror", "explicit_aabb"):
        draw(CASES / f"{case}.yaml", out)
    return out


@pytest.fixture
def copy(built, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(built, out)
    return out


def verdicts(out, case="small_mirror"):
    return {result.invariant: result for result in invariants.check(CASES / f"{case}.yaml", out)}


def edit(gds, change):
    """Rewrite a GDS through `change(layout, top)`."""
    layout = kdb.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    layout.write(str(gds))


def device_boxes(gds, device):
    cell = load(CASES / "small_mirror.yaml")
    drawn = invariants.read(gds, "small_mirror")
    return [kdb.Box(*finger.box) for finger in drawn.fingers if invariants.identify(cell, finger) == device]


# drawn cases

def test_small_mirror_passes_every_invariant(built):
    results = verdicts(built)
    assert [results[name].verdict for name in invariants.INVARIANTS] == ["PASS"] * 4
    assert "worst offset 0.0 nm" in results["centroid"].detail


def test_aabb_builds_and_fails_the_centroid(built):
    results = verdicts(built, "explicit_aabb")
    assert results["centroid"].verdict == "FAIL"
    # AABB puts each device two finger pitches of 3.38 um from the middle
    assert "6760.0 nm off its group's centroid" in results["centroid"].detail
    assert results["dummies"].verdict == results["guard_ring"].verdict == "PASS"


@pytest.mark.parametrize("shift, verdict, offset", [(10, "FAIL", "5.0 nm off"), (5, "PASS", "worst offset 2.5 nm")])
def test_centroid_limit_is_one_grid_step(copy, shift, verdict, offset):
    gds = copy / "gds" / "small_mirror.gds"
    boxes = device_boxes(gds, "diode")

    def move(layout, top):
        poly = top.shapes(layout.layer(*kit.GDS["gatpoly"]))
        moving = [shape for shape in poly.each() if any(shape.bbox().contains(box.center()) for box in boxes)]
        assert len(moving) == len(boxes)
        for shape in moving:
            shape.transform(kdb.Trans(shift, 0))
    edit(gds, move)
    result = verdicts(copy)["centroid"]
    assert result.verdict == verdict and offset in result.detail


def test_group_over_two_arrays_fails(copy):
    gds = copy / "gds" / "small_mirror.gds"

    def twin(layout, top):
        width = top.bbox().width() + 5000
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            shapes.insert(kdb.Region(shapes).moved(width, 0))
            for text in [shape.text for shape in shapes.each() if shape.is_text()]:
                shapes.insert(text.moved(width, 0))
    edit(gds, twin)
    result = verdicts(copy)["centroid"]
    assert result.verdict == "FAIL" and "group mirror spans 2 arrays" in result.detail


@pytest.mark.parametrize("end", ["first", "last"])
def test_row_without_its_dummy_fails(copy, end):
    gds = copy / "gds" / "small_mirror.gds"
    drawn = invariants.read(gds, "small_mirror")
    row = drawn.rows[0]
    dummy = kdb.Box(*drawn.fingers[row[0] if end == "first" else row[-1]].box)

    def remove(layout, top):
        poly = top.shapes(layout.layer(*kit.GDS["gatpoly"]))
        poly.erase(next(shape for shape in poly.each() if shape.bbox().contains(dummy.center())))
    edit(gds, remove)
    result = verdicts(copy)["dummies"]
    assert result.verdict == "FAIL" and ": 0 dummy fingers, 1 needed" in result.detail


def test_more_dummies_than_drawn_fails(built, variant):
    cell = load(variant("small_mirror", "two_dummies", dummies=2))
    result = invariants.dummies(cell, invariants.read(built / "gds" / "small_mirror.gds", "small_mirror"))
    assert result.verdict == "FAIL" and "row 0 start: 1 dummy fingers, 2 needed" in result.detail


def test_dummy_on_another_net_fails(built, variant):
    cell = load(variant("small_mirror", "other_dummy", dummy_net="VBN"))
    result = invariants.dummies(cell, invariants.read(built / "gds" / "small_mirror.gds", "small_mirror"))
    assert result.verdict == "FAIL" and "on VSS, not VBN" in result.detail


def test_cut_ring_fails(copy):
    result = subprocess.run([sys.executable, str(CUT_RING), str(copy / "gds" / "small_mirror.gds")])
    assert result.returncode == 0
    ring = verdicts(copy)["guard_ring"]
    assert ring.verdict == "FAIL"
    assert "tap loop 0 is not one closed loop (0 holes)" in ring.detail
    assert "its Metal1 is not one closed loop" in ring.detail


@pytest.mark.parametrize("side", ["left", "right"])
def test_ring_side_without_contacts_fails(copy, side):
    gds = copy / "gds" / "small_mirror.gds"
    loop = invariants.read(gds, "small_mirror").loops[0]
    x0, y0, x1, y1 = loop.box
    width = kit.RING_WIDTH
    band = kdb.Box(x0, y0, x0 + width, y1) if side == "left" else kdb.Box(x1 - width, y0, x1, y1)

    def strip(layout, top):
        cont = top.shapes(layout.layer(*kit.GDS["cont"]))
        kept = kdb.Region(cont) - kdb.Region(band)
        cont.clear()
        cont.insert(kept)
    edit(gds, strip)
    ring = verdicts(copy)["guard_ring"]
    assert ring.verdict == "FAIL" and "1 of 4 inner sides carry no contact" in ring.detail


def test_ring_on_another_net_fails(built, variant):
    cell = load(variant("small_mirror", "other_ring", ring_net="VBN"))
    result = invariants.guard_ring(cell, invariants.read(built / "gds" / "small_mirror.gds", "small_mirror"))
    assert result.verdict == "FAIL" and "Metal1 on VSS, not VBN" in result.detail


# missing and garbled files

def test_missing_gds_fails(copy):
    (copy / "gds" / "small_mirror.gds").unlink()
    results = verdicts(copy)
    for name in ("centroid", "dummies", "guard_ring"):
        assert results[name].verdict == "FAIL" and "small_mirror.gds is missing" in results[name].detail


def test_garbled_gds_fails(copy):
    shutil.copy(CASES / "garbled_gds.txt", copy / "gds" / "small_mirror.gds")
    results = verdicts(copy)
    for name in ("centroid", "dummies", "guard_ring"):
        assert results[name].verdict == "FAIL" and "is not a readable GDS" in results[name].detail


def test_missing_netlist_fails(copy):
    (copy / "spice" / "small_mirror.spice").unlink()
    results = verdicts(copy)
    assert results["centroid"].verdict == results["repeatable"].verdict == "FAIL"
    assert "small_mirror.spice is missing" in results["centroid"].detail


def test_garbled_netlist_line_fails(built):
    text = (built / "spice" / "small_mirror.spice").read_text().replace(" ng=2", " ng=two", 1)
    with pytest.raises(CheckError, match="unparsed netlist line"):
        invariants.netlist_devices(text, "small_mirror")


# netlist cross-check

def test_device_sharing_nets_outside_the_group_fails(tmp_path):
    assert run_build("--out", tmp_path, CASES / "ungrouped_sink.yaml").returncode == 0
    cell = load(CASES / "ungrouped_sink.yaml")
    problems = invariants.shared_nets(cell, (tmp_path / "spice" / "ungrouped_sink.spice").read_text())
    assert problems == ["diode, sink, spare share gate VBN and source VSS in no one matched group"]


# worst and least picked in either order

def finger(net, sides, x, width=1000, row=0):
    return Finger(net, sides, (x, 0, x + width, 2000), True, row, 0)


DIODE, SINK = ("VBN", ("VSS", "VBN")), ("VBN", ("VSS", "OUT"))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("members", [["diode", "sink"], ["sink", "diode"]])
def test_worst_offset_is_picked_in_either_order(variant, tmp_path, order, members):
    # the diode has twice the sink's area, so the group's centroid sits at (2 x 1000 + 4500) / 3 = 2166.7 nm
    path = variant("small_mirror", "order", matched={"mirror": members})
    assert run_build("--out", tmp_path / "build", path).returncode == 0
    cell = load(path)
    fingers = [finger(*DIODE, 0, width=2000), finger(*SINK, 4000)][::order]
    netlist = (tmp_path / "build" / "spice" / "order.spice").read_text()
    result = invariants.centroid(cell, Drawn(fingers, [[0, 1]], [], (0, 0, 5000, 2000)), netlist)
    assert "sink in mirror is 2333.3 nm off" in result.detail


@pytest.mark.parametrize("counts", [(1, 0), (0, 1)])
def test_fewest_dummies_are_picked_in_either_order(counts):
    cell = load(CASES / "small_mirror.yaml")
    dummy = ("VSS", ("VSS", "VSS"))
    middle = [finger(*DIODE, 2000), finger(*SINK, 4000)]
    fingers = [finger(*dummy, 0)] * counts[0] + middle + [finger(*dummy, 6000)] * counts[1]
    result = invariants.dummies(cell, Drawn(fingers, [list(range(len(fingers)))], [], (0, 0, 7000, 2000)))
    assert result.verdict == "FAIL" and ": 0 dummy fingers, 1 needed" in result.detail


def test_every_open_loop_is_reported():
    cell = load(CASES / "small_mirror.yaml")
    good = Loop("ptap", 1, 1, ("VSS",), ("VSS",), 4, 0, (0, 0, 10, 10), (1, 1, 9, 9))
    cut = Loop("ptap", 0, 0, ("VSS",), ("VSS",), 0, 0, (20, 0, 30, 10), (20, 0, 30, 10))
    for loops, number in (([good, cut], 1), ([cut, good], 0)):
        result = invariants.guard_ring(cell, Drawn([], [], loops, (0, 0, 30, 10)))
        assert result.verdict == "FAIL" and f"tap loop {number} is not one closed loop" in result.detail


# repeatability

def test_repeatable_passes_on_a_clean_build(built):
    assert invariants.repeatable(CASES / "small_mirror.yaml", built).verdict == "PASS"


def test_netlist_one_byte_off_fails(copy):
    netlist = copy / "spice" / "small_mirror.spice"
    netlist.write_bytes(netlist.read_bytes().replace(b"w=10u", b"w=10.0u", 1))
    result = invariants.repeatable(CASES / "small_mirror.yaml", copy)
    assert result.verdict == "FAIL" and "spice/small_mirror.spice differs" in result.detail


@pytest.mark.parametrize("first, second, problem", [
    ({"a": b"x"}, {"a": b"x"}, []),
    ({"a": b"x"}, {"a": b"y"}, ["a differs in here"]),
    ({"a": b"x"}, {"a": None}, ["a is missing in here"]),
    ({"a": None}, {"a": b"x"}, ["a is missing in here"]),
])
def test_differences(first, second, problem):
    assert invariants.differences(first, second, "here") == problem


def test_command_exit_codes(built):
    command = [sys.executable, "-m", "twinpump.invariants", "--build", str(built)]
    assert subprocess.run(command, cwd=ROOT, capture_output=True).returncode == 2
    passing = subprocess.run(command + [str(CASES / "small_mirror.yaml")], cwd=ROOT, capture_output=True, text=True)
    assert passing.returncode == 0 and passing.stdout.count(": PASS") == 4
    failing = subprocess.run(command + [str(CASES / "explicit_aabb.yaml")], cwd=ROOT, capture_output=True, text=True)
    assert failing.returncode == 1 and "explicit_aabb centroid: FAIL" in failing.stdout
