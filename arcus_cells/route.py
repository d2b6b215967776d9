"""Wires and contact stacks between li1 and met1."""

from . import kit
from .geometry import dbu

CONTACT = dbu(kit.rule("licon.1"))
MCON = dbu(kit.rule("ct.1"))


def centred(drawing, layer, x, y, width, height, net=""):
    return drawing.add(layer, x - width // 2, y - height // 2, x - width // 2 + width,
                       y - height // 2 + height, net)


def mcon(drawing, x, y, net=""):
    return centred(drawing, "mcon", x, y, MCON, MCON, net)


def along(low, high, size, space, margin):
    """Centres of as many cuts as fit in [low, high], spread evenly."""
    span = high - low - 2 * margin
    if span < size:
        return []
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = low + margin + 5 * ((span - used) // 10)
    return [start + size // 2 + index * (size + space) for index in range(count)]


def track(drawing, y, xs, width, net, overhang, span=()):
    """A horizontal met1 track through the contact centres xs, with an mcon at each.

    span widens the track to reach further contact centres, so that matched nets get tracks of
    equal length over the same structures.
    """
    left = min(list(xs) + list(span)) - MCON // 2 - overhang
    right = max(list(xs) + list(span)) + MCON // 2 + overhang
    wire = drawing.add("met1", left, y - width // 2, right, y + width // 2, net)
    for x in xs:
        mcon(drawing, x, y, net)
    return wire
