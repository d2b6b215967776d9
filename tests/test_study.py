import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "comparator_sizing"))
import hand  # noqa: E402
import run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "study"


# WORST OVER THE CORNERS

def test_worst_kick_and_reset_come_from_different_corners():
    runs = run.points(CASES / "worst", "kickback")
    assert run.worst(runs, "kick_mv", 1.8) == (0.5, "ss_hot")
    assert run.worst(runs, "kick_reset_mv", 1.8) == (0.6, "tt")


def test_worst_delay_and_energy_at_their_own_supplies():
    runs = run.points(CASES / "worst", "decision")
    assert run.worst(runs, "delay_ns", 1.5) == (1.4, "ss_hot")
    assert run.worst(runs, "energy_pj", 1.8) == (0.25, "tt")


def test_crossings_are_points_of_their_own():
    runs = run.points(CASES / "crossings", "kickback")
    assert sorted((corner, values["kick_mv"]) for corner, _, _, values in runs) == [
        ("ff_cold_temp_125", 0.7), ("ss_hot", 0.5), ("tt_cm_shift_-0.1", 0.9)]


def test_worst_in_both_orders():
    runs = [("tt", 1.8, 0, {"kick_mv": 0.7}), ("ss_hot", 1.8, 0, {"kick_mv": 0.2})]
    assert run.worst(runs, "kick_mv", 1.8) == (0.7, "tt")
    assert run.worst(runs[::-1], "kick_mv", 1.8) == (0.7, "tt")


def test_sample_statistics():
    table = run.statistics_of(run.points(CASES / "samples", "offset"))
    mean, sigma, count, window = table["tt"]
    assert (mean, count, window) == (1.0, 3, 0.5)
    assert sigma == pytest.approx(4.0)


def test_missing_figure_fails():
    with pytest.raises(run.RunError, match="no energy_pj at 1.5 V"):
        run.worst(run.points(CASES / "worst", "kickback"), "energy_pj", 1.5)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("case, reason", [("garbled", "unreadable figure"), ("not_finite", "kick_mv is nan"),
                                          ("silent", "printed no figure"), ("unknown_point", "unknown point"),
                                          ("absent", "no run of kickback")])
def test_bad_run_fails(case, reason):
    with pytest.raises(run.RunError, match=reason):
        run.points(CASES / case, "kickback")


def test_one_sample_has_no_sigma():
    with pytest.raises(run.RunError, match="1 offset samples"):
        run.statistics_of(run.points(CASES / "one_sample", "offset"))


def test_unknown_candidate_stops_before_any_run(monkeypatch, capsys):
    def no_run(*args):
        raise AssertionError("a candidate was run")

    monkeypatch.setattr(run, "run", no_run)
    known = next(iter(run.candidates.CANDIDATES))
    assert run.main([known, "nosuch"]) != 0
    printed = capsys.readouterr()
    lines = (printed.out + printed.err).splitlines()
    assert len(lines) == 1 and "candidate nosuch" in lines[0], lines


@pytest.mark.parametrize("pdk_root", [None, "nokit"])
def test_hand_without_the_kit_stops_in_one_line(tmp_path, pdk_root):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if pdk_root:
        env["PDK_ROOT"] = str(tmp_path / pdk_root)
    done = subprocess.run([sys.executable, str(ROOT / "studies" / "comparator_sizing" / "hand.py"), str(tmp_path / "out")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "Traceback" not in done.stderr, done.stderr
    assert ("PDK_ROOT" if pdk_root is None else "nokit") in done.stderr


# HAND CALCULATIONS

def test_printed_value_must_stand_once():
    assert hand.value("vth_v = 0.5\n", "vth_v") == 0.5
    for text in ("", "vth_v = 0.5\nvth_v = 0.6\n"):
        with pytest.raises(RuntimeError):
            hand.value(text, "vth_v")


def test_model_value_of_the_combined_library():
    """Every bin gives toxe 4.148 nm and cgdo 0.2449 fF/um over the ratio of the corner's oxide
    to 4.148 nm, which at ss is 4.300 nm"""
    assert hand.model_value("nfet_01v8", "ss", "toxe") == pytest.approx(4.148e-9, rel=1e-9)
    assert hand.model_value("nfet_01v8", "ss", "cgdo") == pytest.approx(2.449068e-10 * 4.148 / 4.300, rel=1e-6)
    assert hand.model_value("nfet_01v8", "ss", "cgso") == pytest.approx(2.3625e-10, rel=1e-4)
    assert hand.model_value("nfet_01v8", "tt", "cgdo") == pytest.approx(2.449068e-10, rel=1e-9)


def test_model_value_must_be_alike_in_every_bin():
    with pytest.raises(RuntimeError, match="values across the bins"):
        hand.model_value("nfet_01v8", "ss", "vth0")


def test_model_value_of_an_unknown_corner_or_device_fails():
    with pytest.raises(RuntimeError, match="no section nosuch"):
        hand.model_value("nfet_01v8", "nosuch", "cgdo")
    with pytest.raises(RuntimeError, match="no subcircuit"):
        hand.model_value("nfet_nosuch", "ss", "cgdo")


def test_parameter_expression():
    parameters = {"ratio": "{tox/nom}", "tox": "{4.3e-09+corner*0.0}", "nom": "4.3E-09", "corner": "1"}
    assert hand.evaluate("{2.0e-10/ratio}", parameters) == pytest.approx(2.0e-10)
    assert hand.evaluate("'-1.5 * -2'", {}) == 3.0


@pytest.mark.parametrize("expression, reason", [("{agauss(0,1,1)}", "not a plain expression"),
                                                ("{nosuch*2}", "nosuch is not set"),
                                                ("{loop}", "loop is set from itself"),
                                                ("{1+}", "unreadable expression")])
def test_parameter_expression_that_cannot_be_read(expression, reason):
    with pytest.raises(RuntimeError, match=reason):
        hand.evaluate(expression, {"loop": "{loop+1}"})


def test_pair_sigma_expression():
    """3.356 mV um over sqrt(0.814 um2) times the kit's factor 1.333, halved for four fingers and times
    sqrt(2) for the pair"""
    area = 1.75 * 0.465
    factor = (0.064 / 0.465 + 0.992) * (0.245 / 1.75 + 0.965) * (0.056 / area + 0.999)
    assert hand.pair_sigma_hand() == pytest.approx(3.356 / area ** 0.5 * factor / 2 * 2 ** 0.5, rel=1e-6)
    assert hand.pair_sigma_hand() == pytest.approx(3.506, abs=1e-3)


# DRAWN CANDIDATES AND THE SENSITIVITY TABLE

import candidates  # noqa: E402
import drawn  # noqa: E402
import sensitivity  # noqa: E402

CHOSEN = sensitivity.CHOSEN


@pytest.mark.parametrize("log", ["up_first.log", "up_second.log"])
def test_drawn_kick_parts_are_the_worst_of_both_polarities_in_both_orders(log):
    up, down = drawn.parts(CASES / "drawn" / log)
    assert (round(up, 6), round(down, 6)) == (0.6, 0.5)


def test_drawn_kick_parts_need_both_polarities():
    with pytest.raises(run.RunError, match="both polarities"):
        drawn.parts(CASES / "drawn" / "one_polarity.log")


def test_drawn_copy_refuses_a_candidate_that_layout_py_cannot_draw():
    with pytest.raises(run.RunError, match="layout.py draws input"):
        drawn.layout_of("in6_t1s3_c4_1_0.5", [])


def test_drawn_copy_sets_the_candidate_sizes_in_layout_py(monkeypatch):
    chosen = candidates.CANDIDATES[CHOSEN]
    monkeypatch.setitem(candidates.CANDIDATES, "wider_compensation", {
        **chosen, "compensation": (4, 0.8, 0.5), "buffer1_n": (2, 0.5, 0.15), "buffer2_p": (2, 0.84, 0.3)})
    text = drawn.layout_of("wider_compensation", ["CLKB_CHANNEL=-3.65"])
    assert 'COMPENSATION = MatchedPair("compensation", "nfet", 0.8, 0.5,' in text
    assert 'DRIVE1_N = Mosfet("drive1_n", "nfet", 0.5, 0.15)\n' in text
    assert 'DRIVE2_P = Mosfet("drive2_p", "pfet", 0.84, 0.3)\n' in text
    assert "\nCLKB_CHANNEL = -3.65" in text


def test_drawn_copy_of_the_chosen_candidate_is_layout_py():
    assert drawn.layout_of(CHOSEN, []) == (ROOT / "designs" / "comparator" / "layout.py").read_text()


@pytest.mark.parametrize("stage", ["buffer1_n", "buffer2_p"])
def test_drawn_copy_refuses_a_drive_that_is_not_two_halves(monkeypatch, stage):
    """Three fingers in one stage, where the block draws one finger each side"""
    chosen = candidates.CANDIDATES[CHOSEN]
    monkeypatch.setitem(candidates.CANDIDATES, "three_fingers", {**chosen, stage: (3, 0.5, 0.15)})
    with pytest.raises(run.RunError, match="two one-finger halves"):
        drawn.layout_of("three_fingers", [])


def test_drawn_copy_refuses_an_unknown_column():
    with pytest.raises(run.RunError, match="0 lines match"):
        drawn.layout_of(CHOSEN, ["NO_CHANNEL=-1"])


def test_symmetric_wiring_gives_a_capacitor_without_its_image_half_on_each_side():
    load = sensitivity.symmetric(CASES / "wiring" / "one_sided.spice")
    assert load[("clkb", "x")] == load[("clkb", "y")] == pytest.approx(0.02)
    assert load[("p", "vss")] == load[("q", "vss")] == pytest.approx(1.1)
    assert load[("p", "q")] == pytest.approx(0.8)


def test_symmetric_wiring_of_a_missing_netlist_fails():
    with pytest.raises(sensitivity.NetlistError, match="no extracted netlist"):
        sensitivity.symmetric(CASES / "wiring" / "absent.spice")


def test_sensitivity_netlist_adds_the_load_and_one_capacitor_before_ends():
    path = sensitivity.write(("p", "vss"), 2, {("clkb", "x"): 0.02}, "test_")
    lines = path.read_text().splitlines()
    assert lines[-3:] == ["Cwire0 clkb x 0.02f", "Cadded p vss 2f", ".ends comparator"]
    path.unlink()


@pytest.mark.parametrize("table", ["sensitivity.csv", "sensitivity_loaded.csv"])
def test_floating_clock_weights_against_their_hand_figure(table):
    """A 1.8 V clock edge on 1 fF moves an input on 5 pF by 0.36 mV, less the input's own capacitance"""
    from arcus_cells.balance import read_weights
    weights, reasons = read_weights(ROOT / "designs" / "comparator" / table)
    hand = 1.8 / 5.0
    for pair, sense in ((("clk", "inp"), -1), (("clkb", "inp"), 1)):
        for corner, value in weights[pair].items():
            assert sense * value == pytest.approx(hand, rel=0.05), (pair, corner)
    assert set(reasons) == {("inp", "vdd"), ("inp", "vss")}


def test_floating_trip_deck_holds_each_input_on_5_pf():
    text = (ROOT / "studies" / "comparator_sizing" / "trip_floating.sp").read_text()
    assert "Cinp inp 0 5p" in text and "Cinn inn 0 5p" in text
    assert "Rinp sinp inp 1g" in text and "Rinn sinn inn 1g" in text
    assert "Vinp inp" not in text and "Vinn inn" not in text
