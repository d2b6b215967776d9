from pathlib import Path

import pytest

from arcus_cells import cli, parasitics

CASES = Path(__file__).parent / "cases" / "extracted"


def test_balanced_pair_passes():
    a, b, fault = parasitics.drain_balance(CASES / "balanced.spice")
    assert (round(a, 3), round(b, 3), fault) == (1.2, 1.21, "")


def test_just_inside_passes():
    assert parasitics.drain_balance(CASES / "within.spice")[2] == ""


@pytest.mark.parametrize("case, heavy", [("heavy_da.spice", "da"), ("heavy_db.spice", "db")])
def test_just_past_fails_in_both_orders(case, heavy):
    a, b, fault = parasitics.drain_balance(CASES / case)
    assert fault.startswith(f"drain.wiring: {heavy} carries 0.025 fF more")
    assert sorted([round(a, 3), round(b, 3)]) == [1.2, 1.225]


def test_shared_coupling_is_left_out():
    capacitances = parasitics.wiring(CASES / "balanced.spice")
    assert capacitances[("da", "db")] == pytest.approx(0.87)
    assert parasitics.load(capacitances, "da", "db") == pytest.approx(1.2)


@pytest.mark.parametrize("case", ["garbled.spice", "unended.spice", "no_drain.spice", "suffixed.spice",
                                  "absent.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(parasitics.NetlistError):
        parasitics.drain_balance(CASES / case)


def test_command_line(capsys):
    assert cli.main(["balance", "balanced", "--extracted", str(CASES)]) == 0
    assert cli.main(["balance", "heavy_db", "absent", "--extracted", str(CASES)]) == 1
    printed = capsys.readouterr().out
    assert "balanced: PASS" in printed and "heavy_db: drain.wiring" in printed and "absent: input" in printed
