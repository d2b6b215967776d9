"""A closed tap ring, contacted on its whole length and strapped on met1."""

from .. import kit
from ..geometry import dbu
from ..route import CONTACT, MCON, along, centred

WIDTH = 290                 # tap, li1 and met1 of the ring
CLEARANCE = 400             # ring tap to device diffusion, difftap.3 with both implants
IMPLANT = dbu(kit.rule("nsd.5a"))
WELL = dbu(kit.rule("difftap.10"))
CONTACT_SPACE = dbu(kit.rule("licon.2"))
MCON_SPACE = dbu(kit.rule("ct.2"))
CONTACT_END = dbu(max(kit.rule("licon.7"), kit.rule("li.5")))
MCON_END = dbu(kit.rule("m1.5"))


def sides(left, bottom, right, top, width):
    """Four rectangles of a frame around the inner box, overlapping at the corners."""
    return [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top, right + width, top + width),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]


def draw_ring(drawing, inner, kind, net):
    """Ring around the inner box; kind is 'ptap' (p-substrate) or 'ntap' (in an n-well)."""
    left, bottom, right, top = inner
    implant = "psdm" if kind == "ptap" else "nsdm"
    for index, box in enumerate(sides(left, bottom, right, top, WIDTH)):
        drawing.add("tap", *box, net)
        drawing.add("li1", *box, net)
        wire = drawing.add("met1", *box, net)
        drawing.pin(wire, net, label=index == 0)
    outer = (left - WIDTH, bottom - WIDTH, right + WIDTH, top + WIDTH)
    for box in sides(left + IMPLANT, bottom + IMPLANT, right - IMPLANT, top - IMPLANT, WIDTH + 2 * IMPLANT):
        drawing.add(implant, *box)

    # CONTACTS along each side, the horizontal sides running into the corners
    middle = WIDTH // 2
    for y in (bottom - middle, top + middle):
        for x in along(left - WIDTH, right + WIDTH, CONTACT, CONTACT_SPACE, CONTACT_END):
            centred(drawing, "licon1", x, y, CONTACT, CONTACT, net)
        for x in along(left - WIDTH, right + WIDTH, MCON, MCON_SPACE, MCON_END):
            centred(drawing, "mcon", x, y, MCON, MCON, net)
    for x in (left - middle, right + middle):
        for y in along(bottom, top, CONTACT, CONTACT_SPACE, CONTACT_SPACE):
            centred(drawing, "licon1", x, y, CONTACT, CONTACT, net)
        for y in along(bottom, top, MCON, MCON_SPACE, MCON_SPACE):
            centred(drawing, "mcon", x, y, MCON, MCON, net)

    if kind == "ntap":
        drawing.add("nwell", outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL, net)
    return outer


def ringed(drawing, row, kind):
    """Close the cell with its ring and move its lower left corner to the origin."""
    left, _, right, _ = row.diff
    _, bottom, _, top = row.routed
    draw_ring(drawing, (left - CLEARANCE, bottom, right + CLEARANCE, top),
              "ptap" if kind == "nfet" else "ntap", "b")
    x, y, _, _ = drawing.bbox()
    return drawing.moved(-x, -y)



def bare(drawing, row):
    """A drawing for a block's region, whose ring the block draws, moved so that its lower left corner is at the origin."""
    x, y, _, _ = drawing.bbox()
    return drawing.moved(-x, -y)
