"""Guard ring: a closed loop of contacted tap diffusion under a closed Metal1 loop."""

from dataclasses import dataclass

from . import kit
from .geometry import Layout


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    inner: tuple[int, int, int, int]
    outer: tuple[int, int, int, int]
    metal: tuple[int, int, int, int]     # outer edge of the Metal1 loop

    @property
    def metal_centres(self) -> tuple[int, int, int, int]:
        """x of the left and right sides and y of the bottom and top sides, along the metal's middle."""
        inset = kit.RING_WIDTH // 2
        x0, y0, x1, y1 = self.outer
        return x0 + inset, x1 - inset, y0 + inset, y1 - inset


def draw(kind: str, net: str, content: tuple[int, int, int, int]) -> tuple[Layout, Ring]:
    """A ring of `kind` (ptap or ntap) around the box `content`, kept RING_CLEARANCE away from it."""
    spec = kit.RINGS[kind]
    clearance, width = kit.RING_CLEARANCE, kit.RING_WIDTH
    x0, y0 = content[0] - clearance, content[1] - clearance
    x1, y1 = content[2] + clearance, content[3] + clearance
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    layout = Layout()

    # tap diffusion, one closed loop
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for side in sides:
        layout.add(spec["diffusion"], *side)

    # contacts along each side, stopped short of the corners
    inset = (width - kit.CONT) // 2
    gap = kit.RING_CORNER_GAP
    layout.add(spec["contact"], x0 + gap, oy0 + inset, x1 - gap, oy0 + inset + kit.CONT)
    layout.add(spec["contact"], x0 + gap, y1 + inset, x1 - gap, y1 + inset + kit.CONT)
    layout.add(spec["contact"], ox0 + inset, y0 + gap, ox0 + inset + kit.CONT, y1 - gap)
    layout.add(spec["contact"], x1 + inset, y0 + gap, x1 + inset + kit.CONT, y1 - gap)

    # Metal1 loop over the contacts
    metal_inset = (width - kit.RING_METAL) // 2
    mx0, my0, mx1, my1 = ox0 + metal_inset, oy0 + metal_inset, ox1 - metal_inset, oy1 - metal_inset
    layout.add("m1", mx0, my0, mx1, my0 + kit.RING_METAL)
    layout.add("m1", mx0, my1 - kit.RING_METAL, mx1, my1)
    layout.add("m1", mx0, my0, mx0 + kit.RING_METAL, my1)
    layout.add("m1", mx1 - kit.RING_METAL, my0, mx1, my1)

    outer = (ox0, oy0, ox1, oy1)
    if spec["well"]:
        grow = kit.NWELL_OVER_TAP
        layout.add(spec["well"], ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
    return layout, Ring(kind, net, (x0, y0, x1, y1), outer, (mx0, my0, mx1, my1))
