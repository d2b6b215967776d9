"""Shapes on the 5 nm grid, kept with the net they belong to."""

from dataclasses import dataclass, field

from . import kit


def dbu(value):
    """um to database units, refusing anything off the manufacturing grid."""
    units = round(value / kit.DBU)
    grid = round(kit.GRID / kit.DBU)
    if abs(value / kit.DBU - units) > 1e-6 or units % grid:
        raise ValueError(f"{value} um is off the {kit.GRID} um grid")
    return units


def snap(value):
    """Nearest grid point, in database units."""
    grid = round(kit.GRID / kit.DBU)
    return grid * round(value / kit.DBU / grid)


@dataclass(frozen=True)
class Rect:
    layer: str
    left: int
    bottom: int
    right: int
    top: int
    net: str = ""

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"empty {self.layer} rectangle {self.box}")

    @property
    def box(self):
        return (self.left, self.bottom, self.right, self.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy):
        return Rect(self.layer, self.left + dx, self.bottom + dy, self.right + dx, self.top + dy, self.net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class Device:
    """One finger, as the SPICE view and Magic's extraction give it."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int
    ad: float                   # um2
    as_: float
    pd: float                   # um
    ps: float


@dataclass
class Drawing:
    name: str
    ports: tuple
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def add(self, layer, left, bottom, right, top, net=""):
        rect = Rect(layer, left, bottom, right, top, net)
        self.rects.append(rect)
        return rect

    def pin(self, rect, text, label=True):
        """A pin of the cell on the rectangle's metal, labelled at its centre."""
        self.pins.append(Rect(f"{rect.layer}.pin", rect.left, rect.bottom, rect.right, rect.top, text))
        if label:
            self.labels.append(Label(f"{rect.layer}.label", text, (rect.left + rect.right) // 2,
                                     (rect.bottom + rect.top) // 2))

    def bbox(self):
        boxes = [r.box for r in self.rects]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]

    def moved(self, dx, dy):
        moved = Drawing(self.name, self.ports)
        moved.rects = [r.moved(dx, dy) for r in self.rects]
        moved.pins = [r.moved(dx, dy) for r in self.pins]
        moved.labels = [Label(a.layer, a.text, a.x + dx, a.y + dy) for a in self.labels]
        moved.devices = list(self.devices)
        return moved

    def flipped(self):
        """The mirror image about the horizontal line y = 0."""
        flipped = Drawing(self.name, self.ports)
        flipped.rects = [Rect(r.layer, r.left, -r.top, r.right, -r.bottom, r.net) for r in self.rects]
        flipped.pins = [Rect(r.layer, r.left, -r.top, r.right, -r.bottom, r.net) for r in self.pins]
        flipped.labels = [Label(a.layer, a.text, a.x, -a.y) for a in self.labels]
        flipped.devices = list(self.devices)
        return flipped

    def mirrored(self, rename=None):
        """The mirror image about the vertical line x = 0, with nets renamed through rename."""
        rename = rename or {}
        mirrored = Drawing(self.name, self.ports)
        mirrored.rects = [Rect(r.layer, -r.right, r.bottom, -r.left, r.top, rename.get(r.net, r.net)) for r in self.rects]
        mirrored.pins = [Rect(r.layer, -r.right, r.bottom, -r.left, r.top, rename.get(r.net, r.net)) for r in self.pins]
        mirrored.labels = [Label(a.layer, rename.get(a.text, a.text), -a.x, a.y) for a in self.labels]
        mirrored.devices = list(self.devices)
        return mirrored
