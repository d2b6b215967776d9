"""The own layout check: what sign-off does not judge, read back from the built GDS and description."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit
from .describe import PRIMITIVES, field_names, to_dict

CENTROID_LIMIT = 5          # nm, in x and in y


@dataclass(frozen=True)
class Fault:
    rule: str
    x: float                    # um
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}): {self.text}"


class InputError(Exception):
    pass


def centre(box):
    return ((box.left + box.right) / 2 * kit.DBU, (box.bottom + box.top) / 2 * kit.DBU)


# INPUTS

def rebuilt(data):
    """The dataclass that a description's fields build, with every rule of its construction."""
    cls = PRIMITIVES[data["primitive"]]
    return cls(**{key: data[key] for key in field_names(cls)})


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no description, build the cell first") from None
    except IsADirectoryError:
        raise InputError(f"{path}: a directory, not a description") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a readable description: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a readable description")
    return data


def validated(data, where):
    """The description itself, when it is exactly what a valid one builds, so no field is taken on trust."""
    if not isinstance(data, dict):
        raise InputError(f"{where}: not a readable description")
    cls = PRIMITIVES.get(data.get("primitive"))
    if cls is None:
        raise InputError(f"{where}: key 'primitive': {data.get('primitive')!r} is not one of "
                         f"{', '.join(sorted(PRIMITIVES))}")
    missing = [key for key in field_names(cls) if key not in data]
    if missing:
        raise InputError(f"{where}: key '{missing[0]}' is missing")
    try:
        expected = to_dict(rebuilt(data))
    except (TypeError, ValueError) as error:
        raise InputError(f"{where}: {error}") from None
    extra = sorted(set(data) - set(expected))
    if extra:
        raise InputError(f"{where}: key '{extra[0]}' is not part of a {cls.primitive} description")
    for key in sorted(expected):
        if data.get(key) != expected[key]:
            raise InputError(f"{where}: key '{key}' is {data.get(key)!r}, where a {cls.primitive} "
                             f"description gives {expected[key]!r}")
    return data


def read_description(path):
    return validated(load(path), path)


def pin_faults(layout, cell, ports, owner, layers=("met1.label",)):
    """The labels of the layout must name exactly the ports."""
    labels = set()
    for layer in layers:
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer])))
        labels |= {text.string for text in texts.each()}
    if labels == set(ports):
        return []
    x, y = centre(cell.bbox())
    return [Fault("pins", x, y, f"the layout labels {', '.join(sorted(labels)) or 'nothing'} where the "
                                f"{owner} has ports {', '.join(ports)}")]


def read_layout(path, name):
    path = Path(path)
    if path.is_dir():
        raise InputError(f"{path}: a directory, not a GDS file")
    if not path.is_file():
        raise InputError(f"{path}: no layout, build the cell first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: holds no cell {name}")
    return layout, cell


class Shapes:
    """The cell's layers as merged regions, and its nets through the contacts."""

    def __init__(self, layout, cell):
        self.cell_name = cell.name
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "psdm", "nsdm"):
            self.layers[name] = self.l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)
        label = self.l2n.make_text_layer(layout.layer(*kit.LAYERS["met1.label"]), "met1_label")
        diff, poly = self.layers["diff"], self.layers["poly"]
        self.gates = diff & poly
        self.strips = diff - poly
        self.l2n.register(self.gates, "gate")
        self.l2n.register(self.strips, "strip")

        # CONNECTIVITY
        for name in ("strip", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2"):
            region = self.strips if name == "strip" else self.layers[name]
            self.l2n.connect(region)
        self.l2n.connect(self.gates, poly)
        for lower, upper in ((self.strips, "licon1"), (self.layers["tap"], "licon1"), (poly, "licon1"),
                             (self.layers["licon1"], "li1"), (self.layers["li1"], "mcon"),
                             (self.layers["mcon"], "met1"), (self.layers["met1"], "via"),
                             (self.layers["via"], "met2")):
            self.l2n.connect(lower, self.layers[upper])
        self.l2n.connect(self.layers["met1"], label)
        self.l2n.extract_netlist()

    def __getitem__(self, name):
        return self.layers[name]

    def of_net(self, name, layer):
        """The merged shapes of a labelled net on one layer, empty where the net has none."""
        circuit = self.l2n.netlist().circuit_by_name(self.cell_name)
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            return db.Region()
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def net(self, region, polygon):
        """Name of the net of one polygon of a connected layer, or '' when it has no label."""
        # The centre of a box of the polygon's own slabs lies inside it, even where its bbox centre does not
        slab = next(db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
        net = self.l2n.probe_net(region, slab.bbox().center())
        if net is None:
            return ""
        return net.name or ""


# RING

def tap_ring(shapes, tap):
    """The tap of one kind: p+ outside the n-well, or n+ inside it."""
    if tap == "ptap":
        return (shapes["tap"] & shapes["psdm"]) - shapes["nwell"]
    return shapes["tap"] & shapes["nsdm"] & shapes["nwell"]


def ring_faults(shapes, tap, devices, owner="the devices", around=None):
    """The tap ring of one kind must close, and every diffusion of devices must lie in its hole.

    A missing ring is reported at the centre of around, by default the devices.
    """
    faults = []
    ring = tap_ring(shapes, tap)
    outline = (devices if around is None else around).bbox()
    if ring.is_empty():
        x, y = centre(outline) if not outline.empty() else (0.0, 0.0)
        return [Fault("ring.missing", x, y, f"no {tap} tap ring around {owner}")]

    # a block may draw more than one ring of a kind, each of which must close
    holes = db.Region()
    for polygon in ring.merged().each():
        if polygon.holes() == 0:
            x, y = gap(db.Region(polygon))
            faults.append(Fault("ring.open", x, y, f"the {tap} tap ring does not close"))
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    if faults:
        return faults

    outside = devices - holes
    for polygon in outside.merged().each():
        x, y = centre(polygon.bbox())
        faults.append(Fault("ring.enclosure", x, y, f"diffusion of {owner} outside the {tap} tap ring"))
    return faults


def gap(ring):
    """Where an open ring breaks: the largest piece of its closed frame that the tap lacks."""
    box = ring.bbox()
    half_perimeter = box.width() + box.height()
    width = (half_perimeter - math.sqrt(max(half_perimeter ** 2 - 4 * ring.area(), 0))) / 4
    width = max(int(width), 1)
    frame = db.Region(box) - db.Region(box.enlarged(-width, -width))
    missing = sorted((frame - ring).merged().each(), key=lambda polygon: -polygon.area())
    return centre(missing[0].bbox() if missing else box)


# ARRAYS: the matched pair, the device array and the current mirror

@dataclass
class Gate:
    box: db.Box
    net: str
    row: int
    drain: str = ""             # the device's drain, from the strips beside the gate


def pair_gates(shapes):
    rows = list(shapes["diff"].merged().each())
    strips = [(polygon.bbox(), shapes.net(shapes.strips, polygon)) for polygon in shapes.strips.merged().each()]
    gates = []
    for polygon in shapes.gates.merged().each():
        box = polygon.bbox()
        row = next(index for index, diffusion in enumerate(rows) if diffusion.bbox().contains(box.center()))
        beside = {net for strip, net in strips if strip.enlarged(1, 0).overlaps(box)}
        drains = sorted(beside - {"s"})
        gates.append(Gate(box, shapes.net(shapes["poly"], polygon), row, drains[0] if len(drains) == 1 else ""))
    return sorted(gates, key=lambda gate: (gate.row, gate.box.left))


def dummy_faults(gates, description):
    faults = []
    count, net = description["dummies"], description["ring"]["net"]
    for row in sorted({gate.row for gate in gates}):
        in_row = [gate for gate in gates if gate.row == row]
        for end, side in ((in_row[:count], "left"), (in_row[::-1][:count], "right")):
            wrong = [gate for gate in end if gate.net != net]
            if len(end) < count or wrong:
                x, y = centre((wrong[0] if wrong else in_row[0 if side == "left" else -1]).box)
                faults.append(Fault("dummy.missing", x, y,
                                    f"the {side} end of row {row + 1} lacks its {count} dummies on {net}"))
    return faults


def device_keys(description):
    """(gate net, drain net) of every device of the description, in its order."""
    return [(gate, drain) for drain, gate in rebuilt(description).nets.values()]


def centroid_faults(gates, keys):
    """Every device's gate centroid must lie within 5 nm of the first device's, in x and in y."""
    found = {}
    for gate_net, drain in keys:
        boxes = [gate.box for gate in gates if gate.net == gate_net and gate.drain == drain]
        if not boxes:
            return [Fault("centroid.x", 0.0, 0.0, f"no gate on {gate_net} beside {drain}")]
        area = sum(box.area() for box in boxes)
        found[drain] = (sum(box.center().x * box.area() for box in boxes) / area,
                        sum(box.center().y * box.area() for box in boxes) / area)
    faults = []
    first, *others = found
    a = found[first]
    for other in others:
        b = found[other]
        for axis, index in (("x", 0), ("y", 1)):
            apart = abs(a[index] - b[index])           # database units, 1 nm
            if apart > CENTROID_LIMIT:
                faults.append(Fault(f"centroid.{axis}", a[0] * kit.DBU, a[1] * kit.DBU,
                                    f"{first} at ({a[0] * kit.DBU:.3f}, {a[1] * kit.DBU:.3f}) and {other} at "
                                    f"({b[0] * kit.DBU:.3f}, {b[1] * kit.DBU:.3f}) are {apart:.0f} nm apart in {axis}"))
    return faults


def drain_figures(shapes, gates, net, dummy_net):
    """Drawn area (um2), perimeter (um), gate edges and dummy-gate edges of one drain net."""
    area = perimeter = edges = dummies = 0
    strips = [polygon for polygon in shapes.strips.merged().each() if shapes.net(shapes.strips, polygon) == net]
    for polygon in strips:
        area += polygon.area()
        perimeter += polygon.perimeter()
        touching = [gate for gate in gates if polygon.bbox().enlarged(1, 0).overlaps(gate.box)]
        edges += len(touching)
        dummies += sum(gate.net == dummy_net for gate in touching)
    return {"area": area * kit.DBU ** 2, "perimeter": perimeter * kit.DBU, "gate_edges": edges,
            "dummy_adjacency": dummies, "strips": strips}


def drain_faults(shapes, gates, description):
    dummy_net = description["ring"]["net"]
    a = drain_figures(shapes, gates, "da", dummy_net)
    b = drain_figures(shapes, gates, "db", dummy_net)
    if not a["strips"] or not b["strips"]:
        return [Fault("drain.area", 0.0, 0.0, "a drain of the pair has no diffusion")]
    faults = []
    units = {"area": " um2", "perimeter": " um", "gate_edges": "", "dummy_adjacency": ""}
    for figure, unit in units.items():
        if abs(a[figure] - b[figure]) > 1e-6:
            larger = a if a[figure] > b[figure] else b
            x, y = centre(larger["strips"][0].bbox())
            faults.append(Fault(f"drain.{figure}", x, y,
                                f"da has {a[figure]:.6g}{unit} and db {b[figure]:.6g}{unit}"))
    return faults


# CROSS-COUPLED PAIR

DEVICE_LAYERS = ("diff", "tap", "poly", "licon1", "li1", "nsdm", "psdm", "nwell")
ROUTE_LAYERS = ("li1", "met1", "via", "met2")


def mirror_faults(shapes, axis):
    """Every device layer must be its own mirror image about the vertical line x = axis (dbu)."""
    faults = []
    flip = db.ICplxTrans(1, 180, True, 0, 0) * db.ICplxTrans(1, 0, False, -axis, 0)
    back = db.ICplxTrans(1, 0, False, axis, 0)
    for layer in DEVICE_LAYERS:
        region = shapes[layer].merged()
        mirror = region.transformed(back * flip)
        odd = (region ^ mirror).merged()
        if not odd.is_empty():
            x, y = centre(odd.bbox())
            faults.append(Fault("cross.mirror", x, y, f"{layer} is not a mirror image about x = {axis * kit.DBU:.3f}"))
    return faults


def route_faults(shapes):
    """d1 and d2 must have equal area and perimeter on every routing layer."""
    faults = []
    for layer in ROUTE_LAYERS:
        one, two = shapes.of_net("d1", layer), shapes.of_net("d2", layer)
        for figure, a, b, unit, scale in (("area", one.area(), two.area(), "um2", kit.DBU ** 2),
                                          ("perimeter", one.perimeter(), two.perimeter(), "um", kit.DBU)):
            if a != b:
                longer = one if a > b else two
                x, y = centre(longer.bbox())
                faults.append(Fault("cross.route", x, y, f"{layer} {figure} of d1 is {a * scale:.6g} {unit} "
                                                         f"and of d2 {b * scale:.6g} {unit}"))
    return faults


def axis_faults(shapes, axis, bbox):
    """The two cross routes must cross the axis on different layers, one layer each."""
    line = db.Region(db.Box(axis - 1, bbox.bottom, axis + 1, bbox.top))
    crossing = {net: [layer for layer in ("met1", "met2") if not (shapes.of_net(net, layer) & line).is_empty()]
                for net in ("d1", "d2")}
    if len(crossing["d1"]) == 1 and len(crossing["d2"]) == 1 and crossing["d1"] != crossing["d2"]:
        return []
    x, y = centre(bbox)
    return [Fault("cross.axis", axis * kit.DBU, y, f"d1 crosses the axis on {crossing['d1'] or 'no layer'} and "
                                                   f"d2 on {crossing['d2'] or 'no layer'}")]


def source_faults(shapes, bbox):
    """s1 and s2 are two nets."""
    one, two = shapes.of_net("s1", "met1"), shapes.of_net("s2", "met1")
    if one.is_empty() or two.is_empty() or not (one & two).is_empty():
        x, y = centre(bbox)
        return [Fault("cross.sources", x, y, "s1 and s2 are not two separate nets")]
    return []


def cross_faults(shapes, cell):
    bbox = cell.bbox()
    axis = (bbox.left + bbox.right) // 2
    if (bbox.left + bbox.right) % 2:
        return [Fault("cross.mirror", 0.0, 0.0, "the cell has no axis on the database grid")]
    return (mirror_faults(shapes, axis) + route_faults(shapes) + axis_faults(shapes, axis, bbox)
            + source_faults(shapes, bbox))


# CHECK

def device_faults(shapes, cell, description):
    """The rules of one primitive on its own drawing."""
    faults = []
    if description["primitive"] in ("pair", "array", "mirror"):
        gates = pair_gates(shapes)
        faults += dummy_faults(gates, description)
        faults += centroid_faults(gates, device_keys(description))
    if description["primitive"] == "pair":
        faults += drain_faults(shapes, gates, description)
    if description["primitive"] == "cross":
        faults += cross_faults(shapes, cell)
    return faults


def check(gds, desc):
    """Every fault of one built cell or block; an unreadable input is a fault too."""
    try:
        data = load(desc)
        if "block" in data:
            return check_block(gds, read_block(data, desc))
        description = validated(data, desc)
        layout, cell = read_layout(gds, description["name"])
    except InputError as error:
        return [Fault("input", 0.0, 0.0, str(error))]
    faults = pin_faults(layout, cell, description["ports"], description["primitive"])
    shapes = Shapes(layout, cell)
    faults += ring_faults(shapes, description["ring"]["tap"], shapes["diff"], around=shapes["diff"] + shapes["tap"])
    return faults + device_faults(shapes, cell, description)


def check_cell(name, out="build"):
    out = Path(out)
    return check(out / "gds" / f"{name}.gds", out / "desc" / f"{name}.json")


# BLOCK: primitive subcells placed in a top cell that holds the rings, the routes and the ports

BLOCK_KEYS = ("block", "ports", "rings", "instances", "mirror")
INSTANCE_KEYS = ("name", "cell", "x", "y", "flip", "mirror", "description")
PORT_LABELS = ("met1.label", "met2.label", "met3.label")
RING_DEVICES = {"ptap": ("nfet", "nsdm"), "ntap": ("pfet", "psdm")}
ROTATIONS = {(False, False): db.Trans.R0, (True, False): db.Trans.M0, (False, True): db.Trans.M90,
             (True, True): db.Trans.R180}


def exact_keys(data, keys, where):
    if not isinstance(data, dict):
        raise InputError(f"{where}: not a mapping")
    missing = [key for key in keys if key not in data]
    if missing:
        raise InputError(f"{where}: key '{missing[0]}' is missing")
    extra = sorted(set(data) - set(keys))
    if extra:
        raise InputError(f"{where}: key '{extra[0]}' is not part of a block description")


def distinct_names(value, where):
    if (not isinstance(value, list) or not value
            or not all(isinstance(item, str) and item for item in value) or len(set(value)) != len(value)):
        raise InputError(f"{where}: {value!r} is not a list of distinct names")
    return value


def database_units(value, where):
    """um to database units, for a number that sits exactly on the database grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: {value!r} is not a length in um")
    units = round(value / kit.DBU)
    if abs(value / kit.DBU - units) > 1e-6:
        raise InputError(f"{where}: {value!r} um is off the database grid")
    return units


def read_block(data, path):
    exact_keys(data, BLOCK_KEYS, path)
    if not isinstance(data["block"], str) or not data["block"]:
        raise InputError(f"{path}: key 'block' is {data['block']!r}, not a cell name")
    distinct_names(data["ports"], f"{path}: key 'ports'")

    rings = data["rings"]
    if not isinstance(rings, list) or not rings:
        raise InputError(f"{path}: key 'rings' is {rings!r}, not a list of rings")
    for index, ring in enumerate(rings):
        where = f"{path}: ring {index + 1}"
        exact_keys(ring, ("tap", "net"), where)
        if ring["tap"] not in RING_DEVICES:
            raise InputError(f"{where}: tap {ring['tap']!r} is not one of {', '.join(RING_DEVICES)}")
        if ring["net"] not in data["ports"]:
            raise InputError(f"{where}: net {ring['net']!r} is not a port of the block")
    taps = [ring["tap"] for ring in rings]
    if len(set(taps)) != len(taps):
        raise InputError(f"{path}: key 'rings' names one tap kind twice")

    instances = data["instances"]
    if not isinstance(instances, list) or not instances:
        raise InputError(f"{path}: key 'instances' is {instances!r}, not a list of instances")
    for index, instance in enumerate(instances):
        where = f"{path}: instance {index + 1}"
        exact_keys(instance, INSTANCE_KEYS, where)
        where = f"{path}: instance {instance['name']!r}"
        for key in ("name", "cell"):
            if not isinstance(instance[key], str) or not instance[key]:
                raise InputError(f"{where}: key '{key}' is {instance[key]!r}, not a name")
        for key in ("x", "y"):
            database_units(instance[key], f"{where}: key '{key}'")
        for key in ("flip", "mirror"):
            if not isinstance(instance[key], bool):
                raise InputError(f"{where}: key '{key}' is {instance[key]!r}, not true or false")
        validated(instance["description"], f"{where}: key 'description'")
    for key in ("name", "cell"):
        found = [instance[key] for instance in instances]
        twice = sorted({value for value in found if found.count(value) > 1})
        if twice:
            raise InputError(f"{path}: instance {key} {twice[0]!r} is listed twice")
    read_mirror(data, path)
    return data


def transform(instance):
    """The placement that the description gives an instance, in database units."""
    rotation = ROTATIONS[(instance["flip"], instance["mirror"])]
    return db.Trans(rotation, database_units(instance["x"], "x"), database_units(instance["y"], "y"))


def placements(layout, top, block):
    """Each instance's GDS placement in the top cell, which must be the one the description gives."""
    found = {}
    for placed in top.each_inst():
        found.setdefault(placed.cell.name, []).append(placed)
    result = {}
    for instance in block["instances"]:
        where = f"{block['block']}: instance {instance['name']}"
        if layout.cell(instance["cell"]) is None:
            raise InputError(f"{where}: the layout holds no cell {instance['cell']}")
        placed = found.get(instance["cell"], [])
        if len(placed) != 1:
            raise InputError(f"{where}: the top cell places {instance['cell']} {len(placed)} times, not once")
        placed = placed[0]
        expected = transform(instance)
        if placed.is_regular_array() or placed.cell_inst.is_complex() or placed.cell_inst.trans != expected:
            raise InputError(f"{where}: {instance['cell']} is placed at {placed.cell_inst.trans} in the layout "
                             f"and at {expected} in the description")
        result[instance["name"]] = placed

    listed = {instance["cell"] for instance in block["instances"]}
    unlisted = sorted(set(found) - listed)
    if unlisted:
        raise InputError(f"{block['block']}: the top cell places {unlisted[0]}, which the description does not list")
    return result


def labelled(layout, cell, description):
    """A copy of a subcell in a layout of its own, with the net labels of the primitive's drawing.

    The subcells carry no labels, because sign-off would extract them from the flattened block.
    """
    # build sits above the check in the library's layering, so it is imported here, for blocks only
    from .build import draw
    copy = db.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(cell.name)
    target.copy_tree(cell)
    for label in draw(rebuilt(description), ring=False).labels:
        target.shapes(copy.layer(*kit.LAYERS[label.layer])).insert(db.Text(label.text, db.Trans(label.x, label.y)))
    return copy, target


def placed_fault(fault, name, placed):
    """A fault found in a subcell, moved to the block's coordinates."""
    point = placed.dcplx_trans * db.DPoint(fault.x, fault.y)
    return Fault(fault.rule, point.x, point.y, f"instance {name} ({placed.cell.name}): {fault.text}")


# MIRROR: the symmetry that the block's description claims, held against the GDS

MIRROR_LIMIT = 2.5          # nm, half a grid step: a diffusion an odd number of steps wide is centred to that at best
MIRROR_KEYS = ("axis", "centred", "twins", "swap", "exceptions")
EXCEPTION_KEYS = ("name", "instances", "region")
ROUTING_LAYERS = ("li1", "mcon", "met1", "via", "met2", "via2", "met3")
TRACK_SWAP = (("da", "db"), ("ga", "gb"))       # a pair's A and B tracks, which the mirror exchanges
LAYER_NAMES = {value: key for key, value in kit.LAYERS.items()}


def names(value, where):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise InputError(f"{where}: {value!r} is not a list of names")
    return value


def name_pairs(value, where):
    if not isinstance(value, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(item, str) and item for item in pair)
            and pair[0] != pair[1] for pair in value):
        raise InputError(f"{where}: {value!r} is not a list of pairs of two names")
    return value


def read_box(value, where):
    """[left, bottom, right, top] in um to a box in database units."""
    if not isinstance(value, list) or len(value) != 4:
        raise InputError(f"{where}: {value!r} is not a box [left, bottom, right, top]")
    left, bottom, right, top = (database_units(number, where) for number in value)
    if left >= right or bottom >= top:
        raise InputError(f"{where}: {value!r} is not a box [left, bottom, right, top]")
    return db.Box(left, bottom, right, top)


def read_mirror(data, path):
    where = f"{path}: key 'mirror'"
    mirror = data["mirror"]
    exact_keys(mirror, MIRROR_KEYS, where)
    database_units(mirror["axis"], f"{where}: key 'axis'")
    names(mirror["centred"], f"{where}: key 'centred'")
    name_pairs(mirror["twins"], f"{where}: key 'twins'")
    name_pairs(mirror["swap"], f"{where}: key 'swap'")
    nets = [net for pair in mirror["swap"] for net in pair]
    twice = sorted({net for net in nets if nets.count(net) > 1})
    if twice:
        raise InputError(f"{where}: key 'swap' names net {twice[0]!r} twice")

    exceptions = mirror["exceptions"]
    if not isinstance(exceptions, list):
        raise InputError(f"{where}: key 'exceptions' is {exceptions!r}, not a list of exceptions")
    for index, exception in enumerate(exceptions):
        inside = f"{where}: exception {index + 1}"
        exact_keys(exception, EXCEPTION_KEYS, inside)
        if not isinstance(exception["name"], str) or not exception["name"]:
            raise InputError(f"{inside}: key 'name' is {exception['name']!r}, not a name")
        names(exception["instances"], f"{inside}: key 'instances'")
        region = exception["region"]
        if not isinstance(region, dict):
            raise InputError(f"{inside}: key 'region' is {region!r}, not boxes by layer")
        for layer, boxes in region.items():
            if layer not in ROUTING_LAYERS:
                raise InputError(f"{inside}: region layer {layer!r} is not one of {', '.join(ROUTING_LAYERS)}")
            if not isinstance(boxes, list) or not boxes:
                raise InputError(f"{inside}: region {layer} is {boxes!r}, not a list of boxes")
            for box in boxes:
                read_box(box, f"{inside}: region {layer}")
    found = [exception["name"] for exception in exceptions]
    twice = sorted({name for name in found if found.count(name) > 1})
    if twice:
        raise InputError(f"{where}: exception {twice[0]!r} is listed twice")

    # An instance takes one place at most: on the axis, in a twin pair or in an exception
    listed = mirrored_names(mirror)
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if twice:
        raise InputError(f"{where}: lists instance {twice[0]!r} twice")


def mirrored_names(mirror):
    return (mirror["centred"] + [name for pair in mirror["twins"] for name in pair]
            + [name for exception in mirror["exceptions"] for name in exception["instances"]])


def beyond_limit(region):
    """The pieces of a region that reach more than MIRROR_LIMIT across, largest first."""
    # The region is scaled by four before it is shrunk by twice the limit on each side, so that a sliver
    # exactly MIRROR_LIMIT wide vanishes on the integer grid
    scaled = db.ICplxTrans(4.0)
    pieces = [polygon for polygon in region.merged().each()
              if not db.Region(polygon).transformed(scaled).sized(-round(2 * MIRROR_LIMIT)).is_empty()]
    return sorted(pieces, key=lambda polygon: (-polygon.area(), polygon.bbox().left, polygon.bbox().bottom))


def placed_layers(layout, placed):
    """Every layer of an instance's cell, in the block's coordinates."""
    regions = {}
    for index in layout.layer_indexes():
        region = db.Region(placed.cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[index] = region.transformed(placed.cell_inst.trans).merged()
    return regions


def layer_name(layout, index):
    info = layout.get_info(index)
    return LAYER_NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


def exception_regions(layout, top, block):
    """The excepted shapes by layer, each of which the top cell must draw."""
    regions = {}
    for exception in block["mirror"]["exceptions"]:
        for layer, boxes in exception["region"].items():
            drawn = db.Region(top.shapes(layout.layer(*kit.LAYERS[layer])))
            for box in boxes:
                shape = read_box(box, layer)
                if not (db.Region(shape) - drawn).is_empty():
                    raise InputError(f"{block['block']}: exception '{exception['name']}': the {layer} box {box} "
                                     f"is not drawn in the top cell")
                regions.setdefault(layer, db.Region()).insert(shape)
    return regions


def swapped_tracks(placed, block):
    """The A and B tracks of every pair on the axis, each with the lift that takes its image onto its partner."""
    from .build import draw
    instances = {instance["name"]: instance for instance in block["instances"]}
    tracks = []
    for name in block["mirror"]["centred"]:
        description = instances[name]["description"]
        if description["primitive"] != "pair":
            continue
        trans = placed[name].cell_inst.trans
        # Horizontal tracks only: the jog where a pair's gate tracks cross is part of gb's pin
        pins = [pin for pin in draw(rebuilt(description), ring=False).pins if pin.width > pin.height]
        for one, other in TRACK_SWAP:
            found = [sorted((trans * db.Box(*pin.box) for pin in pins if pin.net == net),
                            key=lambda box: (box.bottom, box.left)) for net in (one, other)]
            for a, b in zip(*found):
                tracks += [(a, b.bottom - a.bottom), (b, a.bottom - b.bottom)]
    return tracks


def mirror_image(region, flip, tracks):
    """The region mirrored, where a polygon on a pair's A or B track lands on its partner track.

    A polygon lies on a track when it is no taller than the track and centred inside it, as a via stack
    onto the track is, while a riser that crosses the track is taller.
    """
    image = db.Region()
    for polygon in region.merged().each():
        box = polygon.bbox()
        lift = next((lift for track, lift in tracks
                     if box.height() <= track.height() and track.contains(box.center())), 0)
        image.insert(polygon.transformed(flip).moved(0, lift))
    return image.merged()


def centred_faults(layout, placed, block, axis):
    faults = []
    for name in block["mirror"]["centred"]:
        diffusion = db.Region(placed[name].cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
        box = diffusion.transformed(placed[name].cell_inst.trans).bbox()
        if box.empty():
            x, y = centre(placed[name].bbox())
            faults.append(Fault("block.mirror.axis", x, y, f"instance {name} has no diffusion to centre"))
            continue
        offset = (box.left + box.right) / 2 - axis       # database units, 1 nm
        if abs(offset) > MIRROR_LIMIT:
            x, y = centre(box)
            faults.append(Fault("block.mirror.axis", x, y, f"instance {name} has its diffusion centred "
                                                           f"{offset:+.1f} nm from the axis at x = {axis * kit.DBU:.3f}"))
    return faults


def twin_faults(layout, placed, block, flip):
    faults = []
    instances = {instance["name"]: instance for instance in block["instances"]}
    for left, right in block["mirror"]["twins"]:
        x, y = centre(placed[right].bbox())
        if instances[left]["description"] != instances[right]["description"]:
            faults.append(Fault("block.mirror.twin", x, y, f"instance {right} is not drawn as its twin {left}"))
            continue
        image = {index: region.transformed(flip) for index, region in placed_layers(layout, placed[left]).items()}
        found = placed_layers(layout, placed[right])
        odd = [index for index in sorted(set(image) | set(found))
               if beyond_limit(image.get(index, db.Region()) ^ found.get(index, db.Region()))]
        if odd:
            expected = placed[left].bbox().transformed(flip)
            box = placed[right].bbox()
            faults.append(Fault("block.mirror.twin", x, y,
                                f"instance {right} is not the mirror image of {left}: its outline lies "
                                f"{box.left - expected.left:+d}, {box.bottom - expected.bottom:+d} nm from the image, "
                                f"and {', '.join(layer_name(layout, index) for index in odd)} differ"))

    listed = set(mirrored_names(block["mirror"]))
    for instance in block["instances"]:
        if instance["name"] not in listed:
            x, y = centre(placed[instance["name"]].bbox())
            faults.append(Fault("block.mirror.twin", x, y, f"instance {instance['name']} is neither on the axis, "
                                                           f"nor twinned, nor an exception"))
    return faults


def route_mirror_faults(layout, top, placed, block, flip):
    faults = []
    axis = block["mirror"]["axis"]
    tracks = swapped_tracks(placed, block)
    excepted = exception_regions(layout, top, block)
    for layer in ROUTING_LAYERS:
        region = db.Region(top.shapes(layout.layer(*kit.LAYERS[layer]))).merged()
        odd = region ^ mirror_image(region, flip, tracks)
        if layer in excepted:
            odd -= excepted[layer] + excepted[layer].transformed(flip)
        pieces = beyond_limit(odd)
        if pieces:
            box = pieces[0].bbox()
            x, y = centre(box)
            faults.append(Fault("block.mirror.route", x, y,
                                f"{layer} of the top cell differs from its mirror image about x = {axis:.3f} in "
                                f"{len(pieces)} pieces, the largest from ({box.left * kit.DBU:.3f}, "
                                f"{box.bottom * kit.DBU:.3f}) to ({box.right * kit.DBU:.3f}, {box.top * kit.DBU:.3f})"))
    return faults


def label_mirror_faults(layout, top, block, flip):
    """Each port label of an exchanged net must have its partner's label at its mirror image."""
    swap = {}
    for one, other in block["mirror"]["swap"]:
        swap[one], swap[other] = other, one
    faults = []
    for layer in PORT_LABELS:
        texts = list(db.Texts(top.shapes(layout.layer(*kit.LAYERS[layer]))).each())
        for text in texts:
            if text.string not in swap:
                continue
            image = flip * db.Point(text.x, text.y)
            if not any(other.string == swap[text.string] and abs(other.x - image.x) <= MIRROR_LIMIT
                       and abs(other.y - image.y) <= MIRROR_LIMIT for other in texts):
                faults.append(Fault("block.mirror.label", text.x * kit.DBU, text.y * kit.DBU,
                                    f"{layer} label {text.string} has no label {swap[text.string]} at its mirror image "
                                    f"({image.x * kit.DBU:.3f}, {image.y * kit.DBU:.3f})"))
    return faults


def mirror_block_faults(layout, top, placed, block):
    unknown = [name for name in mirrored_names(block["mirror"]) if name not in placed]
    if unknown:
        raise InputError(f"{block['block']}: the mirror entry names {unknown[0]!r}, which is no instance of the block")
    axis = database_units(block["mirror"]["axis"], "axis")
    flip = db.Trans(db.Trans.M90, 2 * axis, 0)
    return (centred_faults(layout, placed, block, axis) + twin_faults(layout, placed, block, flip)
            + route_mirror_faults(layout, top, placed, block, flip) + label_mirror_faults(layout, top, block, flip))


def check_block(gds, block):
    layout, top = read_layout(gds, block["block"])
    placed = placements(layout, top, block)
    faults = pin_faults(layout, top, block["ports"], f"block {block['block']}", PORT_LABELS)

    # RINGS over the flattened block
    shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()
              for name in ("nwell", "diff", "tap", "psdm", "nsdm")}
    for ring in block["rings"]:
        kind, implant = RING_DEVICES[ring["tap"]]
        devices = shapes["diff"] & shapes[implant]
        for instance in block["instances"]:
            if instance["description"]["kind"] == kind:
                inside = placed[instance["name"]].cell
                diffusion = db.Region(inside.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
                devices += diffusion.transformed(placed[instance["name"]].cell_inst.trans)
        faults += ring_faults(shapes, ring["tap"], devices.merged(), f"the {kind} devices")

    # PRIMITIVES, each on its own subcell
    for instance in block["instances"]:
        copy, cell = labelled(layout, placed[instance["name"]].cell, instance["description"])
        found = device_faults(Shapes(copy, cell), cell, instance["description"])
        faults += [placed_fault(fault, instance["name"], placed[instance["name"]]) for fault in found]
    return faults + mirror_block_faults(layout, top, placed, block)
