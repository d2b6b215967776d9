"""Rows of fingers on one diffusion, with drains and sources up to met1 tracks and gates down."""

from dataclasses import dataclass

from .. import kit
from ..geometry import Device, Drawing, dbu
from ..route import CONTACT, MCON, along, centred, track
from .guard_ring import WIDTH as RING_WIDTH, ringed

STRIP = dbu(kit.rule("licon.1") + 2 * 0.06)        # contacted source or drain, licon.11 with margin
CONTACT_SPACE = dbu(kit.rule("licon.2"))
CONTACT_END = dbu(kit.rule("licon.5c"))
LI_END = dbu(kit.rule("li.5"))
ENDCAP = dbu(kit.rule("poly.8"))
PAD_POLY_END = dbu(kit.rule("licon.8a"))
PAD_POLY_SIDE = dbu(kit.rule("licon.8"))
NPC_ENCLOSURE = dbu(kit.rule("licon.15"))
IMPLANT = dbu(kit.rule("nsd.5a"))
TRACK = 260                 # met1 track width
TRACK_PITCH = 460
TRACK_OVERHANG = 100
BAR_TOP = -250              # poly bar below the diffusion, clear of licon.14 and li.3
BOTTOM_TRACK = -900
TOP_TRACK_GAP = 400         # from the diffusion top to the first top track centre


@dataclass
class Row:
    """Extent of a drawn row: its diffusion and everything it routes."""
    diff: tuple
    routed: tuple


def contact_rows(width):
    """y centres of the licons along a strip of the given finger width."""
    return along(0, width, CONTACT, CONTACT_SPACE, CONTACT_END)


def gate_groups(gates, breaks=()):
    """Runs of neighbouring gates on one net, joined by one poly bar; a run also ends before each break."""
    groups = []
    for index, net in enumerate(gates):
        if groups and groups[-1][0] == net and groups[-1][2] == index - 1 and index not in breaks:
            groups[-1][2] = index
        else:
            groups.append([net, index, index])
    return groups


def diffusion_shares(strips, gate_count):
    """How many fingers share each strip."""
    shares = [0] * len(strips)
    for index in range(gate_count):
        shares[index] += 1
        shares[index + 1] += 1
    return shares


def draw_row(drawing, kind, w, l, strips, gates, names, sources, top, bottom, ring, x0=0, y0=0,
             matched=(), breaks=()):
    """Draw one row.

    strips are the nets of the n + 1 source and drain strips, gates the nets of the n fingers.
    Strips run up to the met1 tracks of their net in top, gates down to theirs in bottom, and a
    strip or gate on the ring net runs to the ring instead, which the caller draws later at
    the returned extent. A net may have more than one track. The nets of each group in matched
    get tracks of one common length and risers of one common reach, so that their wiring
    capacitances match. A new poly bar starts at every gate index in breaks.
    """
    assert len(strips) == len(gates) + 1 == len(names) + 1
    width, length = dbu(w), dbu(l)
    pitch = STRIP + length
    right = x0 + len(gates) * pitch + STRIP
    diff = drawing.add("diff", x0, y0, right, y0 + width)
    implant = "nsdm" if kind == "nfet" else "psdm"
    drawing.add(implant, x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + width + IMPLANT)

    strip_x = [x0 + index * pitch + STRIP // 2 for index in range(len(strips))]
    gate_x = [x0 + STRIP + index * pitch for index in range(len(gates))]
    rows = [y0 + y for y in contact_rows(width)]
    top_y, bottom_y = {}, {}
    for index, net in enumerate(top):
        top_y.setdefault(net, []).append(y0 + width + TOP_TRACK_GAP + index * TRACK_PITCH)
    for index, net in enumerate(bottom):
        bottom_y.setdefault(net, []).append(y0 + BOTTOM_TRACK - index * TRACK_PITCH)
    ring_top = y0 + width + TOP_TRACK_GAP + (len(top) - 1) * TRACK_PITCH + TRACK // 2 + 200
    ring_bottom = y0 + BOTTOM_TRACK - (len(bottom) - 1) * TRACK_PITCH - TRACK // 2 - 200
    top_taps = {net: [] for net in top_y}
    bottom_taps = {net: [] for net in bottom_y}
    partners = {net: [other for group in matched if net in group for other in group] or [net]
                for net in list(top_y) + list(bottom_y)}
    top_reach = {net: max(y for other in partners[net] for y in top_y[other]) for net in top_y}
    bottom_reach = {net: min(y for other in partners[net] for y in bottom_y[other]) for net in bottom_y}

    # SOURCE AND DRAIN STRIPS
    li_low = min(rows) - CONTACT // 2 - LI_END
    for x, net in zip(strip_x, strips):
        for y in rows:
            centred(drawing, "licon1", x, y, CONTACT, CONTACT, net)
        if net == ring:
            high = ring_top + RING_WIDTH // 2
        else:
            high = top_reach[net] + MCON // 2
            top_taps[net].append(x)
        drawing.add("li1", x - CONTACT // 2, li_low, x + CONTACT // 2, high, net)

    # GATES AND POLY BARS
    bar_top = y0 + BAR_TOP
    pad_low = bar_top - 2 * PAD_POLY_END - CONTACT
    for index, x in enumerate(gate_x):
        drawing.add("poly", x, bar_top, x + length, y0 + width + ENDCAP, gates[index])
    pads = []
    for net, first, last in gate_groups(gates, breaks):
        left, end = gate_x[first], gate_x[last] + length
        least = CONTACT + 2 * PAD_POLY_SIDE
        if end - left < least:
            grow = (least - (end - left) + 9) // 10 * 5
            left, end = left - grow, end + grow
        drawing.add("poly", left, pad_low, end, bar_top, net)
        x = (left + end) // 2
        x -= x % 5
        y = bar_top - PAD_POLY_END - CONTACT // 2
        centred(drawing, "licon1", x, y, CONTACT, CONTACT, net)
        pads.append(x)
        low = ring_bottom - RING_WIDTH // 2 if net == ring else bottom_reach[net] - MCON // 2
        if net != ring:
            bottom_taps[net].append(x)
        drawing.add("li1", x - CONTACT // 2, low, x + CONTACT // 2, bar_top - PAD_POLY_END + LI_END, net)
    pad_y = bar_top - PAD_POLY_END - CONTACT // 2
    drawing.add("npc", min(pads) - CONTACT // 2 - NPC_ENCLOSURE, pad_y - CONTACT // 2 - NPC_ENCLOSURE,
                max(pads) + CONTACT // 2 + NPC_ENCLOSURE, pad_y + CONTACT // 2 + NPC_ENCLOSURE)

    # TRACKS
    taps = {**top_taps, **bottom_taps}
    for side, heights in ((top_taps, top_y), (bottom_taps, bottom_y)):
        for net, xs in side.items():
            span = [x for other in partners[net] for x in taps[other]]
            for y in heights[net]:
                drawing.pin(track(drawing, y, xs, TRACK, net, TRACK_OVERHANG, span), net)

    # DEVICES, one per finger
    shares = diffusion_shares(strips, len(gates))
    um = kit.DBU
    for index, gate in enumerate(gates):
        sides = []
        for strip in (index, index + 1):
            # The kit's models take permod = 1, so PD and PS run along the gate edge too
            area = STRIP * width * um * um / shares[strip]
            perimeter = 2 * (STRIP + width) * um / shares[strip]
            sides.append((strips[strip], area, perimeter))
        if sides[0][0] in sources:
            source, drain = sides
        else:
            drain, source = sides
        drawing.devices.append(Device(
            names[index], kind, drain[0], gate, source[0], ring, width, length,
            round(drain[1], 6), round(source[1], 6), round(drain[2], 6), round(source[2], 6)))

    return Row(diff=diff.box, routed=(x0, ring_bottom, right, ring_top))


def draw_units(drawing, description, nets):
    """One row of units in the order of the description's sequence, dummies at both ends, on a shared source.

    nets maps each letter of the sequence to its (drain, gate) nets. Every unit is an even finger count
    around private drains, so the row ends and the dummies sit on the source, and each unit gets its
    own poly bar and pad under its drain.
    """
    strips, gates, names = ["b"], [], []
    count = {}

    def finger(gate, right, label):
        gates.append(gate)
        strips.append(right)
        names.append(f"M{label.upper()}{count.get(label, 0)}")
        count[label] = count.get(label, 0) + 1

    # DUMMIES, UNITS, DUMMIES
    dummies, fingers = description.dummies, description.fingers
    for index in range(dummies):
        finger("b", "b" if index < dummies - 1 else "s", "dummy")
    for unit in description.sequence:
        drain, gate = nets[unit]
        for index in range(fingers):
            finger(gate, drain if index % 2 == 0 else "s", unit)
    for index in range(dummies):
        finger("b", "b", "dummy")

    # The drain tracks sit between two source tracks, with one length for every drain and every gate
    drains = list(dict.fromkeys(drain for drain, _ in nets.values()))
    gate_nets = list(dict.fromkeys(gate for _, gate in nets.values()))
    breaks = {dummies + unit * fingers for unit in range(len(description.sequence))}
    return draw_row(drawing, description.kind, description.w, description.l, strips, gates, names, {"s"},
                    top=["s", *drains, "s"], bottom=gate_nets, ring="b",
                    matched=[tuple(group) for group in (drains, gate_nets) if len(group) > 1], breaks=breaks)


def draw(description):
    """A matched pair, a device array or a current mirror, each a row of units inside its ring."""
    drawing = Drawing(description.name, description.ports)
    row = draw_units(drawing, description, description.nets)
    return ringed(drawing, row, description.kind)
