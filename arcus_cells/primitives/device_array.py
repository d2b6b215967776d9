"""Rows of fingers on one diffusion, with drains and sources up to met1 tracks and gates down."""

from dataclasses import dataclass

from .. import kit
from ..geometry import Device, Drawing, dbu
from ..route import CONTACT, MCON, along, centred, mcon, track
from .guard_ring import CLEARANCE, WIDTH as RING_WIDTH, bare, ringed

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
STRAP = 320                 # met2 between rows, wide enough to hold a via with m2.5 all round
STRAP_PITCH = STRAP + dbu(kit.rule("m2.2"))
VIA = dbu(kit.rule("via.1a"))
M1_SPACE = dbu(kit.rule("m1.2"))
M1_END = dbu(kit.rule("m1.5"))
LI_SPACE = dbu(kit.rule("li.3"))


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
             matched=(), breaks=(), bulk=None, crossed=()):
    """Draw one row.

    strips are the nets of the n + 1 source and drain strips, gates the nets of the n fingers.
    Strips run up to the met1 tracks of their net in top, gates down to theirs in bottom, and a
    strip or gate on the ring net runs to the ring instead, which the caller draws later at
    the returned extent. A net may have more than one track. The nets of each group in matched
    get tracks of one common length and risers of one common reach, so that their wiring
    capacitances match. A new poly bar starts at every gate index in breaks. bulk names the
    devices' bulk where ring is no net, for rows whose bulk has tracks of its own. crossed names the
    first two bottom nets, whose tracks change places at the row's centre where the gate risers leave
    room for the crossing.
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
    middle = (x0 + right) // 2
    middle -= middle % 5
    crossing = crossed and crossing_fits(pads, middle)
    for side, heights in ((top_taps, top_y), (bottom_taps, bottom_y)):
        for net, xs in side.items():
            if crossing and net in crossed:
                continue
            span = [x for other in partners[net] for x in taps[other]]
            for y in heights[net]:
                drawing.pin(track(drawing, y, xs, TRACK, net, TRACK_OVERHANG, span), net)
    if crossing:
        first, second = crossed
        span = taps[first] + taps[second]
        cross_tracks(drawing, first, second, bottom_y[first][0], bottom_y[second][0], taps[first], taps[second],
                     min(span) - MCON // 2 - TRACK_OVERHANG, max(span) + MCON // 2 + TRACK_OVERHANG, middle)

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
            names[index], kind, drain[0], gate, source[0], bulk or ring, width, length,
            round(drain[1], 6), round(source[1], 6), round(drain[2], 6), round(source[2], 6)))

    return Row(diff=diff.box, routed=(x0, ring_bottom, right, ring_top))


# GATE CROSSING: the second net's tracks join by a met1 jog at the centre, and the first net's pass
# under it on li1, from an mcon at the end of its upper half to one at the start of its lower half
CROSS_MCON = TRACK // 2 + M1_SPACE + M1_END + MCON // 2         # from the centre to each li1 mcon


def crossing_fits(pads, middle):
    """Whether the li1 of a crossing at middle keeps its spacing to every gate riser."""
    clear = CROSS_MCON + MCON // 2 + LI_SPACE + CONTACT // 2
    return all(abs(x - middle) >= clear for x in pads)


def cross_tracks(drawing, first, second, upper, lower, first_taps, second_taps, left, right, middle):
    """Two gate nets' tracks that change places at middle: first on the upper track left of it and
    the lower one right of it, second the other way round, so that each net has one half next to the
    gate pads and one half away from them."""
    half = TRACK // 2
    cut = middle - half - M1_SPACE
    mcon_left, mcon_right = middle - CROSS_MCON, middle + CROSS_MCON

    # FIRST NET, on li1 under the jog
    for y, low, high, xs in ((upper, left, cut, [x for x in first_taps if x < middle] + [mcon_left]),
                             (lower, 2 * middle - cut, right, [x for x in first_taps if x > middle] + [mcon_right])):
        drawing.pin(drawing.add("met1", low, y - half, high, y + half, first), first)
        for x in xs:
            mcon(drawing, x, y, first)
    drawing.add("li1", mcon_left - MCON // 2, lower - MCON // 2, mcon_left + MCON // 2, upper + MCON // 2, first)
    drawing.add("li1", mcon_left - MCON // 2, lower - MCON // 2, mcon_right + MCON // 2, lower + MCON // 2, first)

    # SECOND NET, a met1 jog at the centre
    drawing.pin(drawing.add("met1", left, lower - half, middle + half, lower + half, second), second)
    drawing.pin(drawing.add("met1", middle - half, lower - half, middle + half, upper + half, second), second,
                label=False)
    drawing.pin(drawing.add("met1", middle - half, upper - half, right, upper + half, second), second)
    for x in second_taps:
        mcon(drawing, x, lower if x < middle else upper, second)


def unit_strips(sequence, nets, fingers, dummies):
    """Strips, gates and unit labels of one row, dummies at both ends.

    Units of an even finger count start and end on the source. Units of an odd count turn round from
    one to the next, so that neighbours share either the source or one device's drain, and the row
    starts on a drain.
    """
    strips, gates, labels = ["b"] * dummies, ["b"] * dummies, ["dummy"] * dummies
    end = None
    for unit in sequence:
        drain, gate = nets[unit]
        drain_first = fingers % 2 == 1 and end in (None, drain)
        if fingers % 2 and end not in (None, "s", drain):
            raise ValueError(f"unit {unit} cannot follow a drain of another device in {sequence}")
        own = [drain if (index % 2 == 0) == drain_first else "s" for index in range(fingers + 1)]
        strips += own if end is None else own[1:]
        gates += [gate] * fingers
        labels += [unit] * fingers
        end = own[-1]
    strips += ["b"] * dummies
    gates += ["b"] * dummies
    labels += ["dummy"] * dummies
    return strips, gates, labels


def draw_units(drawing, description, nets, ring=True):
    """Rows of units in the order of the description's rows, dummies at both ends, on a shared source.

    nets maps each letter of the rows to its (drain, gate) nets, and each unit gets its own poly bar
    and pad under its drain. The drain tracks sit between two source tracks, with one length for
    every drain and every gate. More than one row are stacked, each with tracks of its own for the
    bulk that reach the ring's sides, and every net is joined across the rows on met2.
    """
    fingers, dummies = description.fingers, description.dummies
    drains = list(dict.fromkeys(drain for drain, _ in nets.values()))
    gate_nets = list(dict.fromkeys(gate for _, gate in nets.values()))
    stacked = len(description.rows) > 1
    top, bottom = ["s", *drains, "s"], gate_nets
    if stacked or not ring:
        top, bottom = top + ["b"], bottom + ["b"]
    # A pair's two gate tracks change places, at the centre of a single row or from one row to the
    # next, so that A's and B's gates see the same neighbours
    balanced = description.primitive == "pair" and len(gate_nets) == 2
    count = {}
    rows, y0 = [], 0
    for index, sequence in enumerate(description.rows):
        strips, gates, labels = unit_strips(sequence, nets, fingers, dummies)
        names = []
        for label in labels:
            names.append(f"M{label.upper()}{count.get(label, 0)}")
            count[label] = count.get(label, 0) + 1
        breaks = {dummies + unit * fingers for unit in range(len(sequence))}
        below = bottom
        if balanced and index % 2:
            below = gate_nets[::-1] + bottom[len(gate_nets):]
        row = draw_row(drawing, description.kind, description.w, description.l, strips, gates, names, {"s"},
                       top=top, bottom=below, ring="" if stacked or not ring else "b", y0=y0, bulk="b",
                       matched=[tuple(group) for group in (drains, gate_nets) if len(group) > 1], breaks=breaks,
                       crossed=tuple(gate_nets) if balanced and not stacked else ())
        rows.append(row)
        # The next row's lowest track keeps the margin to the ring from this row's highest one
        y0 = row.routed[3] - (row.routed[1] - y0)
    if not stacked:
        return rows[0]
    left, right = rows[0].diff[0], rows[0].diff[2]
    if ring:
        bulk_tracks(drawing, left - CLEARANCE, right + CLEARANCE)
    space = dbu(kit.rule("m1.2"))
    # The source strap stands in the middle with the drains and then the gates on either side of it,
    # the last device leftmost. With A's strap on the left instead, pair_n2 extracts to 3% more
    # wiring on da than on db; this way round to 0.5% (make balance).
    order = (gate_nets[:len(gate_nets) // 2] + drains[:len(drains) // 2] + ["s"] + drains[len(drains) // 2:]
             + gate_nets[len(gate_nets) // 2:])[::-1]
    straps(drawing, order, left - CLEARANCE + space, right + CLEARANCE - space)
    return Row(diff=rows[0].diff, routed=(left, rows[0].routed[1], right, rows[-1].routed[3]))


def bulk_tracks(drawing, left, right):
    """Each row's bulk tracks run out to the ring's inner edges, where they join its met1."""
    for pin in [pin for pin in drawing.pins if pin.net == "b"]:
        drawing.pin(drawing.add("met1", left - 10, pin.bottom, right + 10, pin.top, "b"), "b", label=False)


def straps(drawing, nets, left, right):
    """A met2 strap for each net from its track in the lowest row to the highest, a via on every track.

    Every track first runs from left to right, so that the straps can stand side by side.
    """
    tracks = {net: sorted((pin for pin in drawing.pins if pin.net == net), key=lambda pin: pin.bottom)
              for net in dict.fromkeys(nets)}
    if left + len(tracks) * STRAP_PITCH > right:
        raise ValueError(f"{drawing.name}: no room for {len(tracks)} met2 straps across the rows")
    for net, pins in tracks.items():
        for pin in pins:
            drawing.pin(drawing.add("met1", left, pin.bottom, right, pin.top, net), net, label=False)
    for index, (net, pins) in enumerate(tracks.items()):
        x = left + STRAP // 2 + index * STRAP_PITCH
        low, high = pins[0], pins[-1]
        drawing.add("met2", x - STRAP // 2, (low.bottom + low.top) // 2 - STRAP // 2,
                    x + STRAP // 2, (high.bottom + high.top) // 2 + STRAP // 2, net)
        for pin in pins:
            middle = (pin.bottom + pin.top) // 2
            drawing.add("via", x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2, net)


def draw(description, ring=True):
    """A matched pair, a device array or a current mirror, each rows of units inside its ring.

    Without the ring the bulk strips and the dummy gates run to met1 tracks of b, above and below
    the row, for the block to join to its region's ring.
    """
    drawing = Drawing(description.name, description.ports)
    row = draw_units(drawing, description, description.nets, ring)
    return ringed(drawing, row, description.kind) if ring else bare(drawing, row)
