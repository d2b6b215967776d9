import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from arcus_cells import build, kit, reader
from arcus_cells.geometry import Drawing

from conftest import CASES, ROOT, SAMPLES

DESCRIPTIONS = reader.read(SAMPLES) + reader.read(CASES / "minimum.toml")
PAIRS = [description for description in DESCRIPTIONS if description.primitive == "pair"]
SIDES = ("ad", "as", "pd", "ps")


@dataclass
class Instance:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    values: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    text: str


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    build.build(DESCRIPTIONS, folder)
    return folder


def view(out, description, suffix):
    return out / suffix / f"{description.name}.{suffix}"


# SPICE

def read_spice(path):
    """The one subcircuit of a SPICE view, refusing anything it does not expect."""
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines and lines[0].lower().startswith(".subckt "), f"{path}: no .subckt line"
    assert lines[-1].lower() == ".ends", f"{path}: no .ends line"
    head = lines[0].split()
    instances = []
    for line in lines[1:-1]:
        words = line.split()
        assert words[0][0] in "Xx" and len(words) >= 6, f"{path}: not an instance: {line}"
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            assert equals, f"{path}: not a parameter: {word}"
            values[key.lower()] = float(value)
        instances.append(Instance(words[0], *words[1:5], words[5], values))
    return Subcircuit(head[1], head[2:], instances, text)


def expected_count(description):
    if description.primitive == "mosfet":
        return description.fingers
    if description.primitive == "cross":
        return 2 * (description.fingers + description.dummies)
    rows = description.rows
    return sum(len(row) for row in rows) * description.fingers + 2 * description.dummies * len(rows)


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda description: description.name)
def test_spice_matches_description(out, description):
    subcircuit = read_spice(view(out, description, "spice"))
    assert subcircuit.name == description.name
    assert subcircuit.ports == list(description.ports)
    assert not re.search(r"\bm\s*=", subcircuit.text, re.IGNORECASE)
    assert len(subcircuit.instances) == expected_count(description)
    for instance in subcircuit.instances:
        assert instance.model == kit.model(description.kind)
        assert instance.values["w"] == pytest.approx(description.w, abs=1e-9)
        assert instance.values["l"] == pytest.approx(description.l, abs=1e-9)
        for side in SIDES:
            assert instance.values[side] > 0, f"{instance.name} {side}"


@pytest.mark.parametrize("description", PAIRS, ids=lambda description: description.name)
def test_pair_drain_balance(out, description):
    instances = read_spice(view(out, description, "spice")).instances
    devices = {gate: [instance for instance in instances if instance.g == gate] for gate in ("ga", "gb", "b")}
    assert len(devices["ga"]) == len(devices["gb"]) == description.units * description.fingers
    assert len(devices["b"]) == 2 * description.dummies * len(description.rows)
    assert {instance.d for instance in devices["ga"]} == {"da"}
    assert {instance.d for instance in devices["gb"]} == {"db"}
    for side in ("ad", "pd"):
        a = sum(instance.values[side] for instance in devices["ga"])
        b = sum(instance.values[side] for instance in devices["gb"])
        assert a == pytest.approx(b, abs=1e-9), side


def test_spice_garbled_or_missing(out, tmp_path):
    text = view(out, DESCRIPTIONS[0], "spice").read_text()
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(AssertionError):
        read_spice(truncated)
    with pytest.raises(FileNotFoundError):
        read_spice(tmp_path / "absent.spice")


# LEF AGAINST GDS

def layer_named(layout, name):
    for index in layout.layer_indexes():
        if layout.get_info(index).name == name:
            return index
    raise AssertionError(f"no layer {name}")


def read_lef(path):
    """Macro name, outline and met1 pin regions by pin, through KLayout's LEF reader."""
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.lefdef_config.pin_property_name = "pin"
    layout.read(str(path), options)
    cells = list(layout.each_cell())
    assert len(cells) == 1, f"{path}: {len(cells)} macros"
    cell = cells[0]
    outline = db.Region(cell.shapes(layer_named(layout, "OUTLINE")))
    pins = {}
    for shape in cell.shapes(layer_named(layout, "met1.PIN")).each():
        pins.setdefault(shape.property("pin"), db.Region()).insert(shape.polygon)
    return cell.name, layout.dbu, outline.bbox(), {name: region.merged() for name, region in pins.items()}


def read_gds(path):
    """Cell name, bounding box, met1 pins by label and labelled met1 by label."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def shapes(name):
        return cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))

    labels = db.Texts(shapes("met1.label"))
    met1 = db.Region(shapes("met1")).merged()
    pins = {}
    for polygon in db.Region(shapes("met1.pin")).merged().each():
        nets = {text.string for text in labels.each() if polygon.inside(db.Point(text.x, text.y))}
        assert len(nets) == 1, f"{path}: pin shape {polygon} labelled {sorted(nets)}"
        pins.setdefault(nets.pop(), db.Region()).insert(polygon)
    labelled = {net: met1.interacting(labels.with_text(net, False)) for net in pins}
    return cell.name, layout.dbu, cell.bbox(), pins, labelled


def differences(lef_path, gds_path):
    """Every way the LEF abstract departs from the GDS cell."""
    name, dbu, outline, lef_pins = read_lef(lef_path)
    cell, gds_dbu, bbox, gds_pins, labelled = read_gds(gds_path)
    found = []
    if (name, dbu) != (cell, gds_dbu):
        found.append(f"macro {name} at {dbu} um against cell {cell} at {gds_dbu} um")
    if outline != bbox:
        found.append(f"size {outline} against {bbox}")
    if set(lef_pins) != set(gds_pins):
        found.append(f"pins {sorted(lef_pins)} against {sorted(gds_pins)}")
    for net in sorted(set(lef_pins) & set(gds_pins)):
        if not (lef_pins[net] ^ gds_pins[net]).is_empty():
            found.append(f"pin {net} against met1.pin")
        if not (lef_pins[net] ^ labelled[net]).is_empty():
            found.append(f"pin {net} against labelled met1")
    return found


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda description: description.name)
def test_lef_matches_gds(out, description):
    lef_path = view(out, description, "lef")
    assert set(read_lef(lef_path)[3]) == set(description.ports)
    assert differences(lef_path, view(out, description, "gds")) == []


def test_lef_departure_found(out, tmp_path):
    description = next(description for description in DESCRIPTIONS if description.name == "nmos_sample")
    gds_path = view(out, description, "gds")
    text = view(out, description, "lef").read_text()
    size = re.search(r"SIZE (\S+) BY", text).group(1)
    text = text.replace(f"SIZE {size} BY", f"SIZE {float(size) + 0.005:.3f} BY")
    pin = re.search(r"PIN g\n.*?RECT (\S+) ", text, re.DOTALL)
    text = text[:pin.start(1)] + f"{float(pin.group(1)) + 0.005:.3f}" + text[pin.end(1):]
    changed = tmp_path / "changed.lef"
    changed.write_text(text)
    found = differences(changed, gds_path)
    assert [line for line in found if line.startswith("size")]
    assert "pin g against met1.pin" in found


def test_lef_truncated_or_missing(out, tmp_path):
    description = DESCRIPTIONS[0]
    gds_path = view(out, description, "gds")
    text = view(out, description, "lef").read_text()
    truncated = tmp_path / "truncated.lef"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(RuntimeError):
        differences(truncated, gds_path)
    with pytest.raises(RuntimeError):
        differences(tmp_path / "absent.lef", gds_path)


def test_gds_truncated_or_missing(out, tmp_path):
    description = DESCRIPTIONS[0]
    lef_path = view(out, description, "lef")
    data = view(out, description, "gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    with pytest.raises(RuntimeError):
        differences(lef_path, truncated)
    with pytest.raises(RuntimeError):
        differences(lef_path, tmp_path / "absent.gds")


ARRAYS = [description for description in DESCRIPTIONS if description.primitive in ("array", "mirror")]


@pytest.mark.parametrize("description", ARRAYS, ids=lambda description: description.name)
def test_array_devices_have_their_units(out, description):
    instances = read_spice(view(out, description, "spice")).instances
    for letter, (drain, gate) in description.nets.items():
        fingers = [instance for instance in instances if instance.d == drain]
        assert len(fingers) == description.devices[letter] * description.fingers, drain
        assert {(instance.g, instance.s) for instance in fingers} == {(gate, "s")}


# PIN DIRECTIONS AND USES

def lef_pins(text):
    return {name: (direction, use) for name, direction, use in
            re.findall(r"PIN (\S+)\n\s+DIRECTION (\S+) ;\n\s+USE (\S+) ;", text)}


def test_lef_pins_default_to_inout_signal():
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    assert set(lef_pins(lef.text(drawing, "test")).values()) == {("INOUT", "SIGNAL")}


def test_lef_pins_take_a_given_direction_and_use():
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    first, second = drawing.ports[:2]
    pins = lef_pins(lef.text(drawing, "test", {first: ("INPUT", "SIGNAL"), second: ("INOUT", "GROUND")}))
    assert pins[first] == ("INPUT", "SIGNAL") and pins[second] == ("INOUT", "GROUND")
    assert all(value == ("INOUT", "SIGNAL") for port, value in pins.items() if port not in (first, second))


@pytest.mark.parametrize("pin", [("nosuch", ("INPUT", "SIGNAL")), (None, ("IN", "SIGNAL")), (None, ("INPUT", "VDD"))])
def test_lef_refuses_a_pin_that_is_no_port_or_no_lef_word(pin):
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    port = pin[0] or drawing.ports[0]
    with pytest.raises(ValueError, match=f"pin {port} as"):
        lef.text(drawing, "test", {port: pin[1]})


def test_comparator_lef_pins():
    text = (Path(__file__).resolve().parents[1] / "views" / "comparator.lef").read_text()
    assert lef_pins(text) == {"clk": ("INPUT", "SIGNAL"), "inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"),
                              "outp": ("OUTPUT", "SIGNAL"), "outn": ("OUTPUT", "SIGNAL"),
                              "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


# METALS OVER THE BLOCK

COMPARATOR_LEF = ROOT / "views" / "comparator.lef"
EDGE_PIN = ROOT / "tests" / "cases" / "lef" / "edge_pin.lef"
PIN_METALS = ("met1", "met2", "met3")
NARROW_SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3}     # um, m1.2, m2.2, m3.2
WIDE_SPACING = {"met1": 0.28, "met2": 0.28, "met3": 0.4}       # um, to metal wider than 3 um
WIDTH = {"met1": 0.14, "met2": 0.14, "met3": 0.3}              # um, m1.1, m2.1, m3.1


def macro(path):
    """Outline and shapes by layer name of a one-macro LEF, through KLayout's LEF reader."""
    layout = db.Layout()
    layout.read(str(path))
    cells = list(layout.each_cell())
    assert len(cells) == 1, f"{path}: {len(cells)} macros"
    shapes = {layout.get_info(index).name: db.Region(cells[0].shapes(index)) for index in layout.layer_indexes()}
    outline = shapes.get("OUTLINE", db.Region())
    assert not outline.is_empty(), f"{path}: no outline"
    return outline, shapes


def uncovered(path, layer):
    """The part of the macro's outline that its obstruction on layer leaves open."""
    outline, shapes = macro(path)
    return outline - shapes.get(f"{layer}.OBS", db.Region())


def nm(um_value):
    return round(um_value / kit.DBU)


def past_access(path, layer):
    """The open part of layer further than the wide-metal spacing from every pin on it."""
    _, shapes = macro(path)
    return uncovered(path, layer) - shapes.get(f"{layer}.PIN", db.Region()).sized(nm(WIDE_SPACING[layer]))


def wire_centres(path, layer, keep_from_pins=None):
    """Where the centre line of a least-width wire can run from outside the outline, keeping the wide-metal
    spacing from the obstruction and, if given, keep_from_pins from the pins."""
    outline, shapes = macro(path)
    # One database unit inside each spacing, since a rule is met at equality
    clear = nm(WIDE_SPACING[layer] + WIDTH[layer] / 2) - 1
    world = db.Region(outline.bbox().enlarged(4 * clear, 4 * clear))
    centres = world - shapes.get(f"{layer}.OBS", db.Region()).sized(clear)
    if keep_from_pins is not None:
        centres -= shapes.get(f"{layer}.PIN", db.Region()).sized(nm(keep_from_pins + WIDTH[layer] / 2) - 1)
    return centres.overlapping(world - outline), outline, shapes


def unreachable(path, layer):
    """Pin shapes on layer that no least-width wire from outside the outline can land on."""
    centres, _, shapes = wire_centres(path, layer)
    pins = shapes.get(f"{layer}.PIN", db.Region()).merged()
    return pins - pins.overlapping(centres)


def foreign_entry(path, layer):
    """Where a least-width wire of another net, clear of the pins and the obstruction, can enter the outline."""
    centres, outline, _ = wire_centres(path, layer, NARROW_SPACING[layer])
    return centres & outline


@pytest.fixture(scope="module")
def comparator_drawing():
    sys.path.insert(0, str(ROOT / "designs" / "comparator"))
    import layout
    built = layout.Comparator()
    built.block.moved_to_origin()
    return built.block.flat(), layout


def without_met4(text):
    return re.sub(r"        LAYER met4 ;\n(        RECT [^\n]*\n)+", "", text)


def test_comparator_lef_obstructs_met4_over_the_block():
    text = COMPARATOR_LEF.read_text()
    obstruction = re.search(r"(?s)\n    OBS\n(.*?)\n    END\n", text)[1]
    assert "LAYER met4 ;" in obstruction
    assert uncovered(COMPARATOR_LEF, "met4").is_empty()
    assert uncovered(COMPARATOR_LEF, "li1").is_empty()
    assert (uncovered(COMPARATOR_LEF, "met5") ^ macro(COMPARATOR_LEF)[0]).is_empty()


@pytest.mark.parametrize("layer", PIN_METALS)
def test_comparator_lef_is_open_only_at_the_pins(layer):
    assert not macro(COMPARATOR_LEF)[1].get(f"{layer}.PIN", db.Region()).is_empty()
    assert past_access(COMPARATOR_LEF, layer).is_empty()
    assert unreachable(COMPARATOR_LEF, layer).is_empty()
    assert foreign_entry(COMPARATOR_LEF, layer).is_empty()


def open_area(layer):
    return uncovered(COMPARATOR_LEF, layer).area() * kit.DBU ** 2


def test_comparator_lef_open_area_by_hand():
    # clk, 0.4 by 0.6 um at the bottom edge, with 0.4 um beside and above it less its own riser above the pin
    assert open_area("met3") == pytest.approx(1.2 * 1.0 - 0.4 * 0.4, abs=1e-6)

    # inp, inn, outp and outn, 0.32 by 0.6 um, with 0.28 um around each less the riser; the vdd straps run
    # 0.18 um beside outp and outn and take 0.1 by 0.715 um each from their openings
    pin = 0.88 * 0.88 - 0.32 * 0.28
    assert open_area("met2") == pytest.approx(4 * pin - 2 * 0.1 * 0.715, abs=1e-6)

    # The three rings, 0.29 um wide and 0.18 um inside the outline, each with a band of 0.28 um either side
    # clipped to the outline; the lower vdd ring's band overlaps the vss ring's by 0.18 um. Vias and routes
    # drawn within the bands stay obstructed, so the figure is an upper bound.
    bands = (11.66 * 4.16 - 10.16 * 2.56) + (11.66 * 20.79 - 10.16 * 19.09) + (11.66 * 7.82 - 10.16 * 6.22) - 11.66 * 0.18
    assert 0.98 * bands < open_area("met1") <= bands


@pytest.mark.parametrize("layer", PIN_METALS)
def test_an_opening_5_nm_past_the_spacing_is_found(tmp_path, monkeypatch, comparator_drawing, layer):
    from arcus_cells.views import lef
    drawing, layout = comparator_drawing
    path = tmp_path / "comparator.lef"
    path.write_text(lef.text(drawing, "test", layout.PINS, covered=layout.COVERED))
    assert past_access(path, layer).is_empty()
    monkeypatch.setitem(lef.CLEARANCE, layer, WIDE_SPACING[layer] + 0.005)
    path.write_text(lef.text(drawing, "test", layout.PINS, covered=layout.COVERED))
    past = past_access(path, layer)
    assert past.area() > 0 and past.sized(-3).is_empty()


def edge_pin(tmp_path, left):
    """The edge pin case with the obstruction left of its pin ending at left (um)."""
    text = EDGE_PIN.read_text()
    rect = "RECT 0.000 0.000 0.650 0.680 ;"
    assert text.count(rect) == 1
    path = tmp_path / "edge_pin.lef"
    path.write_text(text.replace(rect, f"RECT 0.000 0.000 {left:.3f} 0.680 ;"))
    return path


def test_edge_pin_open_by_the_wide_spacing():
    assert past_access(EDGE_PIN, "met2").is_empty()
    assert unreachable(EDGE_PIN, "met2").is_empty()
    assert foreign_entry(EDGE_PIN, "met2").is_empty()


def test_an_opening_5_nm_short_of_the_spacing_leaves_the_pin_unreached(tmp_path):
    path = edge_pin(tmp_path, 0.655)
    assert (unreachable(path, "met2") ^ macro(path)[1]["met2.PIN"]).is_empty()


def test_an_opening_that_takes_another_wire_is_found(tmp_path):
    # 0.14 um from the pin, 0.14 um of wire and 0.28 um from the obstruction
    assert foreign_entry(edge_pin(tmp_path, 0.375), "met2").is_empty()
    assert not foreign_entry(edge_pin(tmp_path, 0.370), "met2").is_empty()
    assert not past_access(edge_pin(tmp_path, 0.375), "met2").is_empty()


def test_met4_gap_found(tmp_path):
    text = COMPARATOR_LEF.read_text()
    missing = tmp_path / "missing.lef"
    missing.write_text(without_met4(text))
    assert "met4" not in missing.read_text()
    assert uncovered(missing, "met4").area() == uncovered(missing, "nosuch").area() > 0

    # 5 nm short of the right edge
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    short = tmp_path / "short.lef"
    full = f"RECT 0.000 0.000 {size[1]} {size[2]} ;"
    met4 = text.index("LAYER met4 ;")
    assert text.count(full, met4) == 1
    short.write_text(text[:met4] + text[met4:].replace(full, f"RECT 0.000 0.000 {float(size[1]) - 0.005:.3f} {size[2]} ;"))
    assert uncovered(short, "met4").area() == 5 * round(float(size[2]) * 1000)


@pytest.mark.parametrize("check", [uncovered, past_access, unreachable, foreign_entry])
def test_obstruction_checks_refuse_a_truncated_or_missing_lef(tmp_path, check):
    text = COMPARATOR_LEF.read_text()
    truncated = tmp_path / "truncated.lef"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(RuntimeError):
        check(truncated, "met2")
    with pytest.raises(RuntimeError):
        check(tmp_path / "absent.lef", "met2")


def test_lef_covers_a_named_upper_metal(tmp_path):
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    path = tmp_path / "covered.lef"
    path.write_text(lef.text(drawing, "test", covered=("met4",)))
    assert uncovered(path, "met4").is_empty()
    path.write_text(lef.text(drawing, "test"))
    assert not uncovered(path, "met4").is_empty()


@pytest.mark.parametrize("layer", ["poly", "nosuch"])
def test_lef_refuses_to_cover_a_layer_that_is_no_metal(layer):
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    with pytest.raises(ValueError, match=f"{layer} is not a metal"):
        lef.text(drawing, "test", covered=(layer,))


def pin_inside(depth):
    """A 2 um square cell with one met1 pin depth um inside its left edge."""
    drawing = Drawing("inside", ("a",))
    drawing.add("li1", 0, 0, 2000, 2000)
    drawing.pin(drawing.add("met1", nm(depth), 800, nm(depth) + 140, 1200, "a"), "a")
    return drawing


def test_lef_covers_a_pin_metal_but_the_pin(tmp_path):
    from arcus_cells.views import lef
    path = tmp_path / "inside.lef"
    path.write_text(lef.text(pin_inside(0.18), "test", covered=("met1",)))
    assert not uncovered(path, "met1").is_empty()
    assert past_access(path, "met1").is_empty()
    assert unreachable(path, "met1").is_empty()
    assert foreign_entry(path, "met1").is_empty()


def test_lef_refuses_a_pin_5_nm_deeper_than_its_opening():
    from arcus_cells.views import lef
    assert "LAYER met1 ;" in lef.text(pin_inside(0.28), "test", covered=("met1",))
    with pytest.raises(ValueError, match=r"pin a on met1 lies 0.285 um inside the outline"):
        lef.text(pin_inside(0.285), "test", covered=("met1",))
