"""Passive devices of a composite: an upright rppd tile, and a cap_cmim in a box of its own."""

from dataclasses import dataclass

from . import kit
from .geometry import Layout, Rect
from .records import Loose
from .tile import Bar, Tile, TileError

RESISTOR_MIN_W = 500        # Rppd.a
RESISTOR_MIN_L = 500        # Rppd.e

# beside the plate: the island and the TopMetal1 over it, and the bottom plate's tab below them
COLUMN = kit.M5_SPACE + kit.TOPVIA1_REGION + kit.TM1_OVER_TOPVIA1 - (kit.TOPVIA1_REGION - kit.TOPVIA1) // 2
TAB_MIN = 700

# Two boxes of the same orientation side by side keep TM1.b between the strip on the right of one and
# the TopMetal1 over the MIM of the other, which starts M5_OVER_MIM inside it.
MIM_SPACE = max(kit.TM1_SPACE - kit.M5_OVER_MIM, kit.M5_WIDE_SPACE)


@dataclass
class Capacitor:
    name: str
    layout: Layout
    width: int
    height: int
    minus: tuple[int, int, int, int]
    plus: tuple[int, int, int, int]


def _checked(device: Loose, model: str, least_w: int, least_l: int):
    if device.model != model:
        raise TileError(f"{device.name}: {device.model} is no {model}")
    for value, what, least in ((device.w, "w", least_w), (device.l, "l", least_l)):
        if isinstance(value, bool) or not isinstance(value, int) or value % kit.GRID:
            raise TileError(f"{device.name}: {what} {value!r} nm is off the {kit.GRID} nm grid")
        if value < least:
            raise TileError(f"{device.name}: {what} {value} nm is under the {least} nm minimum of {model}")


def resistor(device: Loose, width: int = 0) -> Tile:
    """An upright rppd of `device`; bars stretched to max(own width, width)."""
    _checked(device, "rppd", RESISTOR_MIN_W, RESISTOR_MIN_L)
    if len(device.terminals) != 3:
        raise TileError(f"{device.name}: an rppd has three terminals (plus, minus, bulk),"
                        f" not {len(device.terminals)}")
    if not isinstance(width, int) or width < 0 or width % kit.GRID:
        raise TileError(f"{device.name}: a tile cannot be {width!r} nm wide")
    plus, minus, _ = device.terminals
    w, l = device.w, device.l
    margin = kit.RPPD_MARGIN

    own = w + 2 * margin
    total = max(own, width)
    dx = (total - own) // 2 // kit.GRID * kit.GRID
    x0, x1 = dx + margin, dx + margin + w

    # vertical plan: head, body, head
    head = kit.POLY_OVER_CONT + kit.CONT + kit.RPPD_CONT_TO_BODY
    body_y0 = margin + head
    body_y1 = body_y0 + l
    height = body_y1 + head + margin
    bottom_contact = margin + kit.POLY_OVER_CONT + kit.CONT // 2
    top_contact = height - bottom_contact

    layout = Layout()
    layout.add("poly", x0, margin, x1, height - margin)
    layout.add("pres", x0, body_y0, x1, body_y1)

    # contacts across each head at the closest pitch, centred
    pitch = kit.CONT + kit.CONT_SPACE
    count = (w - 2 * kit.POLY_OVER_CONT + kit.CONT_SPACE) // pitch
    first = x0 + (w - (count - 1) * pitch - kit.CONT) // 2 // kit.GRID * kit.GRID
    contacts = [first + number * pitch for number in range(count)]

    # Each contact row sits under a Metal1 pad with Via1s to its bar. Via1 keeps V1.b, so it does not
    # follow the contact pitch.
    bars = []
    for net, middle in ((plus, bottom_contact), (minus, top_contact)):
        for left in contacts:
            layout.add("pc", left, middle - kit.CONT // 2, left + kit.CONT, middle + kit.CONT // 2)
        grow = kit.M1_OVER_RES_CONT
        pad_x0, pad_x1 = contacts[0] - grow, contacts[-1] + kit.CONT + grow
        layout.add("m1", pad_x0, middle - kit.CONT // 2 - grow, pad_x1, middle + kit.CONT // 2 + grow)
        via_pitch = kit.VIA + kit.VIA1_SPACE
        vias = (pad_x1 - pad_x0 - 2 * kit.VIA_END - kit.VIA + via_pitch) // via_pitch
        start = pad_x0 + (pad_x1 - pad_x0 - (vias - 1) * via_pitch - kit.VIA) // 2 // kit.GRID * kit.GRID
        for number in range(vias):
            left = start + number * via_pitch
            layout.add("via1", left, middle - kit.VIA // 2, left + kit.VIA, middle + kit.VIA // 2)
        bar = Bar(net, middle - kit.BUS // 2, middle + kit.BUS // 2)
        layout.add("m2", 0, bar.y0, total, bar.y1)
        bars.append(bar)

    grow = kit.EXTBLOCK_OVER_POLY
    extblock = [(x0 - grow, margin - grow, x1 + grow, height - margin + grow)]
    return Tile(name=device.name, layout=layout, width=total, height=height, bars=bars, polarity="",
                extblock=extblock)


def capacitor(device: Loose) -> Capacitor:
    """A cap_cmim of `device`, w along x and l along y, in a box with its origin at the lower left."""
    _checked(device, "cap_cmim", kit.MIM_MIN, kit.MIM_MIN)
    if len(device.terminals) != 2:
        raise TileError(f"{device.name}: a cap_cmim has two terminals (plus, minus), not {len(device.terminals)}")
    w, l = device.w, device.l
    if w * l < kit.MIM_MIN_AREA:
        raise TileError(f"{device.name}: {w} x {l} nm is under the {kit.MIM_MIN_AREA / 1e6} um2 minimum"
                        " of cap_cmim")
    enclosure = kit.M5_OVER_MIM

    # TopMetal1 covers the MIM, and a small one by TM1.a all round. The tab of the bottom plate below
    # the island is TAB_MIN tall at least; a short MIM gets a deeper plate at the bottom to make room.
    strip = kit.TM1_WIDTH
    grow_x = -(-max(0, strip - w) // 2 // kit.GRID) * kit.GRID
    grow_y = -(-max(0, strip - l) // 2 // kit.GRID) * kit.GRID
    tab = l + grow_y + enclosure - strip - kit.M5_SPACE
    lift = max(0, TAB_MIN - tab)
    mim = (enclosure, enclosure + lift, enclosure + w, enclosure + lift + l)
    plate = (0, 0, w + 2 * enclosure, mim[3] + enclosure)
    width = plate[2] + COLUMN
    height = plate[3]
    top = (mim[0] - grow_x, mim[1] - grow_y, mim[2] + grow_x, mim[3] + grow_y)

    layout = Layout()
    layout.add("m5", *plate)
    layout.add("mimcap", *mim)
    layout.add("mimcc", *mim)
    layout.add("m6", *top)

    # Top plate: a TopMetal1 strip level with its top, out to TopVia1 on the island. The strip must
    # not start below the MIM's corner, where MIM.e finds TopMetal1 touching the MIM.
    strip_y0 = top[3] - strip
    layout.add("m6", top[2], strip_y0, width, top[3])
    island = (plate[2] + kit.M5_SPACE, strip_y0, width, height)
    layout.add("m5", *island)
    via_x0 = island[0]
    via_y0 = (strip_y0 + top[3] - kit.TOPVIA1_REGION) // 2 // kit.GRID * kit.GRID
    layout.add("via5", via_x0, via_y0, via_x0 + kit.TOPVIA1_REGION, via_y0 + kit.TOPVIA1_REGION)

    # bottom plate's tab, where Via4 keeps VIA4_TO_MIM from the MIM
    tab_y1 = island[1] - kit.M5_SPACE
    layout.add("m5", plate[2], 0, width, tab_y1)
    minus = (mim[2] + kit.VIA4_TO_MIM, 0, width, tab_y1)
    return Capacitor(name=device.name, layout=layout, width=width, height=height, minus=minus, plus=island)


def via4_array(box: tuple[int, int, int, int]) -> list[Rect]:
    """Magic via4 regions, one cut each, filling the Metal4/Metal5 overlap `box` with VIA4_END all round."""
    x0, y0, x1, y1 = box
    inset = kit.VIA4_END - (kit.VIA4_REGION - kit.VIA4) // 2
    region = kit.VIA4_REGION
    pitch_x = kit.VIA4 + kit.VIA4_SPACE
    pitch_y = kit.VIA4 + kit.VIA4_ARRAY_SPACE
    columns = (x1 - x0 - 2 * inset - region + pitch_x) // pitch_x
    rows = (y1 - y0 - 2 * inset - region + pitch_y) // pitch_y
    if columns < 1 or rows < 1:
        raise ValueError(f"no Via4 fits in {box}")
    left = x0 + (x1 - x0 - (columns - 1) * pitch_x - region) // 2 // kit.GRID * kit.GRID
    bottom = y0 + (y1 - y0 - (rows - 1) * pitch_y - region) // 2 // kit.GRID * kit.GRID
    return [Rect("via4", left + column * pitch_x, bottom + row * pitch_y,
                 left + column * pitch_x + region, bottom + row * pitch_y + region)
            for row in range(rows) for column in range(columns)]
