"""One device as fingers over one diffusion, inside its guard ring or bare for a block's region."""

from ..geometry import Drawing
from .device_array import draw_row
from .guard_ring import bare, ringed


def draw(description, ring=True):
    drawing = Drawing(description.name, description.ports)
    fingers = description.fingers
    strips = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    names = [f"M{index}" for index in range(fingers)]
    row = draw_row(drawing, description.kind, description.w, description.l, strips, ["g"] * fingers,
                   names, {"s"}, top=["d", "s"], bottom=["g"], ring="b" if ring else "", bulk="b")
    return ringed(drawing, row, description.kind) if ring else bare(drawing, row)
