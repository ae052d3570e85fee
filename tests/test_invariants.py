import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, draw, run_build, run_magic
from twinpump import array, invariants, kit, netlist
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
    assert [results[name].verdict for name in invariants.INVARIANTS] == ["PASS"] * 5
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


def test_dummy_on_another_net_fails(built):
    # the build refuses a dummy net on VBN, so the record is changed after loading
    cell = replace(load(CASES / "small_mirror.yaml"), dummy_net="VBN")
    result = invariants.dummies(cell, invariants.read(built / "gds" / "small_mirror.gds", "small_mirror"))
    assert result.verdict == "FAIL" and "on VSS, not VBN" in result.detail


def draw_record(cell, out) -> Path:
    """GDS of a record that load() would refuse, drawn by the row code and Magic as make draws a cell."""
    out.mkdir(parents=True, exist_ok=True)
    script, gds = out / f"{cell.name}.tcl", out / f"{cell.name}.gds"
    script.write_text(netlist.magic(array.build(cell), script=str(script), gds=str(gds)))
    run_magic(script)
    return gds


@pytest.mark.parametrize("dummy_net, verdict", [("OUT", "FAIL"), ("VSS", "PASS")])
def test_drawn_dummy_that_can_conduct_fails(tmp_path, dummy_net, verdict):
    cell = replace(load(CASES / "small_mirror.yaml"), dummy_net=dummy_net)
    gds = draw_record(cell, tmp_path)
    result = invariants.dummies(cell, invariants.read(gds, cell.name))
    assert result.verdict == verdict
    if verdict == "FAIL":
        assert "row 0 start: the dummy at" in result.detail and "on OUT can conduct to VSS" in result.detail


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
    # the whole side less the corner gaps is bare
    length = (loop.hole[3] - loop.hole[1] - 2 * kit.RING_CORNER_GAP) / 1000
    assert ring.verdict == "FAIL" and f"{side} side has {length:.3f} um without a contact" in ring.detail


def side_contacts(layout, top, side):
    """Contact shapes of one side of the first ring, in order along it."""
    cont = top.shapes(layout.layer(*kit.GDS["cont"]))
    activ = kdb.Region(top.shapes(layout.layer(*kit.GDS["activ"]))).merged()
    ring = next(polygon for polygon in activ.each() if polygon.holes() == 1)
    outer, inner = ring.bbox(), kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    band = {"bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top)}[side]
    along = 0 if side in ("bottom", "top") else 1
    found = [shape for shape in cont.each() if band.contains(shape.bbox().center())]
    return sorted(found, key=lambda shape: (shape.bbox().left, shape.bbox().bottom)[along]), along


def widen(side, extra):
    """Take out the middle contact of a side and move the next one `extra` nm further along,
    which leaves a gap of one pitch plus one spacing plus `extra`."""
    def change(layout, top):
        contacts, along = side_contacts(layout, top, side)
        middle = len(contacts) // 2
        contacts[middle + 1].transform(kdb.Trans(extra, 0) if along == 0 else kdb.Trans(0, extra))
        top.shapes(layout.layer(*kit.GDS["cont"])).erase(contacts[middle])
    return change


def test_drawn_ring_contacts_sit_at_the_pitch_of_the_kit(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "small_mirror.gds"))
    for side in ("bottom", "right", "top", "left"):
        contacts, along = side_contacts(layout, layout.top_cell(), side)
        starts = [(shape.bbox().left, shape.bbox().bottom)[along] for shape in contacts]
        assert len(starts) > 4
        assert {second - first for first, second in zip(starts, starts[1:])} == {kit.RING_CONTACT_PITCH}


def test_ring_side_with_a_single_contact_fails(copy):
    gds = copy / "gds" / "small_mirror.gds"

    def thin(layout, top):
        contacts, _ = side_contacts(layout, top, "top")
        cont = top.shapes(layout.layer(*kit.GDS["cont"]))
        for shape in contacts[:len(contacts) // 2] + contacts[len(contacts) // 2 + 1:]:
            cont.erase(shape)
    edit(gds, thin)
    ring = verdicts(copy)["guard_ring"]
    assert ring.verdict == "FAIL" and "tap loop 0: top side has" in ring.detail


# a pitch of 340 nm with 180 nm between contacts: one contact out leaves 520 nm, and 680 nm is the limit
@pytest.mark.parametrize("extra, verdict, text", [
    (165, "FAIL", "top side has 0.685 um without a contact, over 0.680 um"),
    (155, "PASS", "widest contact gap 0.675 um (top side of tap loop 0), limit 0.680 um"),
    (160, "PASS", "widest contact gap 0.680 um (top side of tap loop 0)"),
])
def test_ring_gap_limit_is_twice_the_contact_pitch(copy, extra, verdict, text):
    gds = copy / "gds" / "small_mirror.gds"
    edit(gds, widen("top", extra))
    ring = verdicts(copy)["guard_ring"]
    assert ring.verdict == verdict and text in ring.detail


@pytest.mark.parametrize("wide", ["bottom", "top"])
@pytest.mark.parametrize("extra, verdict", [(165, "FAIL"), (155, "PASS")])
def test_widest_gap_is_picked_whichever_side_comes_first(copy, wide, extra, verdict):
    gds = copy / "gds" / "small_mirror.gds"
    narrow = {"bottom": "top", "top": "bottom"}[wide]
    edit(gds, widen(narrow, 0))
    edit(gds, widen(wide, extra))
    ring = verdicts(copy)["guard_ring"]
    gap = (kit.RING_CONTACT_PITCH + kit.CONT_SPACE + extra) / 1000
    assert ring.verdict == verdict
    if verdict == "FAIL":
        assert f"{wide} side has {gap:.3f} um without a contact" in ring.detail
        assert f"{narrow} side" not in ring.detail
    else:
        assert f"widest contact gap {gap:.3f} um ({wide} side of tap loop 0)" in ring.detail


@pytest.mark.parametrize("start, stop, spans, gap", [
    (0, 1000, [], 1000),
    (0, 1000, [(100, 260), (440, 600), (780, 940)], 180),
    (0, 1000, [(780, 940), (100, 260), (440, 600)], 180),
    (0, 1000, [(100, 260), (780, 940)], 520),
    (0, 1000, [(780, 940), (100, 260)], 520),
    (0, 1000, [(-300, -100), (1100, 1300), (400, 560)], 440),
    (0, 1000, [(0, 600), (500, 1000)], 0),
])
def test_widest_gap(start, stop, spans, gap):
    assert invariants.widest_gap(start, stop, spans) == gap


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


SIDES = (("bottom side", 180), ("right side", 180), ("top side", 180), ("left side", 180))


def test_every_open_loop_is_reported():
    cell = load(CASES / "small_mirror.yaml")
    good = Loop("ptap", 1, 1, ("VSS",), ("VSS",), SIDES, (0, 0, 10, 10), (1, 1, 9, 9))
    cut = Loop("ptap", 0, 0, ("VSS",), ("VSS",), (), (20, 0, 30, 10), (20, 0, 30, 10))
    for loops, number in (([good, cut], 1), ([cut, good], 0)):
        result = invariants.guard_ring(cell, Drawn([], [], loops, (0, 0, 30, 10)))
        assert result.verdict == "FAIL" and f"tap loop {number} is not one closed loop" in result.detail


@pytest.mark.parametrize("order", [1, -1])
def test_widest_gap_is_picked_over_two_rings(order):
    cell = load(CASES / "small_mirror.yaml")
    narrow = Loop("ptap", 1, 1, ("VSS",), ("VSS",), SIDES, (0, 0, 10, 10), (1, 1, 9, 9))
    wide = Loop("ptap", 1, 1, ("VSS",), ("VSS",), SIDES[:2] + (("top side", 600),) + SIDES[3:], (20, 0, 30, 10),
                (21, 1, 29, 9))
    loops = [narrow, wide][::order]
    result = invariants.guard_ring(cell, Drawn([], [], loops, (0, 0, 30, 10)))
    number = loops.index(wide)
    assert result.verdict == "PASS" and f"widest contact gap 0.600 um (top side of tap loop {number})" in result.detail


def test_ring_side_too_short_for_a_contact_fails():
    cell = load(CASES / "small_mirror.yaml")
    short = Loop("ptap", 1, 1, ("VSS",), ("VSS",), SIDES[:3] + (("left side", None),), (0, 0, 10, 10), (1, 1, 9, 9))
    result = invariants.guard_ring(cell, Drawn([], [], [short], (0, 0, 10, 10)))
    assert result.verdict == "FAIL" and "tap loop 0: left side too short to hold a contact" in result.detail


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
    assert passing.returncode == 0 and passing.stdout.count(": PASS") == 5
    failing = subprocess.run(command + [str(CASES / "explicit_aabb.yaml")], cwd=ROOT, capture_output=True, text=True)
    assert failing.returncode == 1 and "explicit_aabb centroid: FAIL" in failing.stdout


# ratio devices in composites

RATIO_CASES = ("ratio_undeclared", "ratio_declared", "ratio_stale", "ratio_beside")


@pytest.fixture(scope="module")
def composites(tmp_path_factory):
    out = tmp_path_factory.mktemp("composites") / "build"
    result = run_build("--out", out, CASES / "small_mirror.yaml", *(CASES / f"{case}.yaml" for case in RATIO_CASES))
    assert result.returncode == 0, result.stderr
    return out


def shared(case, out, folder=CASES):
    return invariants.shared_composite_nets(load(folder / f"{case}.yaml"), out)


def test_undeclared_device_on_a_groups_nets_fails(composites):
    result = shared("ratio_undeclared", composites)
    assert result.verdict == "FAIL"
    assert result.detail == ("tail (sg13_lv_nmos, gate IN, source VSS) shares gate and source with small_mirror.mirror"
                             " in mirror and is neither in it nor declared a ratio device to it")


def test_declared_ratio_device_passes_and_is_listed(composites):
    result = shared("ratio_declared", composites)
    assert result.verdict == "PASS"
    assert result.detail == ("1 matched group (small_mirror.mirror in mirror); left out of small_mirror.mirror in mirror:"
                             " tail (sg13_lv_nmos, gate IN, source VSS)")


def test_stale_ratio_device_fails(composites):
    result = shared("ratio_stale", composites)
    assert result.verdict == "FAIL"
    assert result.detail == ("ratio device load (sg13_lv_nmos, gate TAIL, source VSS) shares no gate and source"
                             " with small_mirror.mirror")


def test_undeclared_device_beside_a_group_fails(composites):
    result = shared("ratio_beside", composites)
    assert result.verdict == "FAIL"
    assert result.detail.startswith("spare (sg13_lv_nmos, gate VBN, source VSS) shares gate and source with"
                                    " small_mirror.mirror beside the cell")
    assert "tail" not in result.detail


# the tail of ratio_undeclared moved one net or one model at a time
@pytest.mark.parametrize("tail, verdict", [
    ({"d": "TAIL", "g": "IN", "s": "VSS"}, "FAIL"),
    # its labels swapped, it still has a diffusion on VSS
    ({"d": "VSS", "g": "IN", "s": "TAIL"}, "FAIL"),
    ({"d": "VSS", "g": "IN", "s": "VSS"}, "FAIL"),
    ({"d": "TAIL", "g": "IN", "s": "OUT"}, "PASS"),
    ({"d": "TAIL", "g": "OUT", "s": "VSS"}, "PASS"),
    ({"device": "sg13_lv_pmos", "d": "TAIL", "g": "IN", "s": "VSS"}, "PASS"),
])
def test_sharing_needs_the_model_the_gate_and_a_diffusion_on_the_source(variant, tmp_path, tail, verdict):
    device = {"device": "sg13_lv_nmos", "b": "VSS", "w": 2.0, "l": 0.5, "ng": 2, **tail}
    load_device = {"device": "sg13_lv_nmos", "d": "OUT", "g": "TAIL", "s": "VSS", "b": "VSS", "w": 2.0, "l": 0.5, "ng": 2}
    path = variant("ratio_undeclared", "moved", devices={"tail": device, "load": load_device})
    out = tmp_path / "build"
    assert run_build("--out", out, tmp_path / "small_mirror.yaml", path).returncode == 0
    result = invariants.shared_composite_nets(load(path), out)
    assert result.verdict == verdict, result.detail
    if verdict == "FAIL":
        assert result.detail.startswith("tail (sg13_lv_nmos, gate IN, source VSS) shares gate and source")


def test_second_array_on_the_same_nets_fails(variant, tmp_path):
    nets = {"VBN": "IN", "OUT": "OUT", "VSS": "VSS"}
    path = variant("ratio_declared", "two_arrays", instances={"first": {"cell": "small_mirror", "nets": nets},
                                                               "second": {"cell": "small_mirror", "nets": nets}})
    out = tmp_path / "build"
    assert run_build("--out", out, tmp_path / "small_mirror.yaml", path).returncode == 0
    result = invariants.shared_composite_nets(load(path), out)
    assert result.verdict == "FAIL"
    for device, group in (("second.diode", "in first"), ("second.sink", "in first"), ("first.diode", "in second")):
        assert f"{device} (sg13_lv_nmos, gate IN, source VSS) shares gate and source with small_mirror.mirror {group}" \
            in result.detail


@pytest.mark.parametrize("ratio, verdict", [
    (["bias.tail", "bias.spare"], "PASS"),
    (["bias.tail"], "FAIL"),
])
def test_devices_of_a_placed_composite_go_by_their_path(variant, tmp_path, ratio, verdict):
    (tmp_path / "ratio_beside.yaml").write_text((CASES / "ratio_beside.yaml").read_text())
    instances = {"bias": {"cell": "ratio_beside", "nets": {"IREF": "IREF", "VBN": "VBN", "VSS": "VSS"}},
                 "mirror": {"cell": "small_mirror", "nets": {"VBN": "VBN", "OUT": "OUT", "VSS": "VSS"}}}
    path = variant("ratio_declared", "outer", ports=["IREF", "VBN", "OUT", "VSS"], instances=instances, devices=None,
                   ratio={"small_mirror.mirror": ratio})
    out = tmp_path / "build"
    assert run_build("--out", out, tmp_path / "small_mirror.yaml", tmp_path / "ratio_beside.yaml", path).returncode == 0
    result = invariants.shared_composite_nets(load(path), out)
    assert result.verdict == verdict, result.detail
    if verdict == "PASS":
        assert result.detail.endswith("bias.tail (sg13_lv_nmos, gate VBN, source VSS),"
                                      " bias.spare (sg13_lv_nmos, gate VBN, source VSS)")
    else:
        assert result.detail.startswith("bias.spare (sg13_lv_nmos, gate VBN, source VSS) shares gate and source with"
                                        " small_mirror.mirror in mirror")


BIAS_RATIO = "mirror_n.sink: [tail, feed, vlp_sink, vhn_sink, vhn_tail, vhn_idle, vbn_decap]"


@pytest.mark.parametrize("listed, verdict", [
    (BIAS_RATIO, "PASS"),
    (BIAS_RATIO.replace(", vhn_idle", ""), "FAIL"),
])
def test_bias_beside_the_mirrors(tmp_path, listed, verdict):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    bias = cells / "cp_bias.yaml"
    text = bias.read_text()
    assert BIAS_RATIO in text
    bias.write_text(text.replace(BIAS_RATIO, listed))
    out = tmp_path / "build"
    assert run_build("--out", out, bias).returncode == 0
    result = invariants.shared_composite_nets(load(bias), out)
    assert result.verdict == verdict, result.detail
    if verdict == "PASS":
        assert "2 matched groups (mirror_n.sink beside the cell, mirror_p.source beside the cell)" in result.detail
        assert result.detail.count("(sg13_lv_nmos, gate VBN, source VSS)") == 7
        assert result.detail.endswith("left out of mirror_p.source beside the cell:"
                                      " vlp_source (sg13_lv_pmos, gate VBP, source VDD)")
    else:
        assert result.detail == ("vhn_idle (sg13_lv_nmos, gate VBN, source VSS) shares gate and source with"
                                 " mirror_n.sink beside the cell and is neither in it nor declared a ratio device to it")


def test_composite_reports_shared_nets_between_the_layout_and_repeatable(composites):
    # these composites are built without GDS, so their layout lines fail
    results = invariants.check(CASES / "ratio_declared.yaml", composites)
    assert [(result.invariant, result.verdict) for result in results] == [
        ("centroid", "FAIL"), ("dummies", "FAIL"), ("guard_ring", "FAIL"), ("wide_space", "FAIL"), ("shared_nets", "PASS"),
        ("repeatable", "PASS")]
    assert all("ratio_declared.gds is missing" in result.detail for result in results[:4])
    command = [sys.executable, "-m", "twinpump.invariants", "--build", str(composites), str(CASES / "ratio_undeclared.yaml")]
    failing = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert failing.returncode == 1 and "ratio_undeclared shared_nets: FAIL tail" in failing.stdout


@pytest.fixture
def composite_copy(composites, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(composites, out)
    return out


@pytest.mark.parametrize("change, message", [
    (lambda out: (out / "spice" / "small_mirror.spice").unlink(), "small_mirror.spice is missing"),
    (lambda out: (out / "spice" / "ratio_declared.spice").unlink(), "ratio_declared.spice is missing"),
    (lambda out: shutil.copy(CASES / "garbled_gds.txt", out / "spice" / "small_mirror.spice"),
     "holds no whole subcircuit small_mirror"),
])
def test_missing_or_garbled_netlist_fails_shared_nets(composite_copy, change, message):
    change(composite_copy)
    result = next(result for result in invariants.check(CASES / "ratio_declared.yaml", composite_copy)
                  if result.invariant == "shared_nets")
    assert result.verdict == "FAIL" and message in result.detail


@pytest.mark.parametrize("file, old, new, message", [
    ("small_mirror.spice", " ng=2", " ng=two", "unparsed netlist line"),
    ("small_mirror.spice", ".subckt small_mirror VBN OUT VSS", ".subckt small_mirror VBN VSS OUT",
     "has ports VBN VSS OUT, not those of its YAML"),
    ("small_mirror.spice", "Xdiode_0_0 VBN VBN VSS", "Xdiode_0_0 VBN VBN OUT", "is no device of its YAML"),
    ("ratio_declared.spice", "Xmirror IN OUT VSS small_mirror", "Xmirror IN OUT small_mirror",
     "Xmirror connects 2 nets to the 3 ports of small_mirror"),
    ("ratio_declared.spice", "Xtail TAIL IN VSS VSS", "Xtail TAIL IN VSS", "Xtail has 3 terminals, not 4"),
    # a netlist older than its YAML
    ("ratio_declared.spice", "Xtail TAIL IN VSS VSS", "Xtale TAIL IN VSS VSS", "ratio device tail is not in the built netlist"),
])
def test_netlist_that_does_not_fit_its_yaml_fails_shared_nets(composite_copy, file, old, new, message):
    netlist = composite_copy / "spice" / file
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    result = next(result for result in invariants.check(CASES / "ratio_declared.yaml", composite_copy)
                  if result.invariant == "shared_nets")
    assert result.verdict == "FAIL" and message in result.detail


# composites judged on their own GDS

PLACED = ("small_composite", "floorplan_rows")


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """small_mirror and the two composites that place it, built with their GDS."""
    out = tmp_path_factory.mktemp("placed") / "build"
    for case in ("small_mirror",) + PLACED:
        draw(CASES / f"{case}.yaml", out)
    return out


@pytest.fixture
def placed_copy(placed, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(placed, out)
    return out


def layout_verdicts(out, case="small_composite", folder=CASES):
    return {result.invariant: result for result in invariants.composite_layout(load(folder / f"{case}.yaml"), out)}


def plan_of(out, case="small_composite", folder=CASES):
    return invariants.composite_plan(load(folder / f"{case}.yaml"), out)


def first_matched(plan):
    """The first finger of the first member of the first matched group placed."""
    placement = next(placement for placement in plan.placed if placement.cell.matched)
    member = placement.cell.matched[0][1][0]
    return next(finger for finger in plan.fingers if (finger.part, finger.device) == (placement.name, member))


def move_gates(gds, boxes, shift):
    """Move the poly over each of `boxes` along x, which moves those fingers along their row."""
    def move(layout, top):
        poly = top.shapes(layout.layer(*kit.GDS["gatpoly"]))
        centres = [kdb.Box(*box).center() for box in boxes]
        moving = [shape for shape in poly.each() if any(shape.bbox().contains(centre) for centre in centres)]
        assert len(moving) == len(boxes)
        for shape in moving:
            shape.transform(kdb.Trans(shift, 0))
    edit(gds, move)


def remove_gate(gds, box):
    def remove(layout, top):
        poly = top.shapes(layout.layer(*kit.GDS["gatpoly"]))
        poly.erase(next(shape for shape in poly.each() if shape.bbox().contains(kdb.Box(*box).center())))
    edit(gds, remove)


@pytest.mark.parametrize("case", PLACED)
def test_placed_composites_pass(placed, case):
    plan = plan_of(placed, case)
    results = layout_verdicts(placed, case)
    assert [results[name].verdict for name in invariants.INVARIANTS[:3]] == ["PASS"] * 3
    assert "worst offset 0.0 nm (mirror.diode in mirror) over 1 matched group placed" in results["centroid"].detail
    assert f"all {len(plan.fingers)} fingers at exactly their boxes" in results["centroid"].detail
    rows = sum(len(placement.rows) for placement in plan.placed)
    assert f"over {rows} placed row" in results["dummies"].detail
    assert results["guard_ring"].detail.startswith(f"{len(plan.rings)} ring")


def test_plan_offsets_are_held_against_the_primitives_gds(placed_copy):
    # the primitive's own GDS one grid step off moves every finger that the plan expects of it
    own = sum(finger.part == "mirror" for finger in plan_of(placed_copy).fingers)

    def shift(layout, top):
        top.transform(kdb.Trans(kit.GRID, 0))
    edit(placed_copy / "gds" / "small_mirror.gds", shift)
    results = layout_verdicts(placed_copy)
    assert results["centroid"].verdict == "FAIL"
    assert f"{own} fingers at no box of the plan" in results["centroid"].detail
    assert f"{own} fingers of the plan not drawn at their box" in results["centroid"].detail
    assert results["dummies"].verdict == "FAIL" and "row 0 of mirror: none of its fingers is drawn" \
        in results["dummies"].detail


@pytest.mark.parametrize("shift", [kit.GRID, 2 * kit.GRID])
def test_moved_finger_fails_the_centroid(placed_copy, shift):
    moved = first_matched(plan_of(placed_copy))
    move_gates(placed_copy / "gds" / "small_composite.gds", [moved.box], shift)
    results = layout_verdicts(placed_copy)
    centroid = results["centroid"]
    assert centroid.verdict == "FAIL"
    assert "1 fingers at no box of the plan" in centroid.detail
    assert f"1 fingers of the plan not drawn at their box, the first {moved.part}.{moved.device}" in centroid.detail
    assert f"group mirror in {moved.part} is not judged" in centroid.detail
    assert results["dummies"].verdict == results["guard_ring"].verdict == "PASS"


def test_moved_finger_in_the_branch_fails_although_its_centroid_barely_moves(tmp_path):
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True)
    for gds in (ROOT / "build" / "gds").glob("*.gds"):
        shutil.copy(gds, out / "gds")
    folder = ROOT / "cells"
    plan = plan_of(out, "cp_branch", folder)
    moved = first_matched(plan)
    placement = next(placement for placement in plan.placed if placement.name == moved.part)
    members = dict(placement.cell.matched)[next(group for group, members in placement.cell.matched
                                                if moved.device in members)]

    # the group's centroids with the finger moved by two grid steps stay well under the limit
    def finger(expected):
        x0, y0, x1, y1 = expected.box
        if expected is moved:
            x0, x1 = x0 + 2 * kit.GRID, x1 + 2 * kit.GRID
        return Finger(expected.gate, expected.sides, (x0, y0, x1, y1), True, 0, 0)
    chosen = {member: [finger(expected) for expected in plan.fingers
                       if (expected.part, expected.device) == (moved.part, member)] for member in members}
    assert max(offset for _, offset in invariants.offsets(chosen)) < kit.GRID

    move_gates(out / "gds" / "cp_branch.gds", [moved.box], 2 * kit.GRID)
    centroid = layout_verdicts(out, "cp_branch", folder)["centroid"]
    assert centroid.verdict == "FAIL"
    assert f"1 fingers of the plan not drawn at their box, the first {moved.part}.{moved.device}" in centroid.detail


@pytest.mark.parametrize("shift, verdict, offset", [(10, "FAIL", "5.0 nm off"), (5, "PASS", "worst offset 2.5 nm")])
def test_composite_centroid_limit_is_one_grid_step(placed_copy, shift, verdict, offset):
    # the diode moved in the primitive's GDS and in the composite's alike still matches its box
    diode = [finger.box for finger in plan_of(placed_copy).fingers if (finger.part, finger.device) == ("mirror", "diode")]
    move_gates(placed_copy / "gds" / "small_composite.gds", diode, shift)
    own = placed_copy / "gds" / "small_mirror.gds"
    move_gates(own, [(box.left, box.bottom, box.right, box.top) for box in device_boxes(own, "diode")], shift)
    result = layout_verdicts(placed_copy)["centroid"]
    assert result.verdict == verdict and offset in result.detail


@pytest.mark.parametrize("end", ["start", "end"])
def test_placed_row_without_its_dummy_fails(placed_copy, end):
    plan = plan_of(placed_copy)
    row = plan.placed[0].rows[0]
    dummy = plan.fingers[row[0] if end == "start" else row[-1]]
    assert dummy.device == ""
    remove_gate(placed_copy / "gds" / "small_composite.gds", dummy.box)
    results = layout_verdicts(placed_copy)
    assert results["dummies"].verdict == "FAIL"
    assert f"row 0 of mirror {end}: 0 dummy fingers, 1 needed" in results["dummies"].detail
    assert results["centroid"].verdict == "FAIL" and "the first a dummy of mirror" in results["centroid"].detail


@pytest.mark.parametrize("case", PLACED)
def test_cut_composite_ring_fails(placed_copy, case):
    result = subprocess.run([sys.executable, str(CUT_RING), str(placed_copy / "gds" / f"{case}.gds")])
    assert result.returncode == 0
    ring = layout_verdicts(placed_copy, case)["guard_ring"]
    assert ring.verdict == "FAIL"
    assert "is not one closed loop (0 holes)" in ring.detail and "its Metal1 is not one closed loop" in ring.detail


STRAP_LAYERS = ("via1", "metal2", "via2", "metal3")


def test_ring_without_its_strap_fails(placed, tmp_path):
    plan = plan_of(placed, "floorplan_rows")
    assert len(plan.rings) > 1
    for kind, net, box in plan.rings:
        out = tmp_path / f"{box[0]}_{box[1]}"
        shutil.copytree(placed, out)
        left = kdb.Box(box[0], box[1], box[0] + kit.RING_WIDTH, box[3])

        def cut(layout, top):
            removed = 0
            for name in STRAP_LAYERS + ("via3",):
                shapes = top.shapes(layout.layer(*invariants.LAYERS[name]))
                for shape in [shape for shape in shapes.each() if left.contains(shape.bbox().center())]:
                    shapes.erase(shape)
                    removed += 1
            assert removed >= len(STRAP_LAYERS) + 1
        edit(out / "gds" / "floorplan_rows.gds", cut)
        results = layout_verdicts(out, "floorplan_rows")
        ring = results["guard_ring"]
        where = f"the {kind} ring on {net} at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) um"
        assert ring.verdict == "FAIL"
        assert f"{where}: Metal1 on an unlabelled net, not {net}" in ring.detail
        assert f"{where}: tap on an unlabelled net, not {net}" in ring.detail
        assert ring.detail.count("an unlabelled net") == 2


# a pitch of 340 nm with 180 nm between contacts: one contact out leaves 520 nm, and 680 nm is the limit
@pytest.mark.parametrize("extra, verdict, text", [
    (165, "FAIL", "top side has 0.685 um without a contact, over 0.680 um"),
    (160, "PASS", "widest contact gap 0.680 um (top side of the ptap ring on VSS"),
])
def test_composite_ring_gap_limit(placed_copy, extra, verdict, text):
    edit(placed_copy / "gds" / "small_composite.gds", widen("top", extra))
    ring = layout_verdicts(placed_copy)["guard_ring"]
    assert ring.verdict == verdict and text in ring.detail


def unknown_layer(layout, top):
    top.shapes(layout.layer(200, 0)).insert(kdb.Box(0, 0, 1000, 1000))


def unlabelled_port(layout, top):
    texts = top.shapes(layout.layer(*invariants.LAYERS["metal4_text"]))
    texts.erase(next(shape for shape in texts.each() if shape.text.string == "VSS"))


@pytest.mark.parametrize("change, message", [
    (lambda out: (out / "gds" / "small_composite.gds").unlink(), "small_composite.gds is missing"),
    (lambda out: (out / "gds" / "small_mirror.gds").unlink(), "small_mirror.gds is missing"),
    (lambda out: shutil.copy(CASES / "garbled_gds.txt", out / "gds" / "small_composite.gds"),
     "small_composite.gds is not a readable GDS"),
    (lambda out: shutil.copy(CASES / "garbled_gds.txt", out / "gds" / "small_mirror.gds"),
     "small_mirror.gds is not a readable GDS"),
    (lambda out: edit(out / "gds" / "small_composite.gds", unknown_layer),
     "has shapes on layer 200/0, which the checks neither read nor leave out"),
    (lambda out: edit(out / "gds" / "small_mirror.gds", unknown_layer), "small_mirror.gds has shapes on layer 200/0"),
    (lambda out: edit(out / "gds" / "small_composite.gds", unlabelled_port), "has no label for VSS"),
])
def test_missing_or_garbled_composite_input_fails(placed_copy, change, message):
    change(placed_copy)
    for result in invariants.composite_layout(load(CASES / "small_composite.yaml"), placed_copy):
        assert result.verdict == "FAIL" and message in result.detail


# composite lines on drawn records, each pick in either order

MIRROR = load(CASES / "small_mirror.yaml")
PORTS = ("IN", "OUT", "VSS")
UNITS = {"d": ("", "VSS", ("VSS", "VSS")), "a": ("diode", "VBN", ("VSS", "VBN")), "b": ("sink", "VBN", ("VSS", "OUT"))}
RING = ("ptap", "VSS", (-1000, -1000, 100000, 3000))


def at(x, units):
    """Units of small_mirror (d for a dummy, a for the diode, b for the sink) side by side from x."""
    return [(unit, x + 1000 * number) for number, unit in enumerate(units)]


def judged(placements, tiles=(), rings=(RING,), loops=(), drawn_nets=None, arrays=None):
    """A plan of small_mirror rows, each (part, units, nets), and of tile fingers, drawn exactly as planned
    except for the nets in `drawn_nets` (finger index: gate and sides) and the rings in `arrays`."""
    fingers, placed = [], []
    for part, units, nets in placements:
        row = []
        for unit, x in units:
            device, gate, sides = UNITS[unit]
            row.append(len(fingers))
            fingers.append(invariants.Expected(part, device, (x, 0, x + 1000, 2000), nets.get(gate, gate),
                                               tuple(nets.get(net, net) for net in sides), 0))
        placed.append(invariants.Placement(part, MIRROR, {net: nets.get(net, net) for net in MIRROR.nets}, [row]))
    rows = [placement.rows[0] for placement in placed]
    for tile in tiles:
        rows.append([len(fingers)])
        fingers.append(tile)
    plan = invariants.Plan(fingers, placed, list(rings), PORTS)

    drawn_nets, arrays = drawn_nets or {}, arrays or {}
    row_of = {index: number for number, row in enumerate(rows) for index in row}
    drawn = [Finger(*drawn_nets.get(index, (finger.gate, finger.sides)), finger.box, True, row_of[index],
                    arrays.get(index, 0)) for index, finger in enumerate(fingers)]
    drawn = Drawn(drawn, rows, list(loops), (0, 0, 1, 1), frozenset(PORTS))
    return plan, drawn, invariants.match(plan, drawn)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("far, verdict, text", [
    (1000, "FAIL", "second.diode in mirror is 250.0 nm off its group's centroid"),
    (10, "PASS", "worst offset 2.5 nm (second.diode in mirror) over 2 matched groups placed"),
])
def test_composite_worst_offset_is_picked_in_either_order(order, far, verdict, text):
    # second's last diode stands `far` nm further out than ABBA would put it, first is ABBA
    second = at(10000, "abb") + [("a", 13000 + far)]
    plan, drawn, matched = judged([("first", at(0, "abba"), {}), ("second", second, {})][::order])
    result = invariants.composite_centroid("cell", plan, drawn, matched)
    assert result.verdict == verdict and text in result.detail


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("second, verdict, text", [
    ("dabbdd", "PASS", "fewest dummy fingers at a row end 1 (start of row 0 of second)"),
    ("abbdd", "FAIL", "row 0 of second start: 0 dummy fingers, 1 needed"),
])
def test_composite_fewest_dummies_are_picked_in_either_order(order, second, verdict, text):
    placements = [("first", at(0, "ddabbadd"), {}), ("second", at(20000, second), {})][::order]
    result = invariants.composite_dummies("cell", *judged(placements))
    assert result.verdict == verdict and text in result.detail


def ring_loop(box, top_gap):
    x0, y0, x1, y1 = box
    sides = (("bottom side", 180), ("right side", 180), ("top side", top_gap), ("left side", 180))
    return Loop("ptap", 1, 1, ("VSS",), ("VSS",), sides, box, (x0 + 500, y0 + 500, x1 - 500, y1 - 500))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gap, verdict, text", [
    (600, "PASS", "widest contact gap 0.600 um (top side of the ptap ring on VSS at (20.000, 0.000) um)"),
    (685, "FAIL", "the ptap ring on VSS at (20.000, 0.000) um: top side has 0.685 um without a contact"),
])
def test_composite_widest_gap_is_picked_in_either_order(order, gap, verdict, text):
    narrow, wide = (0, 0, 10000, 10000), (20000, 0, 30000, 10000)
    rings = [("ptap", "VSS", narrow), ("ptap", "VSS", wide)][::order]
    loops = [ring_loop(narrow, 180), ring_loop(wide, gap)][::order]
    result = invariants.composite_rings("cell", *judged([], rings=rings, loops=loops))
    assert result.verdict == verdict and text in result.detail
    assert "(0.000, 0.000)" not in result.detail


def test_finger_in_another_groups_ring_fails():
    own, other = (-1000, -1000, 10000, 3000), (20000, -1000, 30000, 3000)
    rings = [("ptap", "VSS", own), ("ptap", "VSS", other)]
    loops = [ring_loop(own, 180), ring_loop(other, 180)]
    placements = [("first", at(0, "dabbad"), {})]
    assert invariants.composite_rings("cell", *judged(placements, rings=rings, loops=loops)).verdict == "PASS"
    result = invariants.composite_rings("cell", *judged(placements, rings=rings, loops=loops, arrays={2: 1}))
    assert result.verdict == "FAIL"
    assert "1 fingers lie in a ring other than their own group's, the first first.sink at (2.500, 1.000) um" \
        in result.detail


def tile(name, x, gate, sides):
    return invariants.Expected(name, name, (x, 10000, x + 1000, 12000), gate, sides, 0)


TILES = (tile("left", 0, "G", ("VSS", "A")), tile("right", 5000, "H", ("VSS", "B")))


@pytest.mark.parametrize("drawn_nets, verdict, text", [
    ({0: ("$1", ("VSS", "$3")), 1: ("$2", ("VSS", "$4"))}, "PASS", "all 2 fingers at exactly their boxes"),
    ({0: ("$1", ("VSS", "$3")), 1: ("$1", ("VSS", "$4"))}, "FAIL", "with its gate on one net joining G, H, not G"),
    ({0: ("$1", ("VSS", "$3")), 1: ("$2", ("VSS", "$3"))}, "FAIL", "on one net joining A, B, not A"),
    ({0: ("$1", ("$5", "$3")), 1: ("$2", ("VSS", "$4"))}, "FAIL",
     "with its left or lower diffusion on a piece of VSS that no VSS label reaches, not VSS"),
    ({0: ("OUT", ("VSS", "$3")), 1: ("$2", ("VSS", "$4"))}, "FAIL", "with its gate on OUT, not G"),
])
def test_fingers_must_sit_on_their_devices_nets(drawn_nets, verdict, text):
    result = invariants.composite_centroid("cell", *judged([], tiles=TILES, drawn_nets=drawn_nets))
    assert result.verdict == verdict and text in result.detail


def test_net_in_two_pieces_fails():
    tiles = (tile("left", 0, "G", ("VSS", "A")), tile("right", 5000, "G", ("VSS", "B")))
    result = invariants.composite_centroid("cell", *judged([], tiles=tiles, drawn_nets={
        0: ("$1", ("VSS", "$3")), 1: ("$2", ("VSS", "$4"))}))
    assert result.verdict == "FAIL" and "2 fingers off their device's nets" in result.detail
    assert "with its gate on one of 2 pieces of G, not G" in result.detail


# the pair's tail is no port, so the device fingers name it; a dummy names nothing
@pytest.mark.parametrize("dummy_gate, verdict", [("$1", "PASS"), ("$2", "FAIL")])
def test_dummy_cannot_name_its_own_net(dummy_gate, verdict):
    drawn_nets = {0: (dummy_gate, ("$1", "$1")), 5: (dummy_gate, ("$1", "$1")),
                  1: ("VBN", ("$1", "VBN")), 2: ("VBN", ("$1", "OUT")), 3: ("VBN", ("$1", "OUT")),
                  4: ("VBN", ("$1", "VBN"))}
    placements = [("pair", at(0, "dabbad"), {"VSS": "TAIL"})]
    result = invariants.composite_dummies("cell", *judged(placements, drawn_nets=drawn_nets))
    assert result.verdict == verdict
    if verdict == "FAIL":
        assert "row 0 of pair start: dummy gate at (0.500, 1.000) um on an unlabelled net, not TAIL" in result.detail
