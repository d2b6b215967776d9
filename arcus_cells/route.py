"""Wires and contact stacks from li1 up to met3."""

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


# UPPER METALS
VIA = dbu(kit.rule("via.1a"))
VIA2 = dbu(kit.rule("via2.1a"))
VIA_PAD = VIA + 2 * dbu(kit.rule("via.5a"))                 # met1 and met2 around a via, m2.5 all round
VIA2_PAD = VIA2 + 2 * dbu(kit.rule("via2.4a"))              # met2 around a via2
MET3_PAD = 400                                              # met3 around a via2, past m3.4 and at least m3.1
WIRE = {"met1": VIA_PAD, "met2": VIA_PAD, "met3": MET3_PAD}


def wire(drawing, layer, start, end, net, width=None):
    """A straight Manhattan route from start to end, reaching half a width past each point."""
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise ValueError(f"{drawing.name}: {layer} route of {net} from {start} to {end} is not straight")
    half = (width or WIRE[layer]) // 2
    return drawing.add(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def via1(drawing, x, y, net):
    """A via from met1 to met2 with its landing pads."""
    centred(drawing, "met1", x, y, VIA_PAD, VIA_PAD, net)
    centred(drawing, "via", x, y, VIA, VIA, net)
    centred(drawing, "met2", x, y, VIA_PAD, VIA_PAD, net)


def via2(drawing, x, y, net):
    """A via2 from met2 to met3 with its landing pads."""
    centred(drawing, "met2", x, y, VIA2_PAD, VIA2_PAD, net)
    centred(drawing, "via2", x, y, VIA2, VIA2, net)
    centred(drawing, "met3", x, y, MET3_PAD, MET3_PAD, net)
