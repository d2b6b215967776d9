import sys

import pytest

from conftest import ROOT
from test_benches import KICK_MV, STAND_IN
from test_datasheet_decks import simulate

sys.path.insert(0, str(ROOT / "studies" / "kickback"))
import cgd  # noqa: E402
import cgd_post  # noqa: E402
import cs  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kickback"
KICK_CS = ROOT / "studies" / "kickback" / "kick_cs.sp"
WITH_DRAIN = STAND_IN.replace(".ends comparator", (CASES / "drain.spice").read_text() + ".ends comparator")


# CGD FROM THE OPERATING POINT

def figures(case):
    return dict(line.split(" = ") for line in cgd_post.figures(cgd_post.read(CASES / case)))


def test_saturation_and_triode_instants_just_past_their_bounds():
    # 24.3 ns has more overdrive but vds 0.30 V under twice vdsat; 24.4 ns has vds 0.081 V, over half of vdsat
    found = figures("evaluate.txt")
    assert (found["t_sat_ns"], found["cgd_sat_ff"], found["vds_sat_v"]) == ("24.2", "-0.04", "0.33")
    assert (found["t_triode_ns"], found["cgd_triode_ff"], found["vds_triode_v"]) == ("24.5", "-1.76", "0.079")
    assert found["cgdo_sat_ff"] == found["cgdo_triode_ff"] == "0.37"


def test_samples_outside_the_evaluate_or_with_m1_off_are_no_instant():
    # 23.9 ns and 34.1 ns have more overdrive than 24.2 ns but lie outside the evaluate, and 24.45 ns
    # has vds under half of vdsat with vgs under vth
    found = figures("bounds.txt")
    assert (found["t_sat_ns"], found["t_triode_ns"]) == ("24.2", "24.5")


def test_the_larger_overdrive_is_the_saturation_instant_in_both_orders():
    assert figures("evaluate.txt")["t_sat_ns"] == "24.2"        # the larger overdrive comes second
    assert figures("other_order.txt")["t_sat_ns"] == "24.1"     # and first


@pytest.mark.parametrize("case, words", [
    ("never_saturated.txt", "never on with vds above twice vdsat"),
    ("off_saturated.txt", "never on with vds above twice vdsat"),
    ("never_triode.txt", "never reaches vds under half of vdsat"),
    ("short_row.txt", "8 values, the header has 9"),
    ("not_finite.txt", "not finite"),
    ("no_vdsat.txt", "no column vdsat"),
    ("absent.txt", "no table"),
])
def test_a_table_without_both_instants_fails(case, words):
    with pytest.raises(cgd_post.TableError, match=words):
        cgd_post.figures(cgd_post.read(CASES / case))


def test_the_post_script_exits_1_without_a_figure(tmp_path, capsys):
    assert cgd_post.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_the_ac_deck_reads_a_1_ff_capacitor_as_1_ff(tmp_path, monkeypatch):
    """The second simulation's sign and scale: the finger replaced by a capacitor."""
    monkeypatch.setattr(cgd, "OUT", tmp_path)
    values = {"vgs_sat_v": 0.8, "vds_sat_v": 0.3, "vbs_sat_v": -0.1}
    assert cgd.ac_capacitance("tt", "sat", values, device="capacitor") == pytest.approx(1.0, rel=1e-4)


def test_a_garbled_figure_of_the_post_script_fails(tmp_path):
    (tmp_path / "post.log").write_text("cgd_sat_ff = -0.04x\n")
    with pytest.raises(cgd.StudyError, match="unreadable figure"):
        cgd.printed(tmp_path / "post.log")


# EFFECTIVE KICK CAPACITANCE AND THE SMALLEST SAMPLING CAPACITANCE

def test_effective_capacitance_by_hand():
    # 0.5 mV on 5 pF for a 1.8 V fall of the drain: 1.389 fF
    assert cs.effective(5e-12, 0.5, 1.8) == pytest.approx(1.3889e-15, rel=1e-4)


def test_smallest_capacitance_gives_half_an_lsb_by_the_same_charge():
    c_eff = 1.3889e-15
    cs_min = cs.smallest(c_eff, 1.8)
    assert cs_min == pytest.approx(2.843e-12, rel=1e-3)
    # the kick on Cs_min and C_eff in series with the drain's fall is 0.879 mV
    assert c_eff / (c_eff + cs_min) * 1.8 * 1e3 == pytest.approx(cs.HALF_LSB_MV, rel=1e-9)
    assert cs.HALF_LSB_MV == pytest.approx(0.8789, rel=1e-4)


def test_a_drain_that_does_not_fall_fails():
    with pytest.raises(cs.StudyError, match="fell by 0"):
        cs.effective(5e-12, 0.5, 0.0)


@pytest.mark.parametrize("values, expected", [({"tt": 2.8, "ss_hot": 2.9}, (2.9, "ss_hot")),
                                              ({"ss_hot": 2.9, "tt": 2.8}, (2.9, "ss_hot")),
                                              ({"tt": 3.0, "ss_hot": 2.9}, (3.0, "tt"))])
def test_the_largest_cs_min_in_both_orders(values, expected):
    assert cs.worst(values) == expected


def test_nothing_to_pick_fails():
    with pytest.raises(cs.StudyError):
        cs.worst({})


@pytest.mark.parametrize("text, value", [("100f", 1e-13), ("3.4p", 3.4e-12), ("5e-12", 5e-12), ("2.799p", 2.799e-12)])
def test_capacitances_as_written(text, value):
    assert cs.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.4 pF", "3.4pF", "", "p"])
def test_a_garbled_capacitance_fails(text):
    with pytest.raises(cs.StudyError, match="unreadable capacitance"):
        cs.farads(text)


def test_runs_are_keyed_by_corner_and_capacitance():
    found = cs.read(CASES / "runs")
    assert sorted(found) == [("ss_hot", pytest.approx(3.4e-12)), ("tt", pytest.approx(1e-12)), ("tt", 5e-12)]
    assert found[("tt", 5e-12)]["kick_mv"] == 0.5


@pytest.mark.parametrize("case, words", [("missing", "no dv_drain_v"), ("unknown", "unknown point typical"),
                                         ("garbled", "unreadable figure"), ("absent", "no run of kick_cs")])
def test_a_run_without_its_figures_fails(case, words):
    with pytest.raises(cs.StudyError, match=words):
        cs.read(CASES / case)


# KICK AND DRAIN FALL OF THE CS DECK

@pytest.mark.parametrize("kickp, kickn, fallp, falln", [(0.25, -0.125, 1.2, 0.9), (-0.125, 0.25, 0.9, 1.2)])
def test_the_deck_gives_the_kicks_and_the_least_drain_fall(tmp_path, kickp, kickn, fallp, falln):
    found, _ = simulate(KICK_CS, tmp_path, WITH_DRAIN, kickp=kickp, kickn=kickn, fallp=fallp, falln=falln)
    assert found["kick_mv"] == found["kick_down_mv"] == [pytest.approx(0.25 * KICK_MV, rel=0.01)]
    assert found["kick_up_mv"] == [pytest.approx(0.125 * KICK_MV, rel=0.01)]
    assert found["dv_drain_v"] == [pytest.approx(0.9, abs=1e-3)]


@pytest.mark.parametrize("kickp, kickn", [(-0.25, -0.125), (-0.125, -0.25)])
def test_the_larger_upward_kick_in_both_orders(tmp_path, kickp, kickn):
    found, _ = simulate(KICK_CS, tmp_path, WITH_DRAIN, kickp=kickp, kickn=kickn)
    assert found["kick_mv"] == found["kick_up_mv"] == [pytest.approx(0.25 * KICK_MV, rel=0.01)]
    assert found["kick_down_mv"] == [pytest.approx(0, abs=1e-3)]


def test_the_reset_dip_is_its_own_figure(tmp_path):
    found, _ = simulate(KICK_CS, tmp_path, WITH_DRAIN, kickp=0.2, kickn=0.2, dip=0.5)
    assert found["kick_mv"] == [pytest.approx(0.2 * KICK_MV, rel=0.01)]
    assert found["kick_reset_mv"] == [pytest.approx(0.5 * KICK_MV, rel=0.01)]


def test_cs_is_the_sampling_capacitance(tmp_path):
    found, _ = simulate(KICK_CS, tmp_path, WITH_DRAIN, params={"cs": "1p"}, kickp=0.25, kickn=0.25)
    assert found["kick_mv"] == [pytest.approx(0.25 * 1.8 * 10e-15 / (1e-12 + 30e-15) * 1e3, rel=0.01)]


def test_the_study_reads_c_eff_from_the_deck(tmp_path):
    """10 fF stepped by 0.45 V against a 0.9 V fall of the drain is 5 fF, less the share of the stand-in's 30 fF"""
    _, printed = simulate(KICK_CS, tmp_path, WITH_DRAIN, kickp=0.25, kickn=0.25, fallp=0.9, falln=0.9)
    log = tmp_path / "runs" / "spec" / "kick_cs" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(printed)
    values = cs.read(tmp_path / "runs")[("tt", 5e-12)]
    c_eff = cs.effective(5e-12, values["kick_mv"], values["dv_drain_v"])
    assert c_eff == pytest.approx(5e-15 * 5e-12 / (5e-12 + 30e-15), rel=0.01)


@pytest.mark.parametrize("tdp, decided", [(9.8e-9, True), (10.1e-9, False)])
def test_a_first_decision_just_inside_and_past_the_evaluate(tmp_path, tdp, decided):
    found, printed = simulate(KICK_CS, tmp_path, WITH_DRAIN, tdp=tdp)
    assert ("dv_drain_v" in found) == ("kick_mv" in found) == decided
    assert ("1 of 4 evaluates without a valid decision" in printed) != decided


def test_a_stand_in_that_never_decides_prints_no_figure(tmp_path):
    found, printed = simulate(KICK_CS, tmp_path, WITH_DRAIN, both=1, kickp=0.25)
    assert not found.keys() & set(cs.NEEDED)
    assert "4 of 4 evaluates without a valid decision" in printed


def test_a_block_without_the_drain_node_prints_no_figure(tmp_path):
    found, printed = simulate(KICK_CS, tmp_path, STAND_IN, measures_may_fail=True, kickp=0.25)
    assert not found.keys() & set(cs.NEEDED)
    assert "least drain fall 10 V, so no figure" in printed
