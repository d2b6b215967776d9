import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "designs" / "comparator"))
import layout  # noqa: E402
from arcus_cells import kit, magic  # noqa: E402
from arcus_cells.parasitics import NetlistError, wiring  # noqa: E402

GDS = ROOT / "build" / "gds" / "comparator.gds"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
WORK = ROOT / "build" / "studies" / "comparator_sizing" / "floor"

NETS = ("clk", "drive", "x", "y", "p", "q", "clkb", "t")
OLD = {"clk": 13.86, "drive": 9.19, "x": 8.12, "y": 8.13, "p": 5.73, "q": 5.73, "clkb": 5.81}     # fF at 54d2a90
SUBSTRATE = "vss"           # the p-substrate, which the block's ptap ring ties to vss
WELL = "vdd"                # every n-well of the block is tied to vdd by its ntap ring
WELL_MARGIN = 1000          # n-well kept around a lone cell, dbu
AGREEMENT = 0.005           # relabelled block against signoff's extraction, share of each net
# A lone primitive keeps fringe that its neighbours take up in the block, so its figure is good to about
# 0.2 fF (clk's primitives give 2.37 fF alone and 2.16 fF placed), and a net within that of half its old
# wiring is called about half.
ERROR = 0.2                 # fF
LARGEST = 3                 # cells named a net
NAMES = {f"{layer}/{datatype}": name for name, (layer, datatype) in kit.LAYERS.items()}
WELL_LABEL = (64, 5)
QUOTED = re.compile(r'"[^"\s]+"')
EXT_WORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "node", "equiv",
             "substrate", "cap", "device"}

# BLOCK NETS of each primitive's nets, left half and axis; a right twin takes them through layout.SWAP
NETS_OF = {
    "input": {"da": "p", "db": "q", "s": "t", "ga": "inp", "gb": "inn", "b": "vss"},
    "compensation": {"da": "drive", "db": "drive", "s": "drive", "ga": "inp", "gb": "inn", "b": "vss"},
    "latch_n": {"d1": "x", "d2": "y", "s1": "p", "s2": "q", "b": "vss"},
    "latch_p": {"d1": "y", "d2": "x", "s1": "vdd", "s2": "vdd", "b": "vdd"},
    "tail": {"g": "clk", "d": "t", "s": "vss"},
    "reset_x": {"g": "clk", "d": "x", "s": "vdd"},
    "reset_p": {"g": "clk", "d": "p", "s": "vdd"},
    "inverter_n": {"g": "x", "d": "outp", "s": "vss"},
    "inverter_p": {"g": "x", "d": "outp", "s": "vdd"},
    "drive1_n": {"g": "clk", "d": "clkb", "s": "vss"},
    "drive1_p": {"g": "clk", "d": "clkb", "s": "vdd"},
    "drive2_n": {"g": "clkb", "d": "drive", "s": "vss"},
    "drive2_p": {"g": "clkb", "d": "drive", "s": "vdd"},
}


class FloorError(Exception):
    pass


# DRAWING

def block_nets(name):
    """Primitive net to block net for one instance."""
    if name in NETS_OF:
        return dict(NETS_OF[name])
    base, _, side = name.rpartition("_")
    if base not in NETS_OF or side not in ("left", "right"):
        raise FloorError(f"instance {name} has no entry in NETS_OF")
    nets = NETS_OF[base]
    return {net: layout.SWAP.get(block, block) if side == "right" else block for net, block in nets.items()}


def overlap(a, b):
    return min(a.right, b.right) > max(a.left, b.left) and min(a.top, b.top) > max(a.bottom, b.bottom)


def drawing():
    """The comparator as layout.py draws it, moved to the origin, with its routes apart from its rings."""
    comparator = layout.Comparator()
    routes = comparator.half.rects + comparator.axis.rects + comparator.half.mirrored(layout.SWAP).rects
    block = comparator.block
    if block.top.rects[len(block.top.rects) - len(routes):] != routes:
        raise FloorError("layout.py's top cell does not end with its routes; the ring shapes cannot be told apart")
    block.moved_to_origin()
    rings = block.top.rects[:len(block.top.rects) - len(routes)]
    mapping = {name: block_nets(name) for name in block.instances}

    # the map against the nets of the routes and rings landing on each track
    for name, instance in block.instances.items():
        touched = {}
        for pin in instance.placed.pins:
            nets = {rect.net for rect in block.top.rects if rect.layer == "met1" and overlap(rect, pin)}
            touched.setdefault(pin.net, set()).update(nets)
        for net, found in touched.items():
            if net not in mapping[name]:
                raise FloorError(f"{name}: net {net} is unmapped")
            if found != {mapping[name][net]}:
                raise FloorError(f"{name}: net {net} is mapped to {mapping[name][net]} but the top cell lands "
                                 f"{', '.join(sorted(found)) or 'nothing'} on it")
    return block, rings, mapping


def region(rects, layer):
    found = db.Region()
    for rect in rects:
        if rect.layer == layer:
            found.insert(db.Box(*rect.box))
    return found.merged()


def layer_of(gds, name):
    return gds.layer(*kit.LAYERS[name])


def read_gds(path, block):
    """The block's GDS, refused where it is not layout.py's drawing."""
    if not Path(path).is_file():
        raise FloorError(f"{path}: no GDS")
    gds = db.Layout()
    gds.read(str(path))
    top = gds.cell(block.name)
    if top is None:
        raise FloorError(f"{path}: no cell {block.name}")
    placed = {gds.cell(instance.cell_index).name: instance.trans for instance in top.each_inst()}
    rotations = {(False, False): db.Trans.R0, (True, False): db.Trans.M0, (False, True): db.Trans.M90,
                 (True, True): db.Trans.R180}
    for name, instance in block.instances.items():
        cell = f"{block.name}_{name}"
        expected = db.Trans(rotations[(instance.flip, instance.mirror)], instance.dx, instance.dy)
        if placed.get(cell) != expected:
            raise FloorError(f"{path}: {cell} is not placed as layout.py places it; rebuild the GDS")
        drawn = {gds.get_info(index).to_s() for index in gds.layer_indexes()
                 if not gds.cell(cell).shapes(index).is_empty()}
        unknown = drawn - {f"{layer}/{datatype}" for layer, datatype in kit.LAYERS.values()}
        if unknown:
            raise FloorError(f"{path}: {cell} has shapes on layers {', '.join(sorted(unknown))} unknown to the kit")
        for layer in {rect.layer for rect in instance.local.rects} | {NAMES[text] for text in drawn}:
            shapes = db.Region(gds.cell(cell).shapes(layer_of(gds, layer)))
            if not (shapes ^ region(instance.local.rects, layer)).is_empty():
                raise FloorError(f"{path}: {cell} differs from layout.py's drawing on {layer}; rebuild the GDS")
    return gds


# LABELLED COPIES

def label(cell, gds, pins, names, mapping):
    """A met1 label at the centre of every track, named uniquely, with its block net kept in names."""
    for pin in pins:
        text = f"{mapping[pin.net]}_{len(names)}"
        names[text.lower()] = mapping[pin.net]
        cell.shapes(layer_of(gds, "met1.label")).insert(
            db.Text(text, db.Trans((pin.left + pin.right) // 2, (pin.bottom + pin.top) // 2)))


def label_wells(cell, gds, wells, names):
    for polygon in wells.each_merged():
        centre = polygon.bbox().center()
        if not polygon.inside(centre):
            raise FloorError(f"{cell.name}: an n-well is not convex enough to be labelled at its centre")
        text = f"well_{len(names)}"
        names[text] = WELL
        cell.shapes(gds.layer(*WELL_LABEL)).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def lone_cell(gds, block, name, folder):
    """One primitive as a GDS of its own, under the block's n-well near it, labelled by block net."""
    instance = block.instances[name]
    source = gds.cell(f"{block.name}_{name}")
    copy = db.Layout()
    copy.dbu = gds.dbu
    cell = copy.create_cell(source.name)
    cell.copy_shapes(source)
    transform = next(placed.trans for placed in gds.cell(block.name).each_inst()
                     if placed.cell_index == source.cell_index()).inverted()
    wells = db.Region(gds.cell(block.name).shapes(layer_of(gds, "nwell"))).transformed(transform)
    wells &= db.Region(source.bbox().enlarged(WELL_MARGIN, WELL_MARGIN))
    cell.shapes(layer_of(copy, "nwell")).insert(wells)
    names = {}
    label(cell, copy, instance.local.pins, names, block_nets(name))
    label_wells(cell, copy, wells, names)
    path = folder / f"{source.name}.gds"
    copy.write(str(path))
    return path, source.name, names


def flat_block(gds, block, rings, mapping, folder, routed):
    """The block flattened, with or without its top-level routes, every track labelled by block net."""
    copy = db.Layout()
    copy.dbu = gds.dbu
    name = f"{block.name}_{'routed' if routed else 'placed'}"
    cell = copy.create_cell(name)
    top = gds.cell(block.name)
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        if info.datatype == 5:
            continue
        target = copy.layer(info)
        if routed:
            cell.shapes(target).insert(db.Region(top.begin_shapes_rec(index)).merged())
        else:
            shapes = db.Region()
            for placed in top.each_inst():
                shapes += db.Region(gds.cell(placed.cell_index).begin_shapes_rec(index)).transformed(placed.trans)
            cell.shapes(target).insert(shapes.merged())
    if not routed:
        for layer in {rect.layer for rect in rings}:
            cell.shapes(layer_of(copy, layer)).insert(region(rings, layer))
    names = {}
    for instance_name, instance in block.instances.items():
        label(cell, copy, instance.placed.pins, names, mapping[instance_name])
    label_wells(cell, copy, region(rings, "nwell"), names)
    path = folder / f"{name}.gds"
    copy.write(str(path))
    return path, name, names


# EXTRACTION

def extract(gds_path, cell, folder):
    """Signoff's own settings, so that the lone cells and the block are read alike"""
    try:
        return magic.extract(gds_path, cell, folder)
    except magic.MagicError as error:
        raise FloorError(str(error)) from None


def node_nets(ext, names):
    """Block net of every node of an .ext file, from the labels on it; two nets on one node is a short."""
    if not ext.is_file():
        raise FloorError(f"{ext}: no .ext file")
    nets, classes, tech = {"vsubs": SUBSTRATE}, None, False
    for number, line in enumerate(ext.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in EXT_WORDS:
            raise FloorError(f"{ext}:{number}: unexpected line: {line.strip()}")
        tech |= words[0] == "tech"
        if words[0] == "resistclasses":
            classes = len(words) - 1
        if words[0] not in ("node", "equiv", "substrate"):
            continue

        # a node is its name, R, C, x, y, type, and an area and perimeter for each resistance class
        named = 2 if words[0] == "equiv" else 1
        size = 3 if words[0] == "equiv" else None if classes is None else 7 + 2 * classes
        if len(words) != size or not all(QUOTED.fullmatch(word) for word in words[1:1 + named]):
            raise FloorError(f"{ext}:{number}: garbled {words[0]} line: {line.strip()}")
        aliases = [word.strip('"').lower() for word in words[1:1 + named]]
        found = {names[text] for text in aliases if text in names} | {nets[text] for text in aliases if text in nets}
        found |= {SUBSTRATE} if words[0] == "substrate" else set()
        if len(found) > 1:
            raise FloorError(f"{ext}:{number}: node {aliases[0]} joins {', '.join(sorted(found))}")
        for text in aliases if found else ():
            nets[text] = next(iter(found))
    if not tech:
        raise FloorError(f"{ext}: no tech line, not an extraction of Magic")
    missing = sorted(text for text in names if text not in nets)
    if missing:
        raise FloorError(f"{ext}: labels {', '.join(missing)} are on no node")
    return nets


def capacitors(spice, cell):
    """fF between each pair of nodes of Magic's own netlist, which writes its values with a unit."""
    if not spice.is_file():
        raise FloorError(f"{spice}: no netlist")
    found, inside = {}, None
    for number, line in enumerate(spice.read_text().splitlines(), 1):
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] if len(words) > 1 else ""
        elif words[0] == ".ends":
            inside = None
        elif inside != cell.lower() or words[0][0] == "x":
            continue
        elif words[0][0] == "c" and len(words) == 4 and magic.femtofarads(words[3]) is not None:
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0.0) + magic.femtofarads(words[3])
        else:
            raise FloorError(f"{spice}:{number}: unexpected line: {line.strip()}")
    if not found:
        raise FloorError(f"{spice}: no capacitor in {cell}")
    return found


def net_loads(spice, ext, cell, names):
    """fF of every capacitor between each block net and any other block net."""
    nets = node_nets(ext, names)
    loads = {}
    for pair, value in capacitors(spice, cell).items():
        unmapped = [node for node in pair if node not in nets]
        if unmapped:
            raise FloorError(f"{spice}: node {unmapped[0]} is unmapped")
        a, b = (nets[node] for node in pair)
        if a != b:
            loads[a] = loads.get(a, 0.0) + value
            loads[b] = loads.get(b, 0.0) + value
    return loads


def loads_of(gds_path, cell, names, folder):
    return net_loads(*extract(gds_path, cell, folder), cell, names)


# TABLE

def block_wiring(path):
    """fF of every net of NETS to any other net in signoff's extraction of the block."""
    given = wiring(path, "comparator")
    total = {net: sum(value for pair, value in given.items() if net in pair and pair[0] != pair[1]) for net in NETS}
    unknown = [net for net in NETS if total[net] <= 0]
    if unknown:
        raise FloorError(f"{path}: no wiring capacitance on {', '.join(unknown)}")
    return total


def agreement(routed, total, where):
    """fF by which the relabelled block misses signoff's figures at most; past AGREEMENT of a net, the labels
    or the GDS are not what signoff read."""
    for net in NETS:
        if abs(routed.get(net, 0.0) - total[net]) > AGREEMENT * total[net]:
            raise FloorError(f"{net} is {routed.get(net, 0.0):.3f} fF in the relabelled block against "
                             f"{total[net]:.3f} fF in {where}")
    return max(abs(routed.get(net, 0.0) - total[net]) for net in NETS)


def against_half(inside, old):
    """under, about or over half of the old wiring, about within ERROR."""
    half = old / 2
    if abs(inside - half) <= ERROR:
        return "about"
    return "under" if inside < half else "over"


def largest(per_cell, net):
    """(fF, cell) of the cells with the most of a net's wiring, greatest first."""
    found = sorted(((loads.get(net, 0.0), name) for name, loads in per_cell.items()), reverse=True)
    return [(value, name) for value, name in found[:LARGEST] if value > 0]


def table(per_cell, placed, total):
    lines = [f"{'net':6} {'cells':>6} {'placed':>7} {'block':>6} {'top':>6} {'old':>6} {'half':>6} "
             f"{'top at half':>11}  {'against half':12}  largest cells"]
    for net in NETS:
        inside = sum(loads.get(net, 0.0) for loads in per_cell.values())
        cells = ", ".join(f"{name} {value:.2f}" for value, name in largest(per_cell, net))
        if net in OLD:
            half = OLD[net] / 2
            columns = f"{OLD[net]:6.2f} {half:6.3f} {half - inside:11.3f}  {against_half(inside, OLD[net]):12}"
        else:
            columns = f"{'':6} {'':6} {'':11}  {'':12}"
        lines.append(f"{net:6} {inside:6.3f} {placed.get(net, 0.0):7.3f} {total[net]:6.2f} "
                     f"{total[net] - inside:6.2f} {columns}  {cells}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="floor.py")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="the block's netlist from signoff extract")
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    folder = Path(args.work)
    try:
        total = block_wiring(args.extracted)
        block, rings, mapping = drawing()
        gds = read_gds(args.gds, block)
        folder.mkdir(parents=True, exist_ok=True)
        per_cell = {}
        for name in block.instances:
            per_cell[name] = loads_of(*lone_cell(gds, block, name, folder), folder)
        placed = loads_of(*flat_block(gds, block, rings, mapping, folder, routed=False), folder)
        routed = loads_of(*flat_block(gds, block, rings, mapping, folder, routed=True), folder)
        spread = agreement(routed, total, args.extracted)
    except (FloorError, NetlistError, OSError) as error:
        print(f"floor.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(table(per_cell, placed, total)))
    print(f"relabelled block against {args.extracted}: {spread:.3f} fF at most")
    return 0


if __name__ == "__main__":
    sys.exit(main())
