"""Blocks: bare primitive drawings placed as GDS subcells, routed and ringed in the top cell."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit
from .build import draw
from .describe import to_dict
from .geometry import Drawing
from .views import lef


@dataclass
class Instance:
    name: str
    description: object
    local: Drawing              # the bare drawing, lower left corner at the origin
    dx: int
    dy: int
    flip: bool                  # mirrored about the horizontal axis before the move
    mirror: bool                # mirrored about the vertical axis before the move
    placed: Drawing             # in the block's coordinates


class Block:
    def __init__(self, name, ports, pins=None, covered=("met4",)):
        """pins gives a port its LEF (direction, use), and covered the metals its LEF obstructs over the
        outline, as views.lef takes them."""
        self.name = name
        self.lef_pins = dict(pins or {})
        self.covered = tuple(covered)
        self.top = Drawing(name, tuple(ports))
        self.instances = {}
        self.rings = []
        self.symmetry = None

    def place(self, name, description, x, y, flip=False, mirror=False):
        """Place a bare primitive with the centre of its diffusion at x and its lowest shape at y (dbu).

        flip mirrors it about a horizontal line and mirror about a vertical one, before the move.
        """
        if name in self.instances:
            raise ValueError(f"{self.name}: instance {name} placed twice")
        local = draw(description, ring=False)
        shape = local.flipped() if flip else local
        shape = shape.mirrored() if mirror else shape
        diffusion = shape.on("diff")
        centre = (min(r.left for r in diffusion) + max(r.right for r in diffusion)) // 2
        bottom = shape.bbox()[1]
        dx, dy = x - centre, y - bottom
        placed = shape.moved(dx, dy)
        self.instances[name] = Instance(name, description, local, dx, dy, flip, mirror, placed)
        return placed

    def pins(self, name, net):
        """The met1 tracks of one net of an instance, lowest first."""
        found = [pin for pin in self.instances[name].placed.pins if pin.net == net]
        if not found:
            raise ValueError(f"{self.name}: instance {name} has no track of {net}")
        return sorted(found, key=lambda pin: (pin.bottom, pin.left))

    def ring(self, inner, tap, net):
        from .primitives.guard_ring import draw_ring
        # the description names each kind of ring once; the check takes every ring of that kind
        if {"tap": tap, "net": net} not in self.rings:
            self.rings.append({"tap": tap, "net": net})
        return draw_ring(self.top, inner, tap, net)

    def symmetric(self, axis, centred, twins, swap, exceptions=()):
        """Claim the block as its own mirror image about the vertical line x = axis (dbu).

        centred names the instances on the axis and twins the (left, right) instances that mirror each
        other. swap maps each net to the net that the mirror puts in its place. An exception is
        (name, instances, rects): one-sided instances and the top cell's rectangles drawn for them.
        """
        self.symmetry = {"axis": axis, "centred": list(centred), "twins": [list(pair) for pair in twins],
                         "swap": dict(swap),
                         "exceptions": [(name, list(instances), list(rects)) for name, instances, rects in exceptions]}

    def flat(self):
        """Every shape of the block in one drawing, with the top cell's pins."""
        flat = Drawing(self.name, self.top.ports)
        for instance in self.instances.values():
            flat.rects += instance.placed.rects
        flat.rects += self.top.rects
        flat.pins = list(self.top.pins)
        flat.labels = list(self.top.labels)
        return flat

    def moved_to_origin(self):
        x, y, _, _ = self.flat().bbox()
        self.top = self.top.moved(-x, -y)
        for instance in self.instances.values():
            instance.dx -= x
            instance.dy -= y
            instance.placed = instance.placed.moved(-x, -y)
        if self.symmetry:
            self.symmetry["axis"] -= x
            self.symmetry["exceptions"] = [(name, instances, [rect.moved(-x, -y) for rect in rects])
                                           for name, instances, rects in self.symmetry["exceptions"]]

    # VIEWS

    def layout(self):
        result = db.Layout()
        result.dbu = kit.DBU
        top = result.create_cell(self.name)
        for instance in self.instances.values():
            cell = result.create_cell(f"{self.name}_{instance.name}")
            write_shapes(result, cell, instance.local.rects, [])
            rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0, (False, True): db.Trans.M90,
                        (True, True): db.Trans.R180}[(instance.flip, instance.mirror)]
            transform = db.Trans(rotation, instance.dx, instance.dy)
            top.insert(db.CellInstArray(cell.cell_index(), transform))
        write_shapes(result, top, self.top.rects + self.top.pins, self.top.labels)
        return result

    def description(self):
        return {"block": self.name, "ports": list(self.top.ports), "rings": self.rings,
                "instances": [{"name": instance.name, "cell": f"{self.name}_{instance.name}",
                               "x": round(instance.dx * kit.DBU, 3), "y": round(instance.dy * kit.DBU, 3),
                               "flip": instance.flip, "mirror": instance.mirror,
                               "description": to_dict(instance.description)}
                              for instance in self.instances.values()],
                "mirror": self.mirror_description()}

    def mirror_description(self):
        """The claimed symmetry in um, or None where the block claims none."""
        if self.symmetry is None:
            return None
        pairs = []
        for net, partner in self.symmetry["swap"].items():
            if [partner, net] not in pairs:
                pairs.append([net, partner])
        exceptions = []
        for name, instances, rects in self.symmetry["exceptions"]:
            region = {}
            for rect in rects:
                region.setdefault(rect.layer, []).append([round(value * kit.DBU, 3) for value in rect.box])
            exceptions.append({"name": name, "instances": instances, "region": region})
        return {"axis": round(self.symmetry["axis"] * kit.DBU, 3), "centred": self.symmetry["centred"],
                "twins": self.symmetry["twins"], "swap": pairs, "exceptions": exceptions}

    def write(self, out, generator):
        """build/gds, build/lef and build/desc, each under a temporary name first."""
        out = Path(out)
        final = {"gds": out / "gds" / f"{self.name}.gds", "lef": out / "lef" / f"{self.name}.lef",
                 "desc": out / "desc" / f"{self.name}.json"}
        staged = {}
        try:
            for view, path in final.items():
                path.parent.mkdir(parents=True, exist_ok=True)
                staged[view] = path.with_name(f".part.{path.name}")
            self.layout().write(str(staged["gds"]))
            # No route may cross the block, because a few aF from a net over the latch is a visible offset
            lef.write(self.flat(), staged["lef"], generator, self.lef_pins, covered=self.covered)
            staged["desc"].write_text(json.dumps(self.description(), indent=2) + "\n")
        except Exception:
            for path in staged.values():
                path.unlink(missing_ok=True)
            raise
        for view, path in staged.items():
            os.replace(path, final[view])
        return final


def write_shapes(layout, cell, rects, labels):
    regions = {}
    for rect in rects:
        regions.setdefault(rect.layer, db.Region()).insert(db.Box(*rect.box))
    for name, region in sorted(regions.items()):
        cell.shapes(layout.layer(*kit.LAYERS[name])).insert(region.merged())
    for label in labels:
        cell.shapes(layout.layer(*kit.LAYERS[label.layer])).insert(db.Text(label.text, db.Trans(label.x, label.y)))
