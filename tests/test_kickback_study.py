import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "kickback"))
import cgd  # noqa: E402
import cgd_post  # noqa: E402
import cs  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kickback"


# CGD FROM THE OPERATING POINT

def figures(case):
    return dict(line.split(" = ") for line in cgd_post.figures(cgd_post.read(CASES / case)))


def test_saturation_and_triode_instants_just_past_their_bounds():
    # 24.3 ns has more overdrive but vds 0.30 V under twice vdsat; 24.4 ns has vds 0.081 V, over half of vdsat
    found = figures("evaluate.txt")
    assert (found["t_sat_ns"], found["cgd_sat_ff"], found["vds_sat_v"]) == ("24.2", "-0.04", "0.33")
    assert (found["t_triode_ns"], found["cgd_triode_ff"], found["vds_triode_v"]) == ("24.5", "-1.76", "0.079")
    assert found["cgdo_sat_ff"] == found["cgdo_triode_ff"] == "0.37"


def test_the_larger_overdrive_is_the_saturation_instant_in_both_orders():
    assert figures("evaluate.txt")["t_sat_ns"] == "24.2"        # the larger overdrive comes second
    assert figures("other_order.txt")["t_sat_ns"] == "24.1"     # and first


@pytest.mark.parametrize("case, words", [
    ("never_saturated.txt", "never on with vds above twice vdsat"),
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
