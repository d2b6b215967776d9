"""Devices 1 and 2 of a latch, each gate on the other's drain, mirrored about the cell's vertical axis."""

from .. import kit
from ..geometry import Device, Drawing, Label, Rect, dbu
from .device_array import BOTTOM_TRACK, STRIP, TOP_TRACK_GAP, Row, draw_row
from .guard_ring import bare, ringed

GAP = 450                   # axis to each device's inner diffusion edge
WIRE = 320                  # cross routes on met1 and met2, wide enough to hold a via with m1.5 and m2.5 all round
VIA = dbu(kit.rule("via.1a"))
TURN = 500                  # from one cross route's via to the next vertical of the other route
CLEAR = 430                 # a horizontal route centre to the nearest track centre
SWAP = {"d1": "d2", "d2": "d1", "s1": "s2", "b": "b"}


def mirrored(rect):
    return Rect(rect.layer, -rect.right, rect.bottom, -rect.left, rect.top, SWAP.get(rect.net, rect.net))


def wire(drawing, layer, start, end, net):
    """A straight route from start to end, its ends reaching half a width past each point.

    met1 of a route joins its net's track, so it belongs to the pin as well.
    """
    (x1, y1), (x2, y2) = start, end
    half = WIRE // 2
    rect = drawing.add(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)
    if layer == "met1":
        drawing.pin(rect, net, label=False)
    return rect


def via(drawing, x, y, net):
    drawing.add("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, net)


def cross_routes(drawing, top, bottom):
    """The route of d1 from device 1's drain track to device 2's gate track, and d2's the other way.

    d1 runs down on met1 at -p, crosses the axis on met1 at height y, changes to met2 at +e and runs
    down to the gate track at +q. d2 runs down on met2 at +p, crosses on met2 at the same height,
    changes to met1 at -e and runs down at -q. The height is chosen so that each route has the same
    length on met1 and on met2: top - y + p + e on met1 for d1 is q - e + y - bottom for d2.
    """
    p = GAP
    e = p + TURN
    q = max(e, 2 * CLEAR + bottom - top + p + 2 * e)
    if (top + bottom + p + 2 * e - q) % 10:
        q += 5
    y = (top + bottom + p + 2 * e - q) // 2
    if not bottom + CLEAR <= y <= top - CLEAR:
        raise ValueError(f"{drawing.name}: no height between the tracks for the cross routes")

    # d1: met1 down and across, met2 from +e down to the gate track
    wire(drawing, "met1", (-p, top), (-p, y), "d1")
    wire(drawing, "met1", (-p, y), (e, y), "d1")
    via(drawing, e, y, "d1")
    wire(drawing, "met2", (e, y), (q, y), "d1")
    wire(drawing, "met2", (q, y), (q, bottom), "d1")
    via(drawing, q, bottom, "d1")

    # d2: met2 down and across, met1 from -e down to the gate track
    via(drawing, p, top, "d2")
    wire(drawing, "met2", (p, top), (p, y), "d2")
    wire(drawing, "met2", (p, y), (-e, y), "d2")
    via(drawing, -e, y, "d2")
    wire(drawing, "met1", (-e, y), (-q, y), "d2")
    wire(drawing, "met1", (-q, y), (-q, bottom), "d2")
    return p, q


def draw(description, ring=True):
    """Without the ring, the dummies' strips and gates run to met1 tracks of b above and below each device."""
    drawing = Drawing(description.name, description.ports)
    fingers, dummies = description.fingers, description.dummies
    length = dbu(description.l)
    width = dbu(description.w)

    # DEVICE 1, left of the axis, with its dummies at the outer end
    half = Drawing(description.name, description.ports)
    x0 = -GAP - (fingers + dummies) * (STRIP + length) - STRIP
    strips = ["b"] * dummies + ["s1" if index % 2 == 0 else "d1" for index in range(fingers + 1)]
    gates = ["b"] * dummies + ["d2"] * fingers
    names = [f"MDUMMY{index}" for index in range(dummies)] + [f"M1_{index}" for index in range(fingers)]
    top_nets, bottom_nets = (["d1", "s1"], ["d2"]) if ring else (["d1", "s1", "b"], ["d2", "b"])
    row = draw_row(half, description.kind, description.w, description.l, strips, gates, names, {"s1"},
                   top=top_nets, bottom=bottom_nets, ring="b" if ring else "", x0=x0, bulk="b")
    top, bottom = width + TOP_TRACK_GAP, BOTTOM_TRACK
    p, q = cross_routes(drawing, top, bottom)

    # Drain and gate tracks reach in to the cross routes
    for pin in list(half.pins):
        reach = {"d1": p, "d2": q}.get(pin.net)
        if reach is not None:
            rect = half.add("met1", min(pin.left, -reach - WIRE // 2), pin.bottom,
                            max(pin.right, -reach + WIRE // 2), pin.top, pin.net)
            half.pin(rect, pin.net, label=False)

    # DEVICE 2, the mirror image with the nets swapped
    drawing.rects += half.rects + [mirrored(rect) for rect in half.rects]
    drawing.pins += half.pins + [mirrored(rect) for rect in half.pins]
    drawing.labels += half.labels + [Label(label.layer, SWAP[label.text], -label.x, label.y)
                                     for label in half.labels]
    drawing.devices += half.devices
    for index, device in enumerate(half.devices):
        name = f"MDUMMY{dummies + index}" if index < dummies else f"M2_{index - dummies}"
        drawing.devices.append(Device(name, device.kind, SWAP[device.d], SWAP[device.g], SWAP[device.s], device.b,
                                      device.w, device.l, device.ad, device.as_, device.pd, device.ps))

    _, ring_bottom, _, ring_top = row.routed
    row = Row(diff=(x0, 0, -x0, width), routed=(x0, ring_bottom, -x0, ring_top))
    return ringed(drawing, row, description.kind) if ring else bare(drawing, row)
