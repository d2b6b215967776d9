import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCHEMATIC = ROOT / "designs" / "comparator" / "comparator.spice"
STUDY = ROOT / "studies" / "comparator_sizing"
CHOSEN = "i4w1.75l0.465_tw1.1h6_c4_0.7_0.5_slim"
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def statements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def instances(text):
    return sorted(" ".join(words) for words in statements(text) if words[0][0] in "Xx")


def test_ports_and_devices():
    lines = statements(SCHEMATIC.read_text())
    assert lines[0] == [".subckt", "comparator", "clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
    assert lines[-1][0] == ".ends"
    for words in lines[1:-1]:
        assert words[0][0] in "Xx", f"not a transistor: {' '.join(words)}"
        assert words[5] in MODELS
        keys = [word.split("=")[0].lower() for word in words[6:]]
        assert keys == ["w", "l", "ad", "as", "pd", "ps"], " ".join(words)


def test_every_net_reaches_two_devices():
    lines = statements(SCHEMATIC.read_text())
    ports = set(lines[0][2:])
    count = {}
    for words in lines[1:-1]:
        for net in set(words[1:5]):
            count[net] = count.get(net, 0) + 1
    assert {net for net, seen in count.items() if seen < 2} <= ports


def test_schematic_is_the_chosen_candidate(tmp_path):
    """The study's figures were measured on the candidate, which must be this circuit"""
    subprocess.run([sys.executable, STUDY / "candidates.py", tmp_path, CHOSEN], check=True, capture_output=True)
    assert instances((tmp_path / f"{CHOSEN}.spice").read_text()) == instances(SCHEMATIC.read_text())


def test_input_pair_matches():
    devices = [words for words in statements(SCHEMATIC.read_text()) if re.match(r"XM[12]_", words[0])]
    a = sorted(" ".join(words[5:]) for words in devices if words[0].startswith("XM1"))
    b = sorted(" ".join(words[5:]) for words in devices if words[0].startswith("XM2"))
    assert a == b and len(a) == 4


def test_row_end_dummies():
    """The dummies whose source is on a signal net are devices to LVS, and no other device has its gate on a supply"""
    devices = statements(SCHEMATIC.read_text())[1:-1]
    dummies = {words[0]: words[1:5] for words in devices if words[2] in ("vss", "vdd")}
    assert dummies == {"XMD1_0": ["vss", "vss", "t", "vss"], "XMD1_1": ["vss", "vss", "t", "vss"],
                       "XMDC_0": ["vss", "vss", "drive", "vss"], "XMDC_1": ["vss", "vss", "drive", "vss"],
                       "XMD3": ["vss", "vss", "p", "vss"], "XMD4": ["vss", "vss", "q", "vss"]}


@pytest.mark.parametrize("patch, changed", [("output_on_p.patch", {"XMIN1", "XMIP1"}),
                                            ("half_input_width.patch", {"XM1_0", "XM1_1", "XM1_2", "XM1_3"})])
def test_fault_patch_applies_to_the_schematic(tmp_path, patch, changed):
    path = ROOT / "tests" / "faults" / patch
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    # copy every file the patch names, the layout script included
    for name in re.findall(r"(?m)^--- a/(\S+)$", path.read_text()):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    subprocess.run(["patch", "-p1", "-i", path], cwd=tmp_path, check=True, capture_output=True)
    before = set(instances(SCHEMATIC.read_text()))
    after = set(instances((tmp_path / "designs" / "comparator" / "comparator.spice").read_text()))
    assert {line.split()[0] for line in before ^ after} == changed
