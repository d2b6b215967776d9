import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from arcus_cells import build, kit, reader

from conftest import CASES, SAMPLES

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


# MET4 OVER THE BLOCK

COMPARATOR_LEF = Path(__file__).resolve().parents[1] / "views" / "comparator.lef"


def uncovered(path, layer):
    """The part of the macro's outline that its obstruction on layer leaves open, through KLayout's LEF reader."""
    layout = db.Layout()
    layout.read(str(path))
    cells = list(layout.each_cell())
    assert len(cells) == 1, f"{path}: {len(cells)} macros"
    outline = db.Region(cells[0].shapes(layer_named(layout, "OUTLINE")))
    assert not outline.is_empty(), f"{path}: no outline"
    names = {layout.get_info(index).name: index for index in layout.layer_indexes()}
    obstruction = db.Region()
    if f"{layer}.OBS" in names:
        obstruction.insert(cells[0].shapes(names[f"{layer}.OBS"]))
    return outline - obstruction


def without_met4(text):
    return re.sub(r"        LAYER met4 ;\n(        RECT [^\n]*\n)+", "", text)


def test_comparator_lef_obstructs_met4_over_the_block():
    text = COMPARATOR_LEF.read_text()
    obstruction = re.search(r"(?s)\n    OBS\n(.*?)\n    END\n", text)[1]
    assert "LAYER met4 ;" in obstruction
    assert uncovered(COMPARATOR_LEF, "met4").is_empty()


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
    assert text.count(full) == 1
    short.write_text(text.replace(full, f"RECT 0.000 0.000 {float(size[1]) - 0.005:.3f} {size[2]} ;"))
    assert uncovered(short, "met4").area() == 5 * round(float(size[2]) * 1000)


def test_met4_check_refuses_a_truncated_or_missing_lef(tmp_path):
    text = COMPARATOR_LEF.read_text()
    truncated = tmp_path / "truncated.lef"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(RuntimeError):
        uncovered(truncated, "met4")
    with pytest.raises(RuntimeError):
        uncovered(tmp_path / "absent.lef", "met4")


def test_lef_covers_a_named_upper_metal(tmp_path):
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    path = tmp_path / "covered.lef"
    path.write_text(lef.text(drawing, "test", covered=("met4",)))
    assert uncovered(path, "met4").is_empty()
    path.write_text(lef.text(drawing, "test"))
    assert not uncovered(path, "met4").is_empty()


@pytest.mark.parametrize("layer", ["met3", "nosuch"])
def test_lef_refuses_to_cover_a_pin_metal_or_unknown_layer(layer):
    from arcus_cells.views import lef
    drawing = build.draw(reader.read_files([SAMPLES])[0])
    with pytest.raises(ValueError, match=f"{layer} is not a metal above the pins"):
        lef.text(drawing, "test", covered=(layer,))
