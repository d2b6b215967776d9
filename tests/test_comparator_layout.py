import re
import shutil
import subprocess
import sys
from collections import Counter

import pytest

from arcus_cells import kit
from arcus_cells.geometry import Drawing

from conftest import ROOT

sys.path.insert(0, str(ROOT / "designs" / "comparator"))
import layout  # noqa: E402

FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def comparator():
    built = layout.Comparator()
    built.block.moved_to_origin()
    return built


def mirror_boxes(rects, axis):
    return sorted((layer, (2 * axis - right, bottom, 2 * axis - left, top)) for layer, (left, bottom, right, top) in rects)


def axis_of(comparator):
    diffusion = comparator.block.instances["input"].placed.on("diff")[0]
    return (diffusion.left + diffusion.right) // 2


# SYMMETRY

# The via stacks onto the pairs' own tracks: net, riser column, instance and track of A. The partner's stack
# sits on B's track, above or below A's, so each is mirrored and lifted onto that track. The gate tracks cross
# at the pair's middle, so inp's and inn's vias are plain mirror images and are not listed.
TRACK_VIAS = [("p", layout.P_RISER, "input", "da")]
PARTNER_TRACK = {"da": "db"}
VIA_STACK = ("met1", "via", "met2")


def route_differences(comparator, top, net):
    """Whole boxes of net, mirrored, that its partner lacks, and the partner's boxes left over."""
    axis = axis_of(comparator)
    ours = [(rect.layer, rect.box) for rect in top.rects if rect.net == net]
    theirs = [(rect.layer, rect.box) for rect in top.rects if rect.net == layout.SWAP[net]]
    lifts, missing = {}, []
    for owner, riser, instance, track in TRACK_VIAS:
        if owner != net:
            continue
        x = axis + layout.um(riser)
        y = layout.centre_y(comparator.track(instance, track))
        lift = layout.centre_y(comparator.track(instance, PARTNER_TRACK[track])) - y
        for layer in VIA_STACK:
            found = [box for on, box in ours if on == layer and (box[0] + box[2], box[1] + box[3]) == (2 * x, 2 * y)]
            if len(found) == 1:
                lifts[(layer, found[0])] = lift
            else:
                missing.append((layer, (x, y)))
    expected = Counter()
    for layer, (left, bottom, right, top_edge) in ours:
        lift = lifts.get((layer, (left, bottom, right, top_edge)), 0)
        expected[(layer, (2 * axis - right, bottom + lift, 2 * axis - left, top_edge + lift))] += 1
    found = Counter(theirs)
    return missing + sorted(expected - found) + sorted(found - expected)


@pytest.mark.parametrize("net", ["p", "x", "inp", "outp"])
def test_each_differential_route_mirrors_its_partner(comparator, net):
    """The top cell's routes of a net are its partner's mirror image, box for box. Only the via stacks of
    TRACK_VIAS sit at another height, each on the partner track of the pair."""
    assert any(rect.net == net for rect in comparator.block.top.rects)
    assert route_differences(comparator, comparator.block.top, net) == []


@pytest.mark.parametrize("net, layer, pick", [
    ("p", "met2", lambda rect: rect.height),                      # the riser
    ("p", "met1", lambda rect: rect.width),                       # the reach along the NMOS latch's s1 track
    ("p", "via", lambda rect: -rect.bottom),                      # the via onto the input pair's da track
    ("inp", "met2", lambda rect: rect.height),
])
def test_route_moved_01um_breaks_the_mirror(comparator, net, layer, pick):
    top = comparator.block.top
    moved = max((rect for rect in top.rects if rect.net == net and rect.layer == layer), key=pick)
    copy = Drawing(top.name, top.ports, rects=[rect.moved(0, 100) if rect is moved else rect for rect in top.rects])
    assert route_differences(comparator, copy, net) != []


def test_devices_of_the_differential_path_sit_on_the_axis_or_mirrored(comparator):
    instances = comparator.block.instances
    axis = axis_of(comparator)
    for name in ("compensation", "tail", "latch_n", "latch_p"):
        diff = instances[name].placed.on("diff")
        assert min(r.left for r in diff) + max(r.right for r in diff) == 2 * axis, name
    for name in ("inverter_n", "inverter_p", "reset_x", "reset_p"):
        left = instances[f"{name}_left"].placed
        right = instances[f"{name}_right"].placed
        for layer in ("diff", "poly", "li1", "met1"):
            assert mirror_boxes([(layer, r.box) for r in left.on(layer)], axis) == \
                sorted((layer, r.box) for r in right.on(layer)), (name, layer)


# PORTS

def test_ports_at_the_cell_edges(comparator):
    left, bottom, right, top = comparator.block.flat().bbox()
    pins = {}
    for pin in comparator.block.top.pins:
        pins.setdefault(pin.net, []).append(pin)
    assert set(pins) == set(layout.PORTS)
    for net in ("inp", "inn"):
        assert any(pin.bottom == bottom and pin.layer == "met2.pin" for pin in pins[net]), net
    for net in ("outp", "outn"):
        assert any(pin.top == top and pin.layer == "met2.pin" for pin in pins[net]), net
    # the clock enters at the bottom on the axis, so that both halves see the same path
    assert any(pin.bottom == bottom and pin.layer == "met3.pin" and pin.left + pin.right == left + right
               for pin in pins["clk"])
    for net in ("vdd", "vss"):
        assert all(pin.layer == "met1.pin" for pin in pins[net]), net


def test_no_metal_above_met3(comparator):
    layers = {rect.layer for rect in comparator.block.flat().rects}
    assert layers <= set(kit.LAYERS) - {"met4", "met5"}
    assert not {"via3", "met4"} & layers


def test_lef_pins_on_their_metals(tmp_path):
    text = layout.build(tmp_path)["lef"].read_text()
    for port, metal in (("clk", "met3"), ("inp", "met2"), ("outn", "met2"), ("vss", "met1"), ("vdd", "met1")):
        block = re.search(rf"(?s)PIN {port}\n.*?END {port}\n", text)[0]
        assert re.findall(r"LAYER (\w+) ;", block) == [metal], port
    obstruction = re.search(r"(?s)\n    OBS\n(.*?)\n    END\n", text)[1]
    assert set(re.findall(r"LAYER (\w+) ;", obstruction)) == {"li1", "met1", "met2", "met3", "met4"}


# FAULTS: each patched copy must still match its schematic, so that only its spec row can catch it

def project_copy(tmp_path):
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return copy


@pytest.mark.parametrize("patch", ["half_input_width.patch", "output_on_p.patch"])
def test_fault_copy_passes_lvs(tmp_path, patch):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, and LVS of the faulted copy cannot run")
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run([sys.executable, "designs/comparator/layout.py", "--out", "build"], cwd=copy, check=True,
                   capture_output=True)
    done = subprocess.run(["signoff", "run", "signoff/comparator.toml", "--only", "lvs"], cwd=copy,
                          capture_output=True, text=True, timeout=600)
    assert re.search(r"(?m)^PASS +lvs ", done.stdout), done.stdout[-3000:]
