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


@pytest.mark.parametrize("weights, corner", [("opposite_ss.csv", "ss_hot"), ("opposite_tt.csv", "tt")])
def test_corners_of_opposite_sign_are_judged_by_size_in_both_orders(weights, corner):
    # +0.30 mV at one corner and -0.50 mV at the other: the negative one is past the target
    fault = balance.report(CASES / "heavy_p.spice", CASES / weights)[1]
    assert fault == f"balance.offset: the wiring moves the trip point by -0.500 mV at {corner}, past the 0.45 mV target"


def test_just_past_the_target_below_zero_fails():
    assert totals("past_negative.spice") == {"tt": -0.46, "ss_hot": -0.46, "ff_cold": -0.46}
    assert balance.report(CASES / "past_negative.spice", WEIGHTS)[1].startswith("balance.offset: the wiring moves the trip point by -0.460 mV")
    assert totals("within_negative.spice") == {"tt": -0.44, "ss_hot": -0.44, "ff_cold": -0.44}
    assert balance.report(CASES / "within_negative.spice", WEIGHTS)[1] == ""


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


def test_a_pair_without_a_weight_is_printed_with_its_reason():
    lines, fault = balance.report(CASES / "unweighted.spice", WEIGHTS)
    assert fault == ""
    assert any(line.startswith("drive-x") and "+0.100" in line and "not weighed, against drive-y: not weighed in these cases" in line
               for line in lines)


def test_each_side_wiring_is_printed():
    lines, fault = balance.report(CASES / "sides.spice", WEIGHTS)
    assert fault == ""
    inputs = next(line for line in lines if line.startswith("inp, inn wiring"))
    outputs = next(line for line in lines if line.startswith("outp, outn wiring"))
    assert inputs.split()[3:6] == ["3.010", "3.660", "-0.650"]
    assert outputs.split()[3:6] == ["1.090", "0.000", "+1.090"]
    assert any(line.startswith("inp-vss") and "not weighed" in line for line in lines)


@pytest.mark.parametrize("case, words", [
    ("unknown_net.spice", "net a_12_34# is not one of the block's nets"),
    ("garbled.spice", "unreadable capacitance '1.0ff'"),
    ("absent.spice", "no extracted netlist"),
    ("not_utf8.spice", "byte 0xff at offset 71 is not UTF-8 text"),
])
def test_a_netlist_that_cannot_be_weighed_fails(case, words):
    with pytest.raises(NetlistError, match=words.replace("+", r"\+")):
        balance.report(CASES / case, WEIGHTS)


@pytest.mark.parametrize("weights, words", [
    ("garbled.csv", "unreadable weight"),
    ("short_row.csv", "row 2 has 5 fields"),
    ("twice.csv", "listed twice"),
    ("self_mirror.csv", "no pair of mirrored nets"),
    ("no_header.csv", "the first row must be net_a,net_b"),
    ("old_header.csv", "the first row must be net_a,net_b, the corners and reason"),
    ("both.csv", "p-vss has both weights and a reason"),
    ("missing.csv", "vss-x has neither a weight nor a reason"),
    ("not_utf8.csv", "byte 0xe9 at offset 24 is not UTF-8 text"),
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


@pytest.mark.parametrize("command", ["balance-report", "balance"])
def test_a_byte_that_is_not_utf8_is_refused_in_one_line(tmp_path, capsys, command):
    shutil.copy(CASES / "not_utf8.spice", tmp_path / "comparator.spice")
    extra = ["--weights", str(WEIGHTS)] if command == "balance-report" else []
    assert cli.main([command, "comparator", "--extracted", str(tmp_path), *extra]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"comparator: input: {tmp_path / 'comparator.spice'}: byte 0xff at offset 71 is not UTF-8 text"]


def test_a_weights_file_that_is_not_utf8_is_refused_in_one_line(tmp_path, capsys):
    shutil.copy(CASES / "heavy_p.spice", tmp_path / "comparator.spice")
    assert cli.main(["balance-report", "comparator", "--extracted", str(tmp_path), "--weights", str(CASES / "not_utf8.csv")]) == 1
    assert capsys.readouterr().out.splitlines() == [f"comparator: input: {CASES / 'not_utf8.csv'}: byte 0xe9 at offset 24 is not UTF-8 text"]


@pytest.mark.parametrize("table", ["sensitivity.csv", "sensitivity_loaded.csv"])
def test_the_committed_tables_weigh_or_name_every_pair(table):
    weights, reasons = balance.read_weights(ROOT / "designs" / "comparator" / table)
    assert sorted([*weights, *reasons]) == sorted(balance.classes())
    assert all(set(values) == {"tt", "ss_hot", "ff_cold"} for values in weights.values())
