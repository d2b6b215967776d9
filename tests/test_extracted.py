import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from arcus_cells import build, reader

from conftest import ROOT, SAMPLES

DESCRIPTIONS = reader.read(SAMPLES) + reader.read(ROOT / "designs" / "library" / "sizes.toml")
TOLERANCE = 0.01
CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = [{cells}]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"
"""


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A project folder with the built views and Magic's extraction of every cell beside them."""
    folder = tmp_path_factory.mktemp("extract")
    build.build(DESCRIPTIONS, folder / "build")
    names = [description.name for description in DESCRIPTIONS]
    (folder / "signoff").mkdir()
    (folder / "signoff" / "views.toml").write_text(CONFIG.format(cells=", ".join(f'"{n}"' for n in names)))
    subprocess.run(["signoff", "extract", "signoff/views.toml", *names], cwd=folder, check=True,
                   capture_output=True, text=True, timeout=300)
    return folder


def fingers(path):
    """Every finger of a netlist, keyed by its gate and its two diffusion nets.

    Each finger is (w, l, sides), with sides the (net, area, perimeter) of its two diffusions in net
    order, so a finger that Magic writes with drain and source the other way round still matches.
    A diffusion on the bulk net is left out: its junction has no bias, and Magic gives the whole
    area of such a net to one of its fingers.
    """
    found = defaultdict(list)
    for line in Path(path).read_text().splitlines():
        if line[:1] not in "Xx":
            continue
        words = line.split()
        d, g, s, b = words[1:5]
        values = dict(word.split("=") for word in words[6:])
        values = {key.lower(): float(value) for key, value in values.items()}
        sides = sorted(side for side in [(d, values["ad"], values["pd"]), (s, values["as"], values["ps"])]
                       if side[0] != b)
        found[(g, d, s) if d <= s else (g, s, d)].append((values["w"], values["l"], sides))
    return {key: sorted(group) for key, group in found.items()}


def departures(view, extracted):
    """Each finger figure of the view more than 1% from Magic's, as text."""
    ours, magic = fingers(view), fingers(extracted)
    if set(ours) != set(magic):
        return [f"fingers on {sorted(ours)} against {sorted(magic)}"]
    found = []
    for key in sorted(ours):
        if len(ours[key]) != len(magic[key]):
            found.append(f"{key}: {len(ours[key])} fingers against {len(magic[key])}")
            continue
        for (w, l, sides), (w_x, l_x, sides_x) in zip(ours[key], magic[key]):
            pairs = [("w", w, w_x), ("l", l, l_x)]
            for (net, area, perimeter), (_, area_x, perimeter_x) in zip(sides, sides_x):
                pairs += [(f"area on {net}", area, area_x), (f"perimeter on {net}", perimeter, perimeter_x)]
            for figure, value, expected in pairs:
                if abs(value - expected) > TOLERANCE * abs(expected):
                    found.append(f"{key} {figure}: {value:g} against Magic's {expected:g}")
    return found


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda description: description.name)
def test_view_matches_extraction(project, description):
    name = description.name
    assert departures(project / "build" / "spice" / f"{name}.spice",
                      project / "build" / "extracted" / f"{name}.spice") == []


def test_departure_just_past_one_percent_found(project, tmp_path):
    """pair_n with one finger's PS 1.1% high, and nmos_sample with one PD 0.9% high"""
    text = (project / "build" / "spice" / "pair_n.spice").read_text()
    first = next(line for line in text.splitlines() if line.startswith("XMA0"))
    ps = float(first.split("ps=")[1])
    changed = tmp_path / "pair_n.spice"
    changed.write_text(text.replace(first, first.replace(f"ps={ps:g}", f"ps={ps * 1.011:g}")))
    found = departures(changed, project / "build" / "extracted" / "pair_n.spice")
    assert len(found) == 1 and "perimeter on s" in found[0]

    text = (project / "build" / "spice" / "nmos_sample.spice").read_text()
    first = next(line for line in text.splitlines() if line.startswith("XM0"))
    pd = float(first.split("pd=")[1].split()[0])
    changed = tmp_path / "nmos_sample.spice"
    changed.write_text(text.replace(first, first.replace(f"pd={pd:g}", f"pd={pd * 1.009:g}")))
    assert departures(changed, project / "build" / "extracted" / "nmos_sample.spice") == []


def test_missing_finger_found(project, tmp_path):
    text = (project / "build" / "spice" / "pair_n.spice").read_text()
    changed = tmp_path / "pair_n.spice"
    changed.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XMB0")) + "\n")
    assert departures(changed, project / "build" / "extracted" / "pair_n.spice")


def test_missing_extraction_fails(project):
    with pytest.raises(FileNotFoundError):
        departures(project / "build" / "spice" / "pair_n.spice", project / "build" / "extracted" / "absent.spice")


@pytest.mark.parametrize("name", ["cross_n", "cross_p"])
def test_cross_sources_stay_apart(project, name):
    """s1 and s2 of a cross-coupled pair are two nets in the view and after Magic's extraction"""
    for path in (project / "build" / "spice" / f"{name}.spice", project / "build" / "extracted" / f"{name}.spice"):
        lines = [line.split() for line in path.read_text().splitlines() if line[:1] in "Xx"]
        head = next(line.split() for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
        assert {"s1", "s2"} <= set(head[2:]), path
        for source in ("s1", "s2"):
            fingers = [words for words in lines if source in words[1:4] and words[2] != "b"]
            assert len(fingers) == 2, (path, source)
            drains = {net for words in fingers for net in (words[1], words[3]) if net != source}
            gates = {words[2] for words in fingers}
            assert len(drains) == 1 and len(gates) == 1 and drains != gates
