import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SYMBOL = ROOT / "designs" / "comparator" / "comparator.sym"
SCHEMATIC = ROOT / "designs" / "comparator" / "comparator.spice"
LEF = ROOT / "views" / "comparator.lef"
TOP = ROOT / "tests" / "cases" / "comparator" / "symbol_top.sch"
DIRECTIONS = {"clk": "in", "inp": "in", "inn": "in", "outp": "out", "outn": "out", "vdd": "inout", "vss": "inout"}


def subcircuit_ports():
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise AssertionError("no .subckt line")


def symbol_pins():
    """(name, dir, sim_pinnumber) of every pin box, in the file's order."""
    pins = []
    for line in SYMBOL.read_text().splitlines():
        if line.startswith("B 5 "):
            attributes = dict(re.findall(r"(\w+)=(\S+)", line[line.index("{") + 1:line.rindex("}")]))
            pins.append((attributes["name"], attributes["dir"], int(attributes["sim_pinnumber"])))
    return pins


def test_pins_are_the_subcircuit_ports_in_order():
    pins = symbol_pins()
    assert [name for name, _, number in sorted(pins, key=lambda pin: pin[2])] == subcircuit_ports()
    assert [name for name, *_ in pins] == subcircuit_ports()


def test_netlist_format_lists_the_ports_in_order():
    format_line = re.search(r'format="([^"]*)"', SYMBOL.read_text())[1]
    words = format_line.split()
    assert words[0] == "@name" and words[-1] == "comparator"
    assert [word.removeprefix("@@") for word in words[1:-1]] == subcircuit_ports()


def test_pins_are_the_lef_pins():
    lef_pins = re.findall(r"^\s*PIN (\S+)", LEF.read_text(), flags=re.M)
    assert sorted(lef_pins) == sorted(name for name, *_ in symbol_pins())


def test_pin_directions():
    assert {name: direction for name, direction, _ in symbol_pins()} == DIRECTIONS


def test_xschem_netlists_an_instance_with_the_ports_in_order(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    top = tmp_path / "top.sch"
    top.write_text(TOP.read_text().replace("SYMBOL", str(SYMBOL)))
    done = subprocess.run([xschem, "-n", "-s", "-q", "--no_x", "-o", str(tmp_path), str(top)],
                          capture_output=True, text=True, timeout=60, cwd=tmp_path)
    netlist = (tmp_path / "top.spice").read_text()
    assert "IS MISSING" not in netlist, done.stdout + done.stderr
    assert "x1 ck vin_p vin_n op on VDD GND comparator" in netlist.splitlines()


@pytest.mark.parametrize("edit", [("@@inp @@inn", "@@inn @@inp"), ("name=outn dir=out", "name=outx dir=out")])
def test_a_swapped_or_renamed_pin_is_seen(tmp_path, monkeypatch, edit):
    changed = tmp_path / "comparator.sym"
    changed.write_text(SYMBOL.read_text().replace(*edit))
    monkeypatch.setattr(sys.modules[__name__], "SYMBOL", changed)
    with pytest.raises(AssertionError):
        test_netlist_format_lists_the_ports_in_order()
        test_pins_are_the_lef_pins()


def test_pin_directions_are_those_of_the_lef():
    words = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
    lef = dict(re.findall(r"PIN (\S+)\n\s+DIRECTION (\S+) ;", LEF.read_text()))
    assert {name: words[direction] for name, direction in lef.items()} == DIRECTIONS
