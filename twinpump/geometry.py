"""Rectangles on Magic layers, in nanometres."""

from dataclasses import dataclass, field

# Magic paints in this order, so a contact lands on the diffusion or poly beneath it
PAINT_ORDER = ("nwell", "ndiff", "pdiff", "psd", "nsd", "nfet", "pfet", "poly", "pres",
               "ndc", "pdc", "psc", "nsc", "pc", "m1", "via1", "m2", "via2", "m3", "via3", "m4",
               "via4", "m5", "mimcap", "mimcc", "via5", "m6")


@dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in PAINT_ORDER:
            raise ValueError(f"unknown layer {self.layer}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % 5:
                raise ValueError(f"{self} is off the 5 nm grid")

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Layout:
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        rect = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append(rect)
        return rect

    def extend(self, other: "Layout", dx: int = 0, dy: int = 0):
        self.rects += [rect.moved(dx, dy) for rect in other.rects]
        self.labels += [Label(label.net, label.layer, label.x0 + dx, label.y0 + dy,
                              label.x1 + dx, label.y1 + dy) for label in other.labels]

    def bbox(self, layers=None) -> tuple[int, int, int, int]:
        chosen = [rect for rect in self.rects if layers is None or rect.layer in layers]
        if not chosen:
            raise ValueError("bounding box of an empty layout")
        return (min(rect.x0 for rect in chosen), min(rect.y0 for rect in chosen),
                max(rect.x1 for rect in chosen), max(rect.y1 for rect in chosen))

    def painted(self) -> list[Rect]:
        rank = {layer: index for index, layer in enumerate(PAINT_ORDER)}
        return sorted(self.rects, key=lambda rect: (rank[rect.layer], rect.y0, rect.x0, rect.y1, rect.x1))


def microns(value_nm: int) -> str:
    return f"{value_nm / 1000:.3f}"
