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
    assert fault.startswith(f"drain.wiring: {heavy} carries 0.0250 fF more")
    assert sorted([round(a, 3), round(b, 3)]) == [1.2, 1.225]


@pytest.mark.parametrize("case, heavy", [("past_da.spice", "da"), ("past_db.spice", "db")])
def test_two_percent_more_than_the_lighter_fails(case, heavy):
    """1.2244 against 1.2 fF is 2.03% more than the lighter drain, though 1.99% of the heavier"""
    a, b, fault = parasitics.drain_balance(CASES / case)
    assert fault.startswith(f"drain.wiring: {heavy} carries 0.0244 fF more")
    assert sorted([round(a, 4), round(b, 4)]) == [1.2, 1.2244]


@pytest.mark.parametrize("case", ["inside_da.spice", "inside_db.spice"])
def test_just_under_two_percent_more_passes(case):
    a, b, fault = parasitics.drain_balance(CASES / case)
    assert fault == ""
    assert sorted([round(a, 4), round(b, 4)]) == [1.2, 1.2236]


def test_names_fold_to_lower_case():
    a, b, fault = parasitics.drain_balance(CASES / "upper_case.spice")
    assert (round(a, 3), round(b, 3)) == (1.5, 1.0)
    assert fault.startswith("drain.wiring: da carries")


def test_other_subcircuits_are_passed_over():
    a, b, fault = parasitics.drain_balance(CASES / "second_subcircuit.spice")
    assert (round(a, 3), round(b, 3), fault) == (1.0, 1.0, "")


def test_cell_named_apart_from_the_file(tmp_path):
    path = tmp_path / "renamed.spice"
    path.write_text((CASES / "balanced.spice").read_text())
    with pytest.raises(parasitics.NetlistError, match="0 subcircuits named renamed"):
        parasitics.drain_balance(path)
    assert parasitics.drain_balance(path, "balanced")[2] == ""


def test_shared_coupling_is_left_out():
    capacitances = parasitics.wiring(CASES / "balanced.spice")
    assert capacitances[("da", "db")] == pytest.approx(0.87)
    assert parasitics.load(capacitances, "da", "db") == pytest.approx(1.2)


@pytest.mark.parametrize("case, reason", [
    ("garbled.spice", "two nets and one value"),
    ("unended.spice", "has no .ends"),
    ("no_drain.spice", "no wiring capacitance"),
    ("suffixed.spice", "unreadable capacitance"),
    ("absent.spice", "no extracted netlist"),
    ("continued.spice", "two nets and one value"),
    ("split_node.spice", "a resistor splits a drain net"),
    ("split_piece.spice", "a resistor splits a drain net"),
    ("after_ends.spice", "outside any subcircuit"),
    ("two_dots.spice", "unreadable capacitance"),
])
def test_bad_netlist_fails(case, reason):
    with pytest.raises(parasitics.NetlistError, match=reason):
        parasitics.drain_balance(CASES / case)


def test_substrate_resistors_are_passed_over():
    a, b, fault = parasitics.drain_balance(CASES / "substrate.spice")
    assert (round(a, 3), round(b, 3), fault) == (1.0, 1.0, "")


@pytest.mark.parametrize("case", ["continued", "split_node", "after_ends", "two_dots"])
def test_command_line_refuses_unreadable_input(case, capsys):
    assert cli.main(["balance", case, "--extracted", str(CASES)]) == 1
    assert f"{case}: input:" in capsys.readouterr().out


def test_command_line(capsys):
    assert cli.main(["balance", "balanced", "--extracted", str(CASES)]) == 0
    assert cli.main(["balance", "heavy_db", "absent", "--extracted", str(CASES)]) == 1
    printed = capsys.readouterr().out
    assert "balanced: PASS" in printed and "heavy_db: drain.wiring" in printed and "absent: input" in printed
