"""LEF abstract: size, pins on their own nets and metals, and an obstruction over all other metal."""

import klayout.db as db

from .. import kit

OBSTRUCTED = ("li1", "met1", "met2", "met3")
PIN_METALS = ("met1", "met2", "met3")
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")

# Opening around a pin on a covered metal, um. A router keeps this far from an obstruction wider than 3 um
# (m1.3ab, m2.3ab, m3.3ab), so a narrower opening would leave it no room to land on the pin.
CLEARANCE = {"met1": 0.28, "met2": 0.28, "met3": 0.4}


def um(value):
    return f"{value * kit.DBU:.3f}"


def boxes(region):
    """Rectangles covering a Manhattan region, in horizontal slabs."""
    slabs = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted((polygon.bbox() for polygon in slabs.each()), key=lambda box: (box.bottom, box.left))


def rect_line(box):
    return f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def openings(drawing, layer, pin_shapes):
    """The pins on a covered metal, each with CLEARANCE around it, which must reach the outline's edge."""
    region = db.Region()
    if layer not in PIN_METALS:
        return region
    left, bottom, right, top = drawing.bbox()
    clearance = round(CLEARANCE[layer] / kit.DBU)
    for net, metals in pin_shapes.items():
        if layer not in metals:
            continue
        box = metals[layer].bbox()
        depth = min(box.left - left, box.bottom - bottom, right - box.right, top - box.top)
        if depth > clearance:
            raise ValueError(f"{drawing.name}: pin {net} on {layer} lies {um(depth)} um inside the outline, past the "
                             f"{CLEARANCE[layer]} um left open around it, so a router could not reach it under the cover")
        region += metals[layer].sized(clearance)
    return region


DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


def text(drawing, generator, pins=None, covered=()):
    """The LEF of a drawing. pins gives a port its (direction, use); every other port is INOUT SIGNAL.

    covered names metals obstructed over the whole outline except within CLEARANCE of a pin.
    """
    pins = pins or {}
    for layer in covered:
        if layer not in METALS:
            raise ValueError(f"{drawing.name}: {layer} is not a metal, so it cannot be covered")
    for port, (direction, use) in pins.items():
        if port not in drawing.ports or direction not in DIRECTIONS or use not in USES:
            raise ValueError(f"{drawing.name}: pin {port} as {direction} {use} is not a port with a LEF direction and use")
    left, bottom, right, top = drawing.bbox()
    if (left, bottom) != (0, 0):
        raise ValueError(f"{drawing.name}: the cell's lower left corner is not at the origin")
    pin_shapes = {}
    pinned = {metal: db.Region() for metal in PIN_METALS}
    for rect in drawing.pins:
        metal = rect.layer.removesuffix(".pin")
        pin_shapes.setdefault(rect.net, {}).setdefault(metal, db.Region()).insert(db.Box(*rect.box))
        pinned[metal].insert(db.Box(*rect.box))

    lines = [f"# {drawing.name}, written by {generator} from its description",
             "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {drawing.name}",
             "    CLASS BLOCK ;",
             "    ORIGIN 0 0 ;",
             f"    SIZE {um(right)} BY {um(top)} ;"]
    for port in drawing.ports:
        metals = pin_shapes.get(port)
        if metals is None:
            raise ValueError(f"{drawing.name}: port {port} has no pin")
        direction, use = pins.get(port, ("INOUT", "SIGNAL"))
        lines += [f"    PIN {port}", f"        DIRECTION {direction} ;", f"        USE {use} ;", "        PORT"]
        for metal in PIN_METALS:
            if metal in metals:
                lines.append(f"        LAYER {metal} ;")
                lines += ["    " + rect_line(box) for box in boxes(metals[metal])]
        lines += ["        END", f"    END {port}"]
    lines.append("    OBS")
    outline = db.Region(db.Box(left, bottom, right, top))
    for layer in METALS:
        region = db.Region()
        for rect in drawing.on(layer):
            region.insert(db.Box(*rect.box))
        if layer in pinned:
            region -= pinned[layer]
        # Drawn metal within an opening stays obstructed
        if layer in covered:
            region += outline - openings(drawing, layer, pin_shapes)
        elif layer not in OBSTRUCTED:
            continue
        if region.is_empty():
            continue
        lines.append(f"        LAYER {layer} ;")
        lines += [rect_line(box) for box in boxes(region)]
    lines += ["    END", f"END {drawing.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(drawing, path, generator="arcus_cells.views.lef", pins=None, covered=()):
    path.write_text(text(drawing, generator, pins, covered))
