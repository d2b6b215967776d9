import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from arcus_cells import build, check, cli, kit, reader
from arcus_cells.describe import MatchedPair, Mosfet, to_dict
from arcus_cells.geometry import Drawing
from arcus_cells.primitives.device_array import draw_row
from arcus_cells.primitives.mosfet import ringed
from arcus_cells.views import gds

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "designs" / "library" / "samples.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build.build(reader.read(SAMPLES), out)
    return out


def private_copy(folder, *cells):
    """Copies of built cells, each as (build folder, name), for one test to damage."""
    for view, suffix in (("gds", "gds"), ("desc", "json")):
        (folder / view).mkdir(exist_ok=True)
        for source, name in cells:
            shutil.copy(source / view / f"{name}.{suffix}", folder / view)
    return folder


@pytest.fixture
def pair(built, tmp_path):
    return private_copy(tmp_path, (built, "pair_n"))


def rules(out, name="pair_n"):
    return [fault.rule for fault in check.check_cell(name, out)]


def edit(out, name, change):
    """Apply change(layout, cell) to a built GDS in place."""
    path = out / "gds" / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(name))
    layout.write(str(path))


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*kit.LAYERS[layer])))


def replace(layout, cell, layer, shapes):
    index = layout.layer(*kit.LAYERS[layer])
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def gates_on(out, name, net):
    layout, cell = check.read_layout(out / "gds" / f"{name}.gds", name)
    shapes = check.Shapes(layout, cell)
    return [gate.box for gate in check.pair_gates(shapes) if gate.net == net]


# SAMPLES

@pytest.mark.parametrize("name", ["pair_n", "nmos_sample", "pmos_sample"])
def test_samples_pass(built, name):
    assert check.check_cell(name, built) == []


def test_command_line(built, capsys):
    assert cli.main(["check", "pair_n", "--out", str(built)]) == 0
    assert "pair_n: PASS" in capsys.readouterr().out


# RING

def test_closed_ring_passes(pair):
    assert rules(pair) == []


def test_ring_with_5nm_gap_fails(pair):
    def cut(layout, cell):
        tap = region(layout, cell, "tap")
        box = tap.bbox()
        middle = (box.bottom + box.top) // 2
        replace(layout, cell, "tap", tap - db.Region(db.Box(box.left, middle, box.left + 1000, middle + 5)))
    edit(pair, "pair_n", cut)
    faults = check.check_cell("pair_n", pair)
    assert [fault.rule for fault in faults] == ["ring.open"]
    assert faults[0].x < 0.5


def test_deleted_ring_fails(pair, capsys):
    edit(pair, "pair_n", lambda layout, cell: replace(layout, cell, "tap", db.Region()))
    assert rules(pair) == ["ring.missing"]
    assert cli.main(["check", "pair_n", "--out", str(pair)]) == 1
    assert "ring.missing" in capsys.readouterr().out


def test_ring_of_wrong_implant_fails(pair):
    def swap(layout, cell):
        tap = region(layout, cell, "tap")
        replace(layout, cell, "psdm", region(layout, cell, "psdm") - tap.sized(200))
    edit(pair, "pair_n", swap)
    assert rules(pair) == ["ring.missing"]


def test_diffusion_outside_ring_fails(pair):
    def grow(layout, cell):
        tap = region(layout, cell, "tap")
        box = tap.bbox()
        stray = db.Box(box.right + 500, box.bottom, box.right + 1500, box.bottom + 1000)
        replace(layout, cell, "diff", region(layout, cell, "diff") + db.Region(stray))
    edit(pair, "pair_n", grow)
    faults = check.check_cell("pair_n", pair)
    assert "ring.enclosure" in [fault.rule for fault in faults]
    assert faults[0].x > 14.8


# CENTROIDS

def shift_gates(out, net, dx):
    """Move the poly of one device's gates by dx nm, bars and pads with them."""
    boxes = gates_on(out, "pair_n", net)

    def move(layout, cell):
        poly = region(layout, cell, "poly")
        moved = db.Region()
        kept = db.Region()
        for polygon in poly.each():
            if any(polygon.bbox().overlaps(box) for box in boxes):
                moved.insert(polygon.moved(dx, 0))
            else:
                kept.insert(polygon)
        replace(layout, cell, "poly", kept + moved)
    edit(out, "pair_n", move)


def shorten_gates(out, net, dy):
    """Notch the diffusion under one device's gates at the top by 2 dy, so their centres drop by dy."""
    boxes = gates_on(out, "pair_n", net)

    def notch(layout, cell):
        diff = region(layout, cell, "diff")
        for box in boxes:
            diff -= db.Region(db.Box(box.left, box.top - 2 * dy, box.right, box.top))
        replace(layout, cell, "diff", diff)
    edit(out, "pair_n", notch)


@pytest.mark.parametrize("net", ["ga", "gb"])
def test_centroids_10nm_apart_in_x_fail(pair, net):
    shift_gates(pair, net, 10)
    assert rules(pair) == ["centroid.x"]


@pytest.mark.parametrize("net", ["ga", "gb"])
def test_centroids_10nm_apart_in_y_fail(pair, net):
    shorten_gates(pair, net, 10)
    assert rules(pair) == ["centroid.y"]


def test_centroids_6nm_apart_in_x_fail(pair):
    shift_gates(pair, "gb", 6)
    assert rules(pair) == ["centroid.x"]


def test_centroids_6nm_apart_in_y_fail(pair):
    shorten_gates(pair, "ga", 6)
    assert rules(pair) == ["centroid.y"]


def test_centroids_5nm_apart_in_x_pass(pair):
    shift_gates(pair, "gb", 5)
    assert rules(pair) == []


def test_centroids_5nm_apart_in_y_pass(pair):
    shorten_gates(pair, "gb", 5)
    assert rules(pair) == []


# DUMMIES AND DRAIN BALANCE

BALANCED = (["b", "s", "da", "s", "db", "s", "db", "s", "da", "s", "b"],
            ["b", "ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga", "b"])
SINGLE_AB = (["b", "da", "s", "db", "s", "da", "b"], ["b", "ga", "gb", "gb", "ga", "b"])
SINGLE_BA = (["b", "db", "s", "da", "s", "db", "b"], ["b", "gb", "ga", "ga", "gb", "b"])
UNDUMMIED = (["s", "da", "s", "db", "s", "db", "s", "da", "s"], ["ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga"])


def one_row(out, pattern):
    """A pair row drawn straight from the row drawer, past the description's own rules.

    The description beside it is a valid two-finger pair, which a single-finger drawing departs from.
    """
    strips, gates = pattern
    drawing = Drawing("row_pair", ("da", "db", "ga", "gb", "s", "b"))
    names = [f"M{index}" for index in range(len(gates))]
    row = draw_row(drawing, "nfet", 1.0, 1.0, strips, gates, names, {"s"},
                   top=["da", "db", "s"], bottom=["ga", "gb"], ring="b")
    drawing = ringed(drawing, row, "nfet")
    for view in ("gds", "desc"):
        (out / view).mkdir(exist_ok=True)
    gds.write(drawing, out / "gds" / "row_pair.gds")
    description = to_dict(MatchedPair("row_pair", "nfet", 1.0, 1.0, fingers=2, units=2, dummies=1))
    (out / "desc" / "row_pair.json").write_text(json.dumps(description))


def drains(out):
    layout, cell = check.read_layout(out / "gds" / "row_pair.gds", "row_pair")
    shapes = check.Shapes(layout, cell)
    gates = check.pair_gates(shapes)
    return [check.drain_figures(shapes, gates, net, "b") for net in ("da", "db")]


def test_balanced_two_finger_row_passes(tmp_path):
    one_row(tmp_path, BALANCED)
    assert rules(tmp_path, "row_pair") == []


@pytest.mark.parametrize("pattern, heavy", [(SINGLE_AB, 0), (SINGLE_BA, 1)])
def test_single_finger_row_is_unbalanced(tmp_path, pattern, heavy):
    one_row(tmp_path, pattern)
    found = rules(tmp_path, "row_pair")
    assert {"drain.perimeter", "drain.dummy_adjacency"} <= set(found)
    assert all(rule.startswith("drain.") for rule in found)
    figures = drains(tmp_path)
    assert figures[heavy]["dummy_adjacency"] == 2 and figures[1 - heavy]["dummy_adjacency"] == 0
    assert figures[heavy]["perimeter"] > figures[1 - heavy]["perimeter"]
    fault = next(fault for fault in check.check_cell("row_pair", tmp_path) if fault.rule == "drain.perimeter")
    point = db.Point(round(fault.x / kit.DBU), round(fault.y / kit.DBU))
    assert any(strip.bbox().contains(point) for strip in figures[heavy]["strips"])


def test_missing_dummies_fail(tmp_path):
    one_row(tmp_path, UNDUMMIED)
    assert set(rules(tmp_path, "row_pair")) == {"dummy.missing"}


# INPUTS

def test_missing_gds_fails(pair):
    (pair / "gds" / "pair_n.gds").unlink()
    faults = check.check_cell("pair_n", pair)
    assert [fault.rule for fault in faults] == ["input"]
    assert "no layout" in faults[0].text


def test_garbled_gds_fails(pair):
    path = pair / "gds" / "pair_n.gds"
    path.write_bytes(path.read_bytes()[:200])
    assert rules(pair) == ["input"]


def test_missing_description_fails(pair):
    (pair / "desc" / "pair_n.json").unlink()
    assert rules(pair) == ["input"]


@pytest.mark.parametrize("view, words", [("gds/pair_n.gds", "a directory, not a GDS file"),
                                         ("desc/pair_n.json", "a directory, not a description")])
def test_directory_in_place_of_an_input_is_refused_in_one_line(pair, capsys, view, words):
    path = pair / view
    path.unlink()
    path.mkdir()
    assert cli.main(["check", "pair_n", "--out", str(pair)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"pair_n: input at (0.000, 0.000): {path}: {words}", "pair_n: FAIL"]


def test_garbled_description_fails(pair):
    path = pair / "desc" / "pair_n.json"
    path.write_text(path.read_text()[:40])
    assert rules(pair) == ["input"]


def test_description_without_key_fails(pair):
    path = pair / "desc" / "pair_n.json"
    data = json.loads(path.read_text())
    del data["dummies"]
    path.write_text(json.dumps(data))
    faults = check.check_cell("pair_n", pair)
    assert [fault.rule for fault in faults] == ["input"]
    assert "dummies" in faults[0].text


def test_unknown_cell_fails(built, capsys):
    assert cli.main(["check", "no_such_cell", "--out", str(built)]) == 1
    assert "input" in capsys.readouterr().out


def rewrite(out, name, **change):
    path = out / "desc" / f"{name}.json"
    data = json.loads(path.read_text())
    data.update(change)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("primitive", ["Pair", "mosfet", "nokit", None])
def test_moved_pair_under_another_primitive_fails(pair, primitive):
    """B units 10 nm off centre, and a description that would no longer look at the pattern"""
    shift_gates(pair, "gb", 10)
    assert rules(pair) == ["centroid.x"]
    rewrite(pair, "pair_n", primitive=primitive)
    faults = check.check_cell("pair_n", pair)
    assert [fault.rule for fault in faults] == ["input"]
    assert "key 'primitive'" in faults[0].text or "not part of a mosfet" in faults[0].text


@pytest.mark.parametrize("change, key", [(dict(dummies=0), "dummies"), (dict(fingers=1), "fingers"),
                                         (dict(ports=["da", "db", "g", "s", "b"]), "ports"),
                                         (dict(ring={"net": "b", "tap": "ntap"}), "ring")])
def test_description_that_no_pair_builds_fails(pair, change, key):
    rewrite(pair, "pair_n", **change)
    faults = check.check_cell("pair_n", pair)
    assert [fault.rule for fault in faults] == ["input"]
    assert key in faults[0].text


def test_valid_mosfet_description_of_a_pair_layout_fails(pair):
    mosfet = to_dict(Mosfet("pair_n", "nfet", 1.0, 1.0, fingers=8))
    (pair / "desc" / "pair_n.json").write_text(json.dumps(mosfet))
    faults = check.check_cell("pair_n", pair)
    assert "pins" in [fault.rule for fault in faults]


# ARRAYS AND MIRRORS

SIZES = ROOT / "designs" / "library" / "sizes.toml"


@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    build.build([d for d in reader.read(SIZES) if d.primitive in ("array", "mirror")], out)
    return out


@pytest.fixture
def array_copy(built, arrays, tmp_path):
    return private_copy(tmp_path, (built, "mirror_p"), (arrays, "array_p3"))


def shift_device(out, name, drain, dx):
    """Move the poly of one device's gates, found by the drain beside them, by dx nm."""
    layout, cell = check.read_layout(out / "gds" / f"{name}.gds", name)
    boxes = [gate.box for gate in check.pair_gates(check.Shapes(layout, cell)) if gate.drain == drain]
    assert boxes

    def move(layout, cell):
        poly = region(layout, cell, "poly")
        moved, kept = db.Region(), db.Region()
        for polygon in poly.each():
            (moved if any(polygon.bbox().overlaps(box) for box in boxes) else kept).insert(polygon)
        replace(layout, cell, "poly", kept + moved.moved(dx, 0))
    edit(out, name, move)


@pytest.mark.parametrize("name", ["mirror_n", "mirror_p", "mirror_nmin", "mirror_row64", "array_nmin", "array_p3",
                                  "array_row64"])
def test_arrays_pass(built, arrays, name):
    out = built if (built / "gds" / f"{name}.gds").exists() else arrays
    assert check.check_cell(name, out) == []


@pytest.mark.parametrize("name, drain, faults", [("mirror_p", "dref", 2), ("mirror_p", "dout1", 1),
                                                 ("mirror_p", "dout2", 1), ("array_p3", "da", 2), ("array_p3", "dc", 1)])
def test_one_device_6nm_off_centre_fails(array_copy, name, drain, faults):
    """Each device is held against the first, so moving the first puts every other one off"""
    shift_device(array_copy, name, drain, 6)
    assert rules(array_copy, name) == ["centroid.x"] * faults


@pytest.mark.parametrize("name, drain", [("mirror_p", "dout2"), ("array_p3", "dc")])
def test_one_device_5nm_off_centre_passes(array_copy, name, drain):
    shift_device(array_copy, name, drain, 5)
    assert rules(array_copy, name) == []


def test_mirror_under_a_pair_description_fails(array_copy):
    path = array_copy / "desc" / "mirror_p.json"
    data = json.loads(path.read_text())
    data["primitive"] = "pair"
    path.write_text(json.dumps(data))
    assert rules(array_copy, "mirror_p") == ["input"]


# CROSS-COUPLED PAIR

@pytest.fixture
def cross(built, tmp_path):
    return private_copy(tmp_path, (built, "cross_n"))


def net_shapes(out, net, layer):
    layout, cell = check.read_layout(out / "gds" / "cross_n.gds", "cross_n")
    return check.Shapes(layout, cell).of_net(net, layer)


@pytest.mark.parametrize("name", ["cross_n", "cross_p"])
def test_cross_samples_pass(built, name):
    assert check.check_cell(name, built) == []


@pytest.mark.parametrize("name", ["cross_nmin", "cross_pwide", "cross_row64"])
def test_cross_sizes_pass(tmp_path, name):
    build.build([d for d in reader.read(SIZES) if d.name == name], tmp_path)
    assert check.check_cell(name, tmp_path) == []


def test_gate_5nm_off_its_mirror_fails(cross):
    def move(layout, cell):
        poly = region(layout, cell, "poly")
        first = min(poly.each(), key=lambda polygon: polygon.bbox().left)
        replace(layout, cell, "poly", (poly - db.Region(first)) + db.Region(first).moved(5, 0))
    edit(cross, "cross_n", move)
    assert set(rules(cross, "cross_n")) == {"cross.mirror"}


@pytest.mark.parametrize("net", ["d1", "d2"])
def test_route_5nm_longer_on_one_layer_fails(cross, net):
    """One grid step more met2 on either net, in both orders"""
    route = net_shapes(cross, net, "met2").bbox()

    def grow(layout, cell):
        cell.shapes(layout.layer(*kit.LAYERS["met2"])).insert(
            db.Box(route.left, route.bottom - 5, route.left + 320, route.bottom))
    edit(cross, "cross_n", grow)
    faults = check.check_cell("cross_n", cross)
    assert {fault.rule for fault in faults} == {"cross.route"}
    assert all("met2" in fault.text for fault in faults)


def test_both_routes_across_the_axis_on_one_layer_fail(cross):
    """A met1 branch of d2, joined to its met2 by a via, that crosses the axis beside d1's met1"""
    route = net_shapes(cross, "d2", "met2").bbox()
    x, y = route.right - 160, route.bottom + 320 + 80          # above d1's met1 crossing, under the tracks

    def branch(layout, cell):
        axis = (cell.bbox().left + cell.bbox().right) // 2
        cell.shapes(layout.layer(*kit.LAYERS["met1"])).insert(db.Box(axis - 200, y - 50, x + 160, y + 50))
        cell.shapes(layout.layer(*kit.LAYERS["via"])).insert(db.Box(x - 75, y - 50, x + 75, y + 50))
    edit(cross, "cross_n", branch)
    found = check.check_cell("cross_n", cross)
    assert "cross.axis" in [fault.rule for fault in found]
    assert "d2 on ['met1', 'met2']" in next(fault.text for fault in found if fault.rule == "cross.axis")


def test_sources_shorted_fail(cross):
    one, two = net_shapes(cross, "s1", "met1").bbox(), net_shapes(cross, "s2", "met1").bbox()

    def short(layout, cell):
        top = min(one.top, two.top)
        cell.shapes(layout.layer(*kit.LAYERS["met1"])).insert(db.Box(one.right - 10, top - 260, two.left + 10, top))
    edit(cross, "cross_n", short)
    assert "cross.sources" in rules(cross, "cross_n")


def test_lengthened_route_fault_is_caught(cross):
    import subprocess
    import sys
    subprocess.run([sys.executable, ROOT / "tests" / "faults" / "lengthen_cross_route.py",
                    cross / "gds" / "cross_n.gds", "cross_n"], check=True)
    assert set(rules(cross, "cross_n")) == {"cross.route"}


# TWO ROWS

@pytest.fixture
def two_rows(built, tmp_path):
    return private_copy(tmp_path, (built, "pair_n2"))


@pytest.mark.parametrize("name", ["pair_n2", "pair_p"])
def test_two_row_samples_pass(built, name):
    assert check.check_cell(name, built) == []


@pytest.mark.parametrize("name", ["pair_n2min", "pair_row64two", "array_two", "mirror_two"])
def test_two_row_sizes_pass(tmp_path, name):
    build.build([d for d in reader.read(SIZES) if d.name == name], tmp_path)
    assert check.check_cell(name, tmp_path) == []


@pytest.mark.parametrize("drain, dx, found", [("da", 6, ["centroid.x"]), ("db", 6, ["centroid.x"]), ("db", 5, [])])
def test_two_row_centroid_limit(two_rows, drain, dx, found):
    shift_device(two_rows, "pair_n2", drain, dx)
    assert [rule for rule in rules(two_rows, "pair_n2") if rule.startswith("centroid")] == found


def test_two_row_drains_balanced(two_rows):
    layout, cell = check.read_layout(two_rows / "gds" / "pair_n2.gds", "pair_n2")
    shapes = check.Shapes(layout, cell)
    gates = check.pair_gates(shapes)
    a, b = (check.drain_figures(shapes, gates, net, "b") for net in ("da", "db"))
    assert {row for row in (gate.row for gate in gates)} == {0, 1}
    for figure in ("area", "perimeter", "gate_edges", "dummy_adjacency"):
        assert a[figure] == pytest.approx(b[figure]), figure
    assert a["dummy_adjacency"] == 2
