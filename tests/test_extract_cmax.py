import subprocess
import sys

import pytest

from arcus_cells import magic
from arcus_cells.parasitics import wiring
from conftest import ROOT

sys.path.insert(0, str(ROOT / "designs" / "comparator"))
import extract_cmax  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extract_cmax"
NETS = {"a": "a", "a_10_20#": "b", "vss": "vss", "vdd": "vdd"}
SIGNAL = ("clk", "clkb", "drive", "p", "q", "x", "y", "t", "inp", "inn", "outp", "outn")


# NETLISTS

def test_magic_and_signoff_netlists_read_alike():
    _, ours, own = extract_cmax.read(CASES / "magic.spice")
    ports, theirs, their = extract_cmax.read(CASES / "signoff.spice")
    assert ports == ["a", "b", "vdd", "vss"]
    assert extract_cmax.net_names(ours, theirs) == NETS
    renamed = extract_cmax.renamed(own, NETS, "magic")
    assert renamed == pytest.approx(their)
    assert extract_cmax.same(renamed, their) == []


@pytest.mark.parametrize("case, words", [
    ("absent.spice", "no netlist"),
    ("garbled.spice", r"garbled.spice:3: unreadable capacitance '0.3ff'"),
    ("resistor.spice", "resistor.spice:3: not a MOSFET or a capacitor"),
    ("open.spice", "the subcircuit has no .ends"),
    ("two.spice", "two.spice:5: a .subckt inside another|2 subcircuits"),
    ("empty.spice", "no devices"),
])
def test_a_netlist_that_cannot_be_read_fails(case, words):
    with pytest.raises(extract_cmax.ExtractError, match=words):
        extract_cmax.read(CASES / case)


# NAMES

@pytest.mark.parametrize("index, nets, words", [
    (1, ["b", "vdd", "vdd", "vdd"], "device 1: net a is both a and vdd"),     # one net, two names
    (0, ["a", "a", "vss", "vss"], "device 0: nets a and a_10_20# are both a"),  # two nets, one name
])
def test_a_name_that_does_not_map_one_to_one_fails(index, nets, words):
    _, ours, _ = extract_cmax.read(CASES / "magic.spice")
    _, theirs, _ = extract_cmax.read(CASES / "signoff.spice")
    theirs[index] = (nets, theirs[index][1])
    with pytest.raises(extract_cmax.ExtractError, match=words):
        extract_cmax.net_names(ours, theirs)


def test_other_devices_or_another_count_fail():
    _, ours, _ = extract_cmax.read(CASES / "magic.spice")
    _, theirs, _ = extract_cmax.read(CASES / "signoff.spice")
    with pytest.raises(extract_cmax.ExtractError, match="2 devices against signoff's 1"):
        extract_cmax.net_names(ours, theirs[:1])
    theirs[0] = (theirs[0][0], [word.replace("w=0.5", "w=0.42") for word in theirs[0][1]])
    with pytest.raises(extract_cmax.ExtractError, match="device 0: .* w=0.5 .* against signoff's .* w=0.42"):
        extract_cmax.net_names(ours, theirs)


def test_a_capacitor_on_a_net_without_devices_fails():
    with pytest.raises(extract_cmax.ExtractError, match="capacitor a c on a net that no device touches"):
        extract_cmax.renamed({("a", "c"): 1.0}, NETS, "maximum")


# AGREEMENT WITH SIGNOFF'S NETLIST

@pytest.mark.parametrize("ours, theirs", [(1.0 + 0.9 * extract_cmax.TOLERANCE, 1.0),
                                          (1.0, 1.0 + 0.9 * extract_cmax.TOLERANCE)])
def test_capacitors_within_the_tolerance_agree(ours, theirs):
    assert extract_cmax.same({("a", "b"): ours}, {("a", "b"): theirs}) == []


@pytest.mark.parametrize("ours, theirs", [(1.0 + 1.1 * extract_cmax.TOLERANCE, 1.0),
                                          (1.0, 1.0 + 1.1 * extract_cmax.TOLERANCE),
                                          (0.0, 0.5), (0.5, 0.0)])
def test_capacitors_just_past_the_tolerance_or_missing_differ(ours, theirs):
    found = {key: value for key, value in {("a", "b"): ours}.items() if value}
    expected = {key: value for key, value in {("a", "b"): theirs}.items() if value}
    assert len(extract_cmax.same(found, expected)) == 1


def test_the_written_netlist_reads_back_as_written(tmp_path):
    ports, devices, capacitors = extract_cmax.read(CASES / "magic.spice")
    out = tmp_path / "comparator_cmax.spice"
    extract_cmax.write(out, ["a", "b", "vdd", "vss"], devices, NETS, extract_cmax.renamed(capacitors, NETS, "magic"))
    assert wiring(out, "comparator") == pytest.approx({("a", "b"): 0.41334, ("a", "vss"): 1.2, ("b", "vdd"): 0.25})
    _, read_back, _ = extract_cmax.read(out)
    assert [nets for nets, _ in read_back] == [["a", "b", "vss", "vss"], ["b", "a", "vdd", "vdd"]]


# THE BLOCK

def test_a_missing_layout_stops_in_one_line(tmp_path, capsys):
    code = extract_cmax.main(["--gds", str(tmp_path / "none.gds"), "--nominal", str(CASES / "signoff.spice"),
                              "--out", str(tmp_path / "out.spice"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert capsys.readouterr().err.strip() == f"extract_cmax.py: {tmp_path / 'none.gds'}: no layout, build the cell first"
    assert not (tmp_path / "out.spice").exists()


def test_a_nominal_netlist_of_another_drawing_is_refused(tmp_path):
    with pytest.raises(extract_cmax.ExtractError, match="devices against signoff's"):
        extract_cmax.extract(ROOT / "build" / "gds" / "comparator.gds", CASES / "signoff.spice",
                             tmp_path / "out.spice", tmp_path / "work")


def test_the_block_at_maximum_capacitance(tmp_path):
    subprocess.run(["signoff", "extract", "signoff/comparator.toml", "comparator"], cwd=ROOT, check=True,
                   capture_output=True)
    nominal = ROOT / "build" / "extracted" / "comparator.spice"
    out = tmp_path / "comparator_cmax.spice"
    extract_cmax.extract(ROOT / "build" / "gds" / "comparator.gds", nominal, out, tmp_path / "work")
    assert extract_cmax.read(out)[1] == extract_cmax.read(nominal)[1]
    before, after = wiring(nominal, "comparator"), wiring(out, "comparator")
    assert set(before) <= set(after)
    for net in SIGNAL:
        low = sum(value for pair, value in before.items() if net in pair)
        high = sum(value for pair, value in after.items() if net in pair)
        assert 1.1 < high / low < 1.4, net


# MAGIC

def test_magic_without_the_kit_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        magic.extract(tmp_path / "flat.gds", "flat", tmp_path)


def test_magic_refuses_a_style_that_the_kit_lacks(tmp_path):
    extract_cmax.flatten(ROOT / "build" / "gds" / "comparator.gds", tmp_path / "flat.gds")
    with pytest.raises(magic.MagicError, match=r"did not take the style ngspice\(nokit\)"):
        magic.extract(tmp_path / "flat.gds", "flat", tmp_path / "work", "ngspice(nokit)")
