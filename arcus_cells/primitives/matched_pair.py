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

    row = draw_row(drawing, description.kind, description.w, description.l, strips, gates, names,
                   {"s"}, top=["da", "db", "s"], bottom=["ga", "gb"], ring="b")
    return ringed(drawing, row, description.kind)
