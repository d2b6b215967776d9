import shutil
from pathlib import Path

import pytest

from arcus_cells import balance, cli
from arcus_cells.parasitics import NetlistError

CASES = Path(__file__).parent / "cases" / "balance"
WEIGHTS = CASES / "weights.csv"
ROOT = Path(__file__).resolve().parent.parent


def totals(case, weights=WEIGHTS):
    return {corner: round(value, 6) for corner, value in balance.estimate(CASES / case, weights)[1].items()}


def test_balanced_wiring_moves_nothing():
    assert totals("balanced.spice") == {"tt": 0, "ss_hot": 0, "ff_cold": 0}
    assert balance.report(CASES / "balanced.spice", WEIGHTS)[1] == ""


def test_just_inside_the_target_passes():
    assert totals("within.spice") == {"tt": 0.44, "ss_hot": 0.44, "ff_cold": 0.44}
    assert balance.report(CASES / "within.spice", WEIGHTS)[1] == ""


def test_just_past_the_target_fails():
    assert totals("past.spice") == {"tt": 0.46, "ss_hot": 0.46, "ff_cold": 0.46}
    assert balance.report(CASES / "past.spice", WEIGHTS)[1].startswith("balance.offset: the wiring moves the trip point by +0.460 mV")


@pytest.mark.parametrize("case, sign", [("heavy_p.spice", "+"), ("heavy_q.spice", "-")])
def test_the_heavier_side_sets_the_sign_in_both_orders(case, sign):
    assert totals(case) == {corner: float(f"{sign}1") for corner in ("tt", "ss_hot", "ff_cold")}
    assert balance.report(CASES / case, WEIGHTS)[1].startswith(f"balance.offset: the wiring moves the trip point by {sign}1.000 mV")


@pytest.mark.parametrize("weights, corner", [("worst_tt.csv", "tt"), ("worst_ff.csv", "ff_cold")])
def test_the_worst_corner_is_named_in_both_orders(weights, corner):
    fault = balance.report(CASES / "heavy_p.spice", CASES / weights)[1]
    assert fault == f"balance.offset: the wiring moves the trip point by +1.200 mV at {corner}, past the 0.45 mV target"


def test_terms_add_with_their_weights():
    # p to vss +0.2 mV, clk to p against clk to q -0.2 mV at tt, p to y against q to x -0.09 mV
    assert totals("summed.spice") == {"tt": -0.09, "ss_hot": -0.1, "ff_cold": -0.08}


def test_a_capacitor_without_its_mirror_image_counts_whole():
    assert totals("one_sided.spice") == {"tt": 0.3, "ss_hot": 0.3, "ff_cold": 0.3}


def test_a_row_written_as_the_mirror_image_keeps_its_sense():
    assert totals("heavy_p.spice", CASES / "mirror_row.csv") == {"tt": 1.0, "ss_hot": 1.0, "ff_cold": 1.0}


def test_every_pair_is_written_once():
    pairs = balance.classes()
    images = {balance.mirror(pair) for pair in pairs}
    assert not images & set(pairs)
    assert len(pairs) == 36
    assert ("p", "vss") in pairs and ("p", "y") in pairs and ("q", "x") not in pairs


@pytest.mark.parametrize("case, words", [
    ("unweighted.spice", "drive-x differs from its mirror image by +0.1000 fF"),
    ("unknown_net.spice", "net a_12_34# is not one of the block's nets"),
    ("garbled.spice", "unreadable capacitance '1.0ff'"),
    ("absent.spice", "no extracted netlist"),
])
def test_a_netlist_that_cannot_be_weighed_fails(case, words):
    with pytest.raises(NetlistError, match=words.replace("+", r"\+")):
        balance.report(CASES / case, WEIGHTS)


@pytest.mark.parametrize("weights, words", [
    ("garbled.csv", "unreadable weight"),
    ("short_row.csv", "row 2 has 4 fields"),
    ("twice.csv", "listed twice"),
    ("self_mirror.csv", "no pair of mirrored nets"),
    ("no_header.csv", "the first row must be net_a,net_b"),
    ("absent.csv", "no sensitivity table"),
])
def test_a_weights_table_that_cannot_be_read_fails(weights, words):
    with pytest.raises(NetlistError, match=words):
        balance.report(CASES / "heavy_p.spice", CASES / weights)


def test_the_command_line_fails_past_the_target_and_on_bad_input(tmp_path, capsys):
    shutil.copy(CASES / "within.spice", tmp_path / "comparator.spice")
    assert cli.main(["balance-report", "comparator", "--extracted", str(tmp_path), "--weights", str(WEIGHTS)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "comparator: PASS"
    shutil.copy(CASES / "past.spice", tmp_path / "comparator.spice")
    assert cli.main(["balance-report", "comparator", "--extracted", str(tmp_path), "--weights", str(WEIGHTS)]) == 1
    assert "past the 0.45 mV target" in capsys.readouterr().out
    (tmp_path / "comparator.spice").unlink()
    assert cli.main(["balance-report", "comparator", "--extracted", str(tmp_path), "--weights", str(WEIGHTS)]) == 1
    assert "input:" in capsys.readouterr().out


@pytest.mark.parametrize("table", ["sensitivity.csv", "sensitivity_loaded.csv"])
def test_the_committed_tables_weigh_every_pair(table):
    weights = balance.read_weights(ROOT / "designs" / "comparator" / table)
    assert sorted(weights) == sorted(balance.classes())
    assert all(set(values) == {"tt", "ss_hot", "ff_cold"} for values in weights.values())
