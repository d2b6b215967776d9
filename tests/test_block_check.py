import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from arcus_cells import check, cli, kit

ROOT = Path(__file__).resolve().parents[1]
NAME = "comparator"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    subprocess.run([sys.executable, ROOT / "designs" / "comparator" / "layout.py", "--out", out],
                   check=True, capture_output=True)
    return out


@pytest.fixture
def block(built, tmp_path):
    """A copy of the built block for one test to damage."""
    for view, suffix in (("gds", "gds"), ("desc", "json")):
        (tmp_path / view).mkdir()
        shutil.copy(built / view / f"{NAME}.{suffix}", tmp_path / view)
    return tmp_path


def faults(out):
    return check.check_cell(NAME, out)


def rules(out):
    return [fault.rule for fault in faults(out)]


def edit(out, change):
    """Apply change(layout, top) to the block's GDS in place."""
    path = out / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(NAME))
    layout.write(str(path))


def rewrite(out, change):
    """Apply change(data) to the block's description in place."""
    path = out / "desc" / f"{NAME}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def described(out, name):
    data = json.loads((out / "desc" / f"{NAME}.json").read_text())
    return next(instance for instance in data["instances"] if instance["name"] == name)


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*kit.LAYERS[layer])))


def replace(layout, cell, layer, shapes):
    index = layout.layer(*kit.LAYERS[layer])
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def ring(layout, top, tap):
    return check.tap_ring({name: region(layout, top, name) for name in ("tap", "psdm", "nsdm", "nwell")}, tap)


def ring_entry(data, tap):
    return next(ring for ring in data["rings"] if ring["tap"] == tap)


def placed_box(out, name):
    """The block-coordinate bbox of one instance, in um."""
    layout, top = check.read_layout(out / "gds" / f"{NAME}.gds", NAME)
    placed = next(placed for placed in top.each_inst() if placed.cell.name == f"{NAME}_{name}")
    return placed.dbbox()


def subcell_shapes(out, name):
    layout, top = check.read_layout(out / "gds" / f"{NAME}.gds", NAME)
    copy, cell = check.labelled(layout, layout.cell(f"{NAME}_{name}"), described(out, name)["description"])
    return check.Shapes(copy, cell)


def assert_inside(fault, box):
    assert box.contains(db.DPoint(fault.x, fault.y)), (fault, box)


# BUILT BLOCK

def test_block_passes(built, capsys):
    assert faults(built) == []
    assert cli.main(["check", NAME, "--out", str(built)]) == 0
    assert f"{NAME}: PASS" in capsys.readouterr().out


# RINGS

def test_deleted_nmos_ring_fault_is_caught(block, capsys):
    subprocess.run([sys.executable, ROOT / "tests" / "faults" / "delete_block_ring.py",
                    block / "gds" / f"{NAME}.gds", NAME], check=True)
    found = faults(block)
    assert [fault.rule for fault in found] == ["ring.missing"]
    assert "ptap" in found[0].text
    assert cli.main(["check", NAME, "--out", str(block)]) == 1
    assert "ring.missing" in capsys.readouterr().out


def test_deleted_pmos_ring_fails(block):
    edit(block, lambda layout, top: replace(layout, top, "tap", region(layout, top, "tap") - ring(layout, top, "ntap")))
    found = faults(block)
    assert [fault.rule for fault in found] == ["ring.missing"]
    assert "ntap" in found[0].text


def test_deleted_island_ring_fails(block):
    """The drive inverters' PMOS halves lie in an n-well of their own below the NMOS region"""
    def delete(layout, top):
        island = min(ring(layout, top, "ntap").each(), key=lambda polygon: polygon.bbox().bottom)
        replace(layout, top, "tap", region(layout, top, "tap") - db.Region(island))
    edit(block, delete)
    found = faults(block)
    assert [fault.rule for fault in found] == ["ring.enclosure"] * 4
    assert all("ntap" in fault.text for fault in found)
    assert all(fault.y < placed_box(block, "compensation").bottom for fault in found)


@pytest.mark.parametrize("tap, which", [("ptap", 0), ("ntap", 0), ("ntap", -1)])
def test_ring_with_5nm_gap_fails(block, tap, which):
    """A gap in the NMOS ring, the island's ring and the PMOS region's ring, lowest first"""
    def cut(layout, top):
        box = sorted(ring(layout, top, tap).each(), key=lambda polygon: polygon.bbox().bottom)[which].bbox()
        middle = (box.bottom + box.top) // 2
        gap = db.Region(db.Box(box.left, middle, box.left + 1000, middle + 5))
        replace(layout, top, "tap", region(layout, top, "tap") - gap)
    edit(block, cut)
    found = faults(block)
    assert [fault.rule for fault in found] == ["ring.open"]
    assert tap in found[0].text and found[0].x < 0.5


@pytest.mark.parametrize("name, dx, to, tap, also", [("reset_p_left", -12.0, None, "ntap", ["block.mirror.twin"]),
                                                     ("tail", 0.0, "drive1_p_left", "ptap", [])])
def test_device_moved_out_of_its_ring_fails(block, name, dx, to, tap, also):
    """A pfet to the left of the block, and an nfet down into the island's n-well beside the drive inverter's
    PMOS halves, in the GDS and the description alike. The pfet leaves its twin behind, and the nfet stays
    on the axis."""
    dy = 0.0 if to is None else round(described(block, to)["y"] - described(block, name)["y"], 3)
    def move(layout, top):
        placed = next(placed for placed in top.each_inst() if placed.cell.name == f"{NAME}_{name}")
        placed.transform(db.Trans(round(dx / kit.DBU), round(dy / kit.DBU)))

    def shift(data):
        instance = next(instance for instance in data["instances"] if instance["name"] == name)
        instance["x"] = round(instance["x"] + dx, 3)
        instance["y"] = round(instance["y"] + dy, 3)
    edit(block, move)
    rewrite(block, shift)
    found = faults(block)
    assert [fault.rule for fault in found] == ["ring.enclosure"] + also
    assert tap in found[0].text
    assert_inside(found[0], placed_box(block, name))


# INSTANCES, each judged on its own subcell

def move_gates(out, name, net, dx):
    """Move the poly of one device's gates in a pair's subcell by dx nm, bars and pads with them."""
    boxes = [gate.box for gate in check.pair_gates(subcell_shapes(out, name)) if gate.net == net]
    assert boxes

    def move(layout, top):
        cell = layout.cell(f"{NAME}_{name}")
        moved, kept = db.Region(), db.Region()
        for polygon in region(layout, cell, "poly").each():
            (moved if any(polygon.bbox().overlaps(box) for box in boxes) else kept).insert(polygon)
        replace(layout, cell, "poly", kept + moved.moved(dx, 0))
    edit(out, move)


@pytest.mark.parametrize("net, dx, found", [("ga", 6, ["centroid.x"]), ("gb", 6, ["centroid.x"]),
                                            ("gb", 10, ["centroid.x"]), ("gb", 5, [])])
def test_input_pair_centroid_limit(block, net, dx, found):
    move_gates(block, "input", net, dx)
    result = faults(block)
    assert [fault.rule for fault in result] == found
    for fault in result:
        assert "instance input" in fault.text
        assert_inside(fault, placed_box(block, "input"))


@pytest.mark.parametrize("name", ["input", "compensation"])
def test_pair_without_a_dummy_fails(block, name):
    dummy = check.pair_gates(subcell_shapes(block, name))[0]
    assert dummy.net == "b"

    def remove(layout, top):
        cell = layout.cell(f"{NAME}_{name}")
        poly = region(layout, cell, "poly")
        replace(layout, cell, "poly", db.Region([p for p in poly.each() if not p.bbox().overlaps(dummy.box)]))
    edit(block, remove)
    result = faults(block)
    assert "dummy.missing" in [fault.rule for fault in result]
    fault = next(fault for fault in result if fault.rule == "dummy.missing")
    assert f"instance {name}" in fault.text and "left end" in fault.text
    assert_inside(fault, placed_box(block, name))


@pytest.mark.parametrize("name, net", [("latch_n", "d1"), ("latch_n", "d2"), ("latch_p", "d1")])
def test_cross_route_5nm_longer_fails(block, name, net):
    """5 nm more at the lower end of the route's met2, which is a jog and not the bounding box's corner
    where the latch's devices are narrower than the route's turn"""
    route = subcell_shapes(block, name).of_net(net, "met2")
    bottom = route.bbox().bottom
    left = min(point.x for polygon in route.each() for point in polygon.each_point_hull() if point.y == bottom)

    def grow(layout, top):
        cell = layout.cell(f"{NAME}_{name}")
        cell.shapes(layout.layer(*kit.LAYERS["met2"])).insert(db.Box(left, bottom - 5, left + 320, bottom))
    edit(block, grow)
    result = faults(block)
    assert {fault.rule for fault in result} == {"cross.route"}
    for fault in result:
        assert f"instance {name}" in fault.text and "met2" in fault.text
        assert_inside(fault, placed_box(block, name))


# INPUTS

def assert_input(out, words):
    found = faults(out)
    assert [fault.rule for fault in found] == ["input"]
    assert words in found[0].text, found[0].text


@pytest.mark.parametrize("key, change", [("x", lambda value: round(value + 0.5, 3)),
                                         ("y", lambda value: round(value - 0.5, 3)),
                                         ("flip", lambda value: not value), ("mirror", lambda value: not value)])
def test_transform_unlike_the_gds_fails(block, key, change):
    value = change(described(block, "input")[key])
    rewrite(block, lambda data: described_in(data, "input").update({key: value}))
    assert described(block, "input")[key] == value
    assert_input(block, "is placed at")


def test_instance_moved_in_the_gds_only_fails(block):
    def move(layout, top):
        next(placed for placed in top.each_inst() if placed.cell.name == f"{NAME}_tail").transform(db.Trans(5, 0))
    edit(block, move)
    assert_input(block, "instance tail")


def test_cell_missing_from_the_gds_fails(block):
    rewrite(block, lambda data: data["instances"][0].update(cell=f"{NAME}_nothing"))
    assert_input(block, "holds no cell")


def test_instance_left_out_of_the_description_fails(block):
    rewrite(block, lambda data: data["instances"].pop(1))
    assert_input(block, "does not list")


@pytest.mark.parametrize("change, words", [
    (lambda data: data.update(spare=1), "key 'spare'"),
    (lambda data: data["instances"][2].update(spare=1), "key 'spare'"),
    (lambda data: data["rings"][0].update(spare=1), "key 'spare'"),
    (lambda data: data["instances"][2]["description"].update(spare=1), "key 'spare'"),
    (lambda data: data.pop("rings"), "key 'rings'"),
    (lambda data: data["instances"][2].pop("flip"), "key 'flip'"),
    (lambda data: described_in(data, "compensation")["description"].update(dummies=0), "dummies"),
    (lambda data: described_in(data, "compensation")["description"].update(primitive="mosfet"), "not part of a mosfet"),
    (lambda data: described_in(data, "compensation").update(x="7.81"), "key 'x'"),
    (lambda data: described_in(data, "compensation").update(x=7.8105), "off the database grid"),
    (lambda data: data["rings"][1].update(tap="nokit"), "tap 'nokit'"),
    (lambda data: ring_entry(data, "ntap").update(tap="ptap"), "tap kind twice"),
    (lambda data: data.update(ports=["clk", "clk"]), "key 'ports'"),
])
def test_description_read_strictly(block, change, words):
    rewrite(block, change)
    assert_input(block, words)


def test_missing_gds_fails(block):
    (block / "gds" / f"{NAME}.gds").unlink()
    assert_input(block, "no layout")


def test_garbled_gds_fails(block):
    path = block / "gds" / f"{NAME}.gds"
    path.write_bytes(path.read_bytes()[:200])
    assert_input(block, "not a readable GDS")


def test_missing_description_fails(block):
    (block / "desc" / f"{NAME}.json").unlink()
    assert_input(block, "no description")


def test_garbled_description_fails(block):
    path = block / "desc" / f"{NAME}.json"
    path.write_text(path.read_text()[:200])
    assert_input(block, "not a readable description")


# PORTS

def test_port_label_missing_fails(block):
    def unlabel(layout, top):
        shapes = top.shapes(layout.layer(*kit.LAYERS["met3.label"]))
        for shape in [shape for shape in shapes.each() if shape.text_string == "clk"]:
            shapes.erase(shape)
    edit(block, unlabel)
    found = faults(block)
    assert [fault.rule for fault in found] == ["pins"]
    assert "clk" not in found[0].text.split(" where ")[0]


def test_label_left_in_a_subcell_fails(block):
    def label(layout, top):
        layout.cell(f"{NAME}_tail").shapes(layout.layer(*kit.LAYERS["met1.label"])).insert(db.Text("d", db.Trans(0, 0)))
    edit(block, label)
    assert rules(block) == ["pins"]


# MIRROR: the symmetry that the description claims, held against the GDS

@pytest.fixture(scope="module")
def baseline(built):
    return faults(built)


def added(out, baseline):
    """The faults of a damaged copy that the built block does not have."""
    return [fault for fault in faults(out) if fault not in baseline]


def mirror_entry(out):
    return json.loads((out / "desc" / f"{NAME}.json").read_text())["mirror"]


def described_in(data, name):
    return next(instance for instance in data["instances"] if instance["name"] == name)


def shift(out, name, dx, dy):
    """Move one instance by dx, dy nm in the GDS and the description alike."""
    def move(layout, top):
        next(placed for placed in top.each_inst() if placed.cell.name == f"{NAME}_{name}").transform(db.Trans(dx, dy))

    def record(data):
        instance = next(instance for instance in data["instances"] if instance["name"] == name)
        instance["x"] = round(instance["x"] + dx * kit.DBU, 3)
        instance["y"] = round(instance["y"] + dy * kit.DBU, 3)
    edit(out, move)
    rewrite(out, record)


def shape_at(layout, top, layer, point):
    """The top cell's merged polygon on layer that holds point (dbu)."""
    (polygon,) = [polygon for polygon in region(layout, top, layer).merged().each() if polygon.inside(point)]
    return polygon


def label_point(layout, top, layer, text):
    labels = db.Texts(top.shapes(layout.layer(*kit.LAYERS[layer])))
    (found,) = [label for label in labels.each() if label.string == text]
    return db.Point(found.x, found.y)


def test_shifted_input_pair_fault_is_caught(tmp_path, baseline):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "arcus_cells", copy / "arcus_cells", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "designs" / "comparator").mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "comparator" / "layout.py", copy / "designs" / "comparator")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "shift_input_pair.patch")], cwd=copy,
                   check=True, capture_output=True)
    subprocess.run([sys.executable, "designs/comparator/layout.py", "--out", "build"], cwd=copy, check=True,
                   capture_output=True)
    found = added(copy / "build", baseline)
    assert [fault.rule for fault in found] == ["block.mirror.axis"]
    assert "instance input" in found[0].text and "+20.0 nm" in found[0].text


# The limit is half a grid step, 2.5 nm: 2 nm lies inside it, 3 nm and one whole step of 5 nm past it
@pytest.mark.parametrize("name, dx, dy, found", [
    ("tail", 2, 0, []), ("tail", -2, 0, []), ("tail", 3, 0, ["block.mirror.axis"]), ("tail", -3, 0, ["block.mirror.axis"]),
    ("input", 5, 0, ["block.mirror.axis"]), ("input", -5, 0, ["block.mirror.axis"]),
    ("input", 0, 10, []),                                   # up and down the axis is no fault of the mirror
    ("inverter_p_right", 2, 0, []), ("inverter_p_right", -2, 2, []),
    ("inverter_p_right", 3, 0, ["block.mirror.twin"]), ("inverter_p_right", 0, -3, ["block.mirror.twin"]),
    ("inverter_p_right", 5, 0, ["block.mirror.twin"]), ("reset_x_left", -5, 0, ["block.mirror.twin"]),
])
def test_instance_mirror_limit(block, baseline, name, dx, dy, found):
    shift(block, name, dx, dy)
    result = added(block, baseline)
    assert [fault.rule for fault in result] == found
    for fault in result:
        assert name in fault.text


@pytest.mark.parametrize("dx, dy, found", [(2, 0, []), (0, -2, []), (3, 0, ["block.mirror.route"]),
                                           (0, 3, ["block.mirror.route"]), (5, 0, ["block.mirror.route"]),
                                           (-100, 0, ["block.mirror.route"])])
def test_route_mirror_limit(block, baseline, dx, dy, found):
    """outn's met2 route, from the inverters to its pin at the top edge, moved as one polygon"""
    def move(layout, top):
        route = db.Region(shape_at(layout, top, "met2", label_point(layout, top, "met2.label", "outn")))
        replace(layout, top, "met2", region(layout, top, "met2").merged() - route + route.moved(dx, dy))
    edit(block, move)
    result = added(block, baseline)
    assert [fault.rule for fault in result] == found
    for fault in result:
        assert "met2" in fault.text


def test_track_via_drawn_as_a_plain_mirror_fails(block, baseline):
    """q's via onto the input pair's db track moved down to the height of p's via on da"""
    tracks = subcell_shapes(block, "input")
    da, db_ = (tracks.of_net(net, "met1").bbox().center() for net in ("da", "db"))
    axis = round(mirror_entry(block)["axis"] / kit.DBU)

    def move(layout, top):
        placed = next(placed for placed in top.each_inst() if placed.cell.name == f"{NAME}_input")
        height = (placed.cell_inst.trans * db_).y
        vias = region(layout, top, "via")
        (q,) = [polygon for polygon in vias.each()
                if polygon.bbox().center().y == height and polygon.bbox().left > axis]
        replace(layout, top, "via", vias - db.Region(q) + db.Region(q).moved(0, da.y - db_.y))
    edit(block, move)
    found = added(block, baseline)
    assert [fault.rule for fault in found] == ["block.mirror.route"]
    assert found[0].text.startswith("via ")


@pytest.mark.parametrize("dx, found", [(2, []), (-2, []), (3, ["outn", "outp"]), (-3, ["outn", "outp"]),
                                       (5, ["outn", "outp"])])
def test_port_label_mirror_limit(block, baseline, dx, found):
    """outn's label moved along the top edge: each of outp and outn then lacks its partner at its image"""
    def move(layout, top):
        shapes = top.shapes(layout.layer(*kit.LAYERS["met2.label"]))
        (label,) = [shape for shape in shapes.each() if shape.text_string == "outn"]
        label.text_trans = db.Trans(label.text_trans.disp + db.Vector(dx, 0))
    edit(block, move)
    result = added(block, baseline)
    assert {fault.rule for fault in result} <= {"block.mirror.label"}
    assert [fault.text.split()[2] for fault in result] == found


def delete_instance(out, name):
    def remove(layout, top):
        placed = next(placed for placed in top.each_inst() if placed.cell.name == f"{NAME}_{name}")
        index = placed.cell_index
        placed.delete()
        layout.delete_cell(index)
    edit(out, remove)
    rewrite(out, lambda data: data.update(instances=[item for item in data["instances"] if item["name"] != name]))


def test_twin_missing_fails(block, baseline):
    """The right PMOS inverter deleted from the block, and its pair from the mirror entry"""
    delete_instance(block, "inverter_p_right")
    rewrite(block, lambda data: data["mirror"].update(
        twins=[pair for pair in data["mirror"]["twins"] if "inverter_p_right" not in pair]))
    found = added(block, baseline)
    assert [fault.rule for fault in found] == ["block.mirror.twin"]
    assert "instance inverter_p_left is neither on the axis" in found[0].text
    assert_inside(found[0], placed_box(block, "inverter_p_left"))


def test_twin_named_but_not_placed_fails(block):
    delete_instance(block, "inverter_p_right")
    assert_input(block, "'inverter_p_right', which is no instance")


def test_twin_drawn_unlike_its_partner_fails(block, baseline):
    rewrite(block, lambda data: described_in(data, "reset_x_right")["description"].update(w=0.6))
    found = added(block, baseline)
    assert [fault.rule for fault in found] == ["block.mirror.twin"]
    assert "reset_x_right is not drawn as its twin reset_x_left" in found[0].text


def test_instance_left_out_of_the_mirror_entry_fails(block, baseline):
    rewrite(block, lambda data: data["mirror"]["centred"].remove("tail"))
    found = added(block, baseline)
    assert [fault.rule for fault in found] == ["block.mirror.twin"]
    assert "instance tail is neither" in found[0].text


def label_box(out, layer, text):
    """[left, bottom, right, top] in um of a 0.2 um square about a port label of the top cell."""
    layout, top = check.read_layout(out / "gds" / f"{NAME}.gds", NAME)
    point = label_point(layout, top, f"{layer}.label", text)
    x, y = point.x * kit.DBU, point.y * kit.DBU
    return [round(x - 0.1, 3), round(y - 0.1, 3), round(x + 0.1, 3), round(y + 0.1, 3)]


def first_exception(data, box=(1, 1, 2, 2)):
    """The mirror entry's first exception; the block draws none, so one on outp's pin is added"""
    if not data["mirror"]["exceptions"]:
        data["mirror"]["exceptions"].append({"name": "output feed", "instances": [], "region": {"met2": [list(box)]}})
    return data["mirror"]["exceptions"][0]


def test_excepted_route_missing_from_the_gds_fails(block):
    """An exception on outp's met2 pin, whose route is then deleted while the description still excepts it"""
    box = label_box(block, "met2", "outp")
    rewrite(block, lambda data: first_exception(data, box))
    assert faults(block) == []
    middle = db.Point(round((box[0] + box[2]) / 2 / kit.DBU), round((box[1] + box[3]) / 2 / kit.DBU))

    def remove(layout, top):
        route = db.Region(shape_at(layout, top, "met2", middle))
        replace(layout, top, "met2", region(layout, top, "met2").merged() - route)
    edit(block, remove)
    assert_input(block, "exception 'output feed': the met2 box")


def test_exception_of_an_unplaced_instance_fails(block):
    rewrite(block, lambda data: first_exception(data)["instances"].append("drive3_n"))
    assert_input(block, "'drive3_n', which is no instance")


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("mirror"), "key 'mirror' is missing"),
    (lambda data: data.update(mirror=None), "key 'mirror': not a mapping"),
    (lambda data: data["mirror"].update(spare=1), "key 'spare'"),
    (lambda data: data["mirror"].pop("twins"), "key 'twins' is missing"),
    (lambda data: data["mirror"].update(axis="11.53"), "key 'axis'"),
    (lambda data: data["mirror"].update(axis=11.5305), "off the database grid"),
    (lambda data: data["mirror"].update(centred="tail"), "key 'centred'"),
    (lambda data: data["mirror"]["centred"].append("inverter_n_left"), "lists instance 'inverter_n_left' twice"),
    (lambda data: data["mirror"]["twins"][0].pop(), "key 'twins'"),
    (lambda data: data["mirror"]["twins"].append(["tail", "tail"]), "key 'twins'"),
    (lambda data: data["mirror"].update(swap={"inp": "inn"}), "key 'swap'"),
    (lambda data: data["mirror"]["swap"].append(["inp", "outn"]), "names net 'inp' twice"),
    (lambda data: data["mirror"].update(exceptions={}), "key 'exceptions'"),
    (lambda data: first_exception(data).pop("region"), "key 'region' is missing"),
    (lambda data: first_exception(data).update(name=""), "key 'name'"),
    (lambda data: first_exception(data)["region"].update(poly=[[0, 0, 1, 1]]), "region layer 'poly'"),
    (lambda data: first_exception(data)["region"].update(met3=[]), "not a list of boxes"),
    (lambda data: first_exception(data)["region"]["met2"][0].pop(), "not a box"),
    (lambda data: first_exception(data)["region"]["met2"].append([2, 1, 1, 2]), "not a box"),
    (lambda data: first_exception(data)["region"]["met2"].append([1, 1, 2.0005, 2]), "off the database grid"),
    (lambda data: data["mirror"]["exceptions"].append(dict(first_exception(data), instances=[])), "listed twice"),
])
def test_mirror_entry_read_strictly(block, change, words):
    rewrite(block, change)
    assert_input(block, words)
