import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "comparator_sizing"))
import floor  # noqa: E402

CASES = ROOT / "tests" / "cases" / "floor"
BLOCK = ROOT / "tests" / "cases" / "wiring" / "small.spice"
LABELS = {"p_0": "p", "q_1": "q", "q_3": "q", "well_2": "vdd"}


def variant(tmp_path, old, new):
    """good.ext with one line changed."""
    text = (CASES / "good.ext").read_text()
    assert old in text
    path = tmp_path / "cell.ext"
    path.write_text(text.replace(old, new))
    return path


# MAGIC'S NETLIST

def test_capacitors_are_summed_by_pair_in_ff_whatever_their_unit():
    found = floor.capacitors(CASES / "good.spice", "cell")
    assert found == {("a", "b"): pytest.approx(0.75), ("b", "c"): pytest.approx(0.25), ("a", "c"): pytest.approx(1.0)}


@pytest.mark.parametrize("case, words", [("garbled.spice", "garbled.spice:2: unexpected line"),
                                         ("none.spice", "no capacitor in cell"), ("absent.spice", "no netlist")])
def test_a_netlist_that_cannot_be_read_fails(case, words):
    with pytest.raises(floor.FloorError, match=words):
        floor.capacitors(CASES / case, "cell")


# NODES OF THE .EXT FILE

def test_every_label_and_its_aliases_take_their_block_net():
    nets = floor.node_nets(CASES / "good.ext", LABELS)
    assert nets == {"vsubs": "vss", "p_0": "p", "q_1": "q", "q_3": "q", "well_2": "vdd"}


def test_a_node_that_joins_two_nets_fails():
    with pytest.raises(floor.FloorError, match="joined.ext:11: node q_1 joins p, q"):
        floor.node_nets(CASES / "joined.ext", LABELS)


def test_a_label_on_the_substrate_fails(tmp_path):
    path = variant(tmp_path, 'equiv "q_1" "q_3"', 'equiv "q_1" "q_3"\nequiv "VSUBS" "p_0"')
    with pytest.raises(floor.FloorError, match="node vsubs joins p, vss"):
        floor.node_nets(path, LABELS)


def test_a_garbled_ext_file_fails():
    with pytest.raises(floor.FloorError, match=r"garbled.ext:9: garbled node line: node \"q_1\" 1247 155.317 341$"):
        floor.node_nets(CASES / "garbled.ext", LABELS)


@pytest.mark.parametrize("old, new, words", [
    ('equiv "q_1" "q_3"', 'equiv "q_1"', ":11: garbled equiv line"),
    ('node "p_0" 1247', 'node p_0 1247', ":8: garbled node line"),
    ('substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0', 'substrate "VSUBS" 0 0', ":13: garbled substrate"),
    ("resistclasses 4400000 2200000\n", "", ":7: garbled node line"),
    ('cap "p_0" "q_1" 915.339', 'cap "p_0" "q_1" 915.339\n0.5 fF', ":15: unexpected line: 0.5 fF"),
    ("tech sky130A\n", "", "no tech line"),
    ('equiv "q_1" "q_3"\n', "", "labels q_3 are on no node"),
])
def test_an_ext_file_that_cannot_be_read_fails(tmp_path, old, new, words):
    with pytest.raises(floor.FloorError, match=words):
        floor.node_nets(variant(tmp_path, old, new), LABELS)


def test_an_empty_or_missing_ext_file_fails(tmp_path):
    (tmp_path / "empty.ext").write_text("")
    with pytest.raises(floor.FloorError, match="no tech line"):
        floor.node_nets(tmp_path / "empty.ext", LABELS)
    with pytest.raises(floor.FloorError, match="absent.ext: no .ext file"):
        floor.node_nets(tmp_path / "absent.ext", LABELS)


# AGREEMENT WITH SIGNOFF'S EXTRACTION

def block(value=10.0):
    return {net: value for net in floor.NETS}


@pytest.mark.parametrize("value", [10.0499, 9.9501])
def test_a_relabelled_block_just_within_the_agreement_passes(value):
    routed = block()
    routed["p"] = value
    assert floor.agreement(routed, block(), "block.spice") == pytest.approx(0.0499)


@pytest.mark.parametrize("value, words", [(10.0501, "p is 10.050 fF"), (9.9499, "p is 9.950 fF"),
                                          (None, "p is 0.000 fF")])
def test_a_relabelled_block_just_past_the_agreement_fails(value, words):
    routed = block()
    if value is None:
        del routed["p"]
    else:
        routed["p"] = value
    with pytest.raises(floor.FloorError, match=f"{words} in the relabelled block against 10.000 fF in block.spice"):
        floor.agreement(routed, block(), "block.spice")


# AGAINST HALF OF THE OLD WIRING

@pytest.mark.parametrize("inside, verdict", [(2.6649, "under"), (2.6651, "about"), (2.8641, "about"),
                                             (2.8796, "about"), (3.0649, "about"), (3.0651, "over")])
def test_a_net_within_the_error_of_half_is_about_half(inside, verdict):
    # half of p's 5.73 fF is 2.865 fF, and the error 0.2 fF
    assert floor.against_half(inside, floor.OLD["p"]) == verdict


def test_the_old_wiring_is_the_measured_figure():
    assert floor.OLD["p"] == floor.OLD["q"] == 5.73


@pytest.mark.parametrize("order", [["a", "b", "c", "d", "e"], ["e", "d", "c", "b", "a"]])
def test_the_largest_cells_are_picked_in_either_order(order):
    loads = {"a": {"p": 1.0}, "b": {"p": 3.0}, "c": {"p": 2.0}, "d": {"p": 0.5}, "e": {"q": 4.0}}
    per_cell = {name: loads[name] for name in order}
    assert floor.largest(per_cell, "p") == [(3.0, "b"), (2.0, "c"), (1.0, "a")]
    assert floor.largest(per_cell, "q") == [(4.0, "e")]


def test_the_table_gives_each_net_its_verdict_and_cells():
    per_cell = {"input": {"p": 1.93, "q": 1.94, "t": 4.12}, "latch_n": {"p": 0.95, "q": 0.5}, "tail": {"clk": 0.27}}
    lines = floor.table(per_cell, {"p": 2.9}, block())
    rows = {line.split()[0]: line for line in lines[1:]}
    assert rows["p"].split()[:9] == ["p", "2.880", "2.900", "10.00", "7.12", "5.73", "2.865", "-0.015", "about"]
    assert rows["q"].split()[8] == "under" and rows["clk"].split()[8] == "under"
    assert rows["p"].endswith("input 1.93, latch_n 0.95")
    assert rows["t"].split()[5:] == ["input", "4.12"]


# THE SCRIPT

def test_a_missing_block_netlist_stops_the_table(tmp_path, capsys):
    assert floor.main(["--extracted", str(tmp_path / "absent.spice"), "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err == f"floor.py: {tmp_path / 'absent.spice'}: no extracted netlist\n"


def test_a_block_netlist_with_an_unwired_net_stops_the_table(tmp_path, capsys):
    path = tmp_path / "comparator.spice"
    path.write_text(BLOCK.read_text().replace("C11 t vss 1e-15\n", ""))
    assert floor.main(["--extracted", str(path), "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err == f"floor.py: {path}: no wiring capacitance on t\n"


def test_a_missing_gds_stops_the_table(tmp_path, capsys):
    arguments = ["--extracted", str(BLOCK), "--gds", str(tmp_path / "absent.gds"), "--work", str(tmp_path / "work")]
    assert floor.main(arguments) == 1
    assert capsys.readouterr().err == f"floor.py: {tmp_path / 'absent.gds'}: no GDS\n"
