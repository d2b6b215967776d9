import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "comparator_sizing"))
import floor  # noqa: E402

CASES = ROOT / "tests" / "cases" / "floor"


def test_capacitors_are_summed_by_pair_in_ff_whatever_their_unit():
    found = floor.capacitors(CASES / "good.spice", "cell")
    assert found == {("a", "b"): pytest.approx(0.75), ("b", "c"): pytest.approx(0.25), ("a", "c"): pytest.approx(1.0)}


@pytest.mark.parametrize("case, words", [("garbled.spice", "garbled.spice:2: unexpected line"),
                                         ("none.spice", "no capacitor in cell"), ("absent.spice", "no netlist")])
def test_a_netlist_that_cannot_be_read_fails(case, words):
    with pytest.raises(floor.FloorError, match=words):
        floor.capacitors(CASES / case, "cell")


def test_a_missing_block_netlist_stops_the_table(tmp_path, capsys):
    assert floor.main(["--extracted", str(tmp_path / "absent.spice"), "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err.startswith("floor.py: ")
