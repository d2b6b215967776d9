"""One device as fingers over one diffusion, inside its guard ring."""

from ..geometry import Drawing
from .device_array import draw_row
from .guard_ring import ringed


def draw(description):
    drawing = Drawing(description.name, description.ports)
    fingers = description.fingers
    strips = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    names = [f"M{index}" for index in range(fingers)]
    row = draw_row(drawing, description.kind, description.w, description.l, strips, ["g"] * fingers,
                   names, {"s"}, top=["d", "s"], bottom=["g"], ring="b")
    return ringed(drawing, row, description.kind)
