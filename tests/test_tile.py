from dataclasses import replace

import pytest

from twinpump import kit, tile
from twinpump.records import Loose, Stage, load, stage_plan

from conftest import ROOT

COMPOSITES = ("cp_bias", "cp_drive", "cp_branch")
DEVICES = [device for name in COMPOSITES for device in load(ROOT / "cells" / f"{name}.yaml").devices
           if device.model in kit.DEVICES]
ALLOWED = {"ndiff", "pdiff", "nfet", "pfet", "poly", "ndc", "pdc", "pc", "m1", "via1", "m2"}


STAGES = [stage for name in COMPOSITES for stage in load(ROOT / "cells" / f"{name}.yaml").stages]


def by_name(name: str) -> Loose:
    return next(device for device in DEVICES if device.name == name)


@pytest.fixture(params=DEVICES, ids=lambda device: device.name)
def built(request):
    return request.param, tile.mos(request.param)


def test_every_device_builds(built):
    device, drawn = built
    kind = kit.DEVICES[device.model]
    assert drawn.name == device.name
    assert drawn.polarity == kind.polarity
    assert {rect.layer for rect in drawn.layout.rects} <= ALLOWED


def test_one_bar_for_each_terminal_net(built):
    device, drawn = built
    drain, gate, source, _ = device.terminals
    assert sorted(bar.net for bar in drawn.bars) == sorted({drain, gate, source})


def test_bars_span_the_tile(built):
    _, drawn = built
    metal = {(rect.y0, rect.y1) for rect in drawn.layout.rects
             if rect.layer == "m2" and rect.x0 == 0 and rect.x1 == drawn.width}
    for bar in drawn.bars:
        assert bar.y1 - bar.y0 >= kit.BUS
        assert (bar.y0, bar.y1) in metal
    ordered = sorted(drawn.bars, key=lambda bar: bar.y0)
    for low, high in zip(ordered, ordered[1:]):
        assert high.y0 - low.y1 >= kit.WIDE_M2_SPACE


def test_shapes_stay_inside_the_box(built):
    _, drawn = built
    x0, y0, x1, y1 = drawn.layout.bbox()
    assert x0 >= 0 and y0 >= 0 and x1 <= drawn.width and y1 <= drawn.height
    assert (x0, x1) == (0, drawn.width)


def test_gate_area_is_w_times_l(built):
    device, drawn = built
    gates = [rect for rect in drawn.layout.rects if rect.layer in ("nfet", "pfet")]
    assert len(gates) == device.ng
    area = sum((rect.x1 - rect.x0) * (rect.y1 - rect.y0) for rect in gates)
    assert area == pytest.approx(device.w * device.l, rel=1e-3)
    assert all(rect.x1 - rect.x0 == device.l for rect in gates)


@pytest.mark.parametrize("name", ["vlp_switch", "vhn_switch"])
def test_narrow_fingers_widen_under_their_contacts(name):
    device = by_name(name)
    drawn = tile.mos(device)
    kind = kit.DEVICES[device.model]
    gate, = [rect for rect in drawn.layout.rects if rect.layer == kind.transistor]
    assert gate.y1 - gate.y0 == device.w
    for contact in (rect for rect in drawn.layout.rects if rect.layer == kind.diffusion_contact):
        assert contact.y1 - contact.y0 >= kit.CONT
        under = [rect for rect in drawn.layout.rects if rect.layer == kind.diffusion
                 and rect.x0 <= contact.x0 and contact.x1 <= rect.x1]
        assert min(contact.y0 - rect.y0 for rect in under) >= kit.CONT_IN_DIFF
        assert max(rect.y1 - contact.y1 for rect in under) >= kit.CONT_IN_DIFF


@pytest.mark.parametrize("name", ["true_p", "vlp_switch", "load_diode", "vhn_pass"])
def test_pmos_outer_diffusion_runs_the_full_height(name):
    # so that Magic's pSD of tiles stacked TILE_SPACE apart merges with no small hole (pSD.l)
    drawn = tile.mos(by_name(name))
    full = [rect for rect in drawn.layout.rects
            if rect.layer == "pdiff" and (rect.y0, rect.y1) == (0, drawn.height)]
    assert {rect.x0 for rect in full} >= {0} and {rect.x1 for rect in full} >= {drawn.width}


@pytest.mark.parametrize("name", ["diode", "vbn_decap", "vlp_switch"])
def test_a_shared_net_has_one_bar(name):
    device = by_name(name)
    assert len(tile.mos(device).bars) == len(set(device.terminals[:3])) == 2


def test_a_wider_tile_stretches_its_bars():
    device = by_name("true_p")
    own = tile.mos(device)
    wide = tile.mos(device, own.width + 1000)
    assert wide.width == own.width + 1000
    assert wide.height == own.height
    assert [(bar.net, bar.y0, bar.y1) for bar in wide.bars] == [(bar.net, bar.y0, bar.y1) for bar in own.bars]
    bars = [rect for rect in wide.layout.rects if rect.layer == "m2"]
    assert len(bars) == len(wide.bars)
    assert all((rect.x0, rect.x1) == (0, wide.width) for rect in bars)
    x0, _, x1, _ = wide.layout.bbox(layers={"pdiff"})
    assert (x0, wide.width - x1) == (500, 500)
    # a narrower request leaves the tile as it is
    assert tile.mos(device, own.width - 100).width == own.width


@pytest.mark.parametrize("changes, message", [
    ({"ng": 0}, "ng must be a whole number"),
    ({"w": 280, "ng": 2}, "under the 150 nm minimum"),
    ({"w": 2005, "ng": 2}, "off the 5 nm grid"),
    ({"l": 100}, "under the 130 nm minimum"),
    ({"model": "sg13_hv_nmos"}, "no MOS model"),
    ({"model": "rppd"}, "no MOS model"),
    ({"terminals": ("D", "G", "S")}, "four terminals"),
])
def test_a_garbled_device_is_refused(changes, message):
    with pytest.raises(tile.TileError, match=message):
        tile.mos(replace(by_name("latch_tn"), **changes))


@pytest.fixture(params=STAGES, ids=lambda stage: stage.name)
def staged(request):
    return request.param, tile.stage(request.param)


def test_every_stage_builds_its_fingers_in_plan_order(staged):
    part, drawn = staged
    kind = kit.DEVICES[part.model]
    assert drawn.name == part.name and drawn.polarity == kind.polarity
    assert {rect.layer for rect in drawn.layout.rects} <= ALLOWED
    gates = sorted((rect for rect in drawn.layout.rects if rect.layer == kind.transistor), key=lambda rect: rect.x0)
    _, fingers = stage_plan(part.devices)
    assert len(gates) == len(fingers) == sum(device.ng for device in part.devices)
    area = sum((rect.x1 - rect.x0) * (rect.y1 - rect.y0) for rect in gates)
    assert area == pytest.approx(sum(device.w * device.l for device in part.devices), rel=1e-3)
    # one diffusion between neighbours, so every finger pitch is the same
    pitches = {high.x0 - low.x0 for low, high in zip(gates, gates[1:])}
    assert pitches == {part.devices[0].l + kit.SD_WIDTH}


def test_a_stage_has_one_bar_for_each_net(staged):
    part, drawn = staged
    nets = {net for device in part.devices for net in device.terminals[:3]}
    assert sorted(bar.net for bar in drawn.bars) == sorted(nets)
    ordered = sorted(drawn.bars, key=lambda bar: bar.y0)
    for low, high in zip(ordered, ordered[1:]):
        assert high.y0 - low.y1 >= kit.WIDE_M2_SPACE
    x0, y0, x1, y1 = drawn.layout.bbox()
    assert (x0, y0) == (0, 0) and x1 == drawn.width and y1 <= drawn.height


def test_a_pmos_stage_runs_its_end_diffusions_the_full_height():
    part = next(stage for stage in STAGES if stage.model == "sg13_lv_pmos")
    drawn = tile.stage(part)
    full = [rect for rect in drawn.layout.rects if rect.layer == "pdiff" and (rect.y0, rect.y1) == (0, drawn.height)]
    assert {rect.x0 for rect in full} >= {0} and {rect.x1 for rect in full} >= {drawn.width}


def test_a_wider_stage_stretches_its_bars():
    part = STAGES[0]
    own = tile.stage(part)
    wide = tile.stage(part, own.width + 1000)
    assert (wide.width, wide.height) == (own.width + 1000, own.height)
    assert all((rect.x0, rect.x1) == (0, wide.width) for rect in wide.layout.rects if rect.layer == "m2")


def narrow_pair(finger: int) -> Stage:
    first = Loose("a", "sg13_lv_nmos", ("X", "G", "S", "VSS"), 2 * finger, 130, 2)
    second = Loose("b", "sg13_lv_nmos", ("Y", "H", "S", "VSS"), finger, 130, 1)
    return Stage("pair", (first, second))


def test_stage_fingers_just_wide_enough_for_three_bars():
    # three bars of 400 nm with two 240 nm spaces, 135 nm in from each end of the fingers
    tile.stage(narrow_pair(1950))
    with pytest.raises(tile.TileError, match="need to be at least 1.950 um"):
        tile.stage(narrow_pair(1945))


def test_a_stage_with_three_gate_nets_is_refused():
    devices = tuple(Loose(name, "sg13_lv_nmos", ("X", gate, "S", "VSS"), 4000, 130, 2)
                    for name, gate in (("a", "G"), ("b", "H"), ("c", "K")))
    with pytest.raises(tile.TileError, match="3 gate nets"):
        tile.stage(Stage("three", devices))
