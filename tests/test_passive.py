import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from twinpump import extblock, kit, passive
from twinpump.records import Loose
from twinpump.tile import TileError


def zero(w=500, l=11500):
    return Loose("zero", "rppd", ("VLA", "VLZ", "VSS"), w, l, 1)


def miller(w, l):
    return Loose("miller", "cap_cmim", ("VBP", "MID"), w, l, 1)


def only(layout, layer):
    rects = [rect for rect in layout.rects if rect.layer == layer]
    assert len(rects) == 1, rects
    return rects[0]


@pytest.mark.parametrize("width", [0, 6000])
def test_resistor_body_bars_and_extblock(width):
    tile = passive.resistor(zero(), width)
    assert tile.width == max(width, tile.layout.bbox()[2])
    assert tile.polarity == ""
    x0, y0, x1, y1 = tile.layout.bbox()
    assert x0 >= 0 and y0 >= 0 and x1 <= tile.width and y1 <= tile.height

    body = only(tile.layout, "pres")
    assert (body.x1 - body.x0, body.y1 - body.y0) == (500, 11500)

    assert [bar.net for bar in tile.bars] == ["VLA", "VLZ"]
    metal2 = [rect for rect in tile.layout.rects if rect.layer == "m2"]
    for bar in tile.bars:
        assert bar.y1 - bar.y0 >= kit.BUS
        assert any((rect.x0, rect.y0, rect.x1, rect.y1) == (0, bar.y0, tile.width, bar.y1) for rect in metal2)
    plus, minus = tile.bars
    assert plus.y1 < body.y0 and minus.y0 > body.y1

    # EXTBlock covers the whole poly, body and heads, with Rppd.d to spare
    poly = only(tile.layout, "poly")
    grow = kit.EXTBLOCK_OVER_POLY
    assert tile.extblock == [(poly.x0 - grow, poly.y0 - grow, poly.x1 + grow, poly.y1 + grow)]
    for box in tile.extblock:
        assert box[0] >= 0 and box[1] >= 0 and box[2] <= tile.width and box[3] <= tile.height


def test_resistor_contacts_stay_off_the_body():
    tile = passive.resistor(zero(w=2000))
    body = only(tile.layout, "pres")
    contacts = [rect for rect in tile.layout.rects if rect.layer == "pc"]
    assert len(contacts) == 2 * 6
    for contact in contacts:
        gap = body.y0 - contact.y1 if contact.y1 <= body.y0 else contact.y0 - body.y1
        assert gap == kit.RPPD_CONT_TO_BODY


@pytest.mark.parametrize("w, l", [(10000, 10000), (20000, 20000), (20000, 5000), (1140, 1150)])
def test_capacitor_plate_and_boxes(w, l):
    cap = passive.capacitor(miller(w, l))
    mim = only(cap.layout, "mimcap")
    assert (mim.x1 - mim.x0, mim.y1 - mim.y0) == (w, l)
    assert cap.layout.bbox() == (0, 0, cap.width, cap.height)

    minus, plus = cap.minus, cap.plus
    assert minus[2] <= plus[0] or plus[2] <= minus[0] or minus[3] <= plus[1] or plus[3] <= minus[1]
    for box in (minus, plus):
        assert 0 <= box[0] < box[2] <= cap.width and 0 <= box[1] < box[3] <= cap.height
        assert passive.via4_array(box)
    assert minus[0] - mim.x1 >= kit.VIA4_TO_MIM


def test_via4_array_keeps_enclosure_and_pitch():
    box = (0, 0, 1500, 1500)
    cuts = passive.via4_array(box)
    border = (kit.VIA4_REGION - kit.VIA4) // 2
    for cut in cuts:
        assert cut.layer == "via4"
        assert cut.x0 + border - box[0] >= kit.VIA4_END and box[2] - cut.x1 + border >= kit.VIA4_END
        assert cut.y0 + border - box[1] >= kit.VIA4_END and box[3] - cut.y1 + border >= kit.VIA4_END
    xs = sorted({cut.x0 for cut in cuts})
    ys = sorted({cut.y0 for cut in cuts})
    assert all(b - a - kit.VIA4 >= kit.VIA4_SPACE for a, b in zip(xs, xs[1:]))
    assert all(b - a - kit.VIA4 >= kit.VIA4_ARRAY_SPACE for a, b in zip(ys, ys[1:]))
    with pytest.raises(ValueError):
        passive.via4_array((0, 0, 250, 1000))


@pytest.mark.parametrize("make, message", [
    (lambda: passive.resistor(zero(w=300)), "under the 500 nm minimum"),
    (lambda: passive.resistor(zero(l=11502)), "off the 5 nm grid"),
    (lambda: passive.resistor(miller(10000, 10000)), "is no rppd"),
    (lambda: passive.capacitor(miller(1000, 10000)), "under the 1140 nm minimum"),
    (lambda: passive.capacitor(miller(1140, 1140)), "under the 1.3 um2 minimum"),
    (lambda: passive.capacitor(zero()), "is no cap_cmim"),
])
def test_garbled_device_raises(make, message):
    with pytest.raises(TileError, match=message):
        make()


@pytest.fixture
def small_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("res_test")
    cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 2000))
    path = tmp_path / "res_test.gds"
    layout.write(str(path))
    return path


def extblock_boxes(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(cell).shapes(layout.layer(*extblock.LAYER))
    return [shape.box for shape in shapes.each()]


def test_extblock_adds_boxes(small_gds, tmp_path):
    out = tmp_path / "out.gds"
    extblock.add(small_gds, out, "res_test", [(-180, -180, 680, 2180)])
    assert extblock_boxes(out, "res_test") == [db.Box(-180, -180, 680, 2180)]


@pytest.mark.parametrize("name, cell, box, message", [
    ("missing.gds", "res_test", (0, 0, 10, 10), "no such file"),
    ("res_test.gds", "other", (0, 0, 10, 10), "no cell other"),
    ("res_test.gds", "res_test", (0, 0, 12, 10), "off the 5 nm grid"),
    ("garbled.gds", "res_test", (0, 0, 10, 10), "unreadable"),
])
def test_extblock_refuses(small_gds, tmp_path, name, cell, box, message):
    (tmp_path / "garbled.gds").write_text("not a GDS file\n")
    out = tmp_path / "out.gds"
    with pytest.raises(extblock.ExtblockError, match=message):
        extblock.add(tmp_path / name, out, cell, [box])
    assert not out.exists()

    result = subprocess.run([sys.executable, "-m", "twinpump.extblock", str(tmp_path / name), str(out), cell,
                             ",".join(map(str, box))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1 and message in result.stderr
