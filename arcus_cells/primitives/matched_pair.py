"""Devices A and B in one common-centroid row on a shared source."""

from ..geometry import Drawing
from .device_array import draw_row
from .mosfet import ringed


def unit_sequence(description):
    return "abba" * (description.units // 2)


def draw(description):
    drawing = Drawing(description.name, description.ports)
    strips, gates, names = [], [], []
    count = {"a": 0, "b": 0, "dummy": 0}

    def finger(gate, right, label):
        gates.append(gate)
        strips.append(right)
        names.append(f"M{label.upper()}{count[label]}" if label != "dummy" else f"MD{count[label]}")
        count[label] += 1

    # DUMMIES, UNITS, DUMMIES
    strips.append("b")
    for index in range(description.dummies):
        finger("b", "b" if index < description.dummies - 1 else "s", "dummy")
    for unit in unit_sequence(description):
        for index in range(description.fingers):
            finger(f"g{unit}", f"d{unit}" if index % 2 == 0 else "s", unit)
    for index in range(description.dummies):
        finger("b", "b", "dummy")

    # Each unit gets its own poly bar and pad, and the drain tracks sit between two source
    # tracks, so that A and B see the same wiring capacitance.
    breaks = {description.dummies + unit * description.fingers
              for unit in range(len(unit_sequence(description)))}
    row = draw_row(drawing, description.kind, description.w, description.l, strips, gates, names,
                   {"s"}, top=["s", "da", "db", "s"], bottom=["ga", "gb"], ring="b",
                   matched=[("da", "db"), ("ga", "gb")], breaks=breaks)
    return ringed(drawing, row, description.kind)
