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


# HAND CALCULATIONS

def test_printed_value_must_stand_once():
    assert hand.value("vth_v = 0.5\n", "vth_v") == 0.5
    for text in ("", "vth_v = 0.5\nvth_v = 0.6\n"):
        with pytest.raises(RuntimeError):
            hand.value(text, "vth_v")


def test_model_value_alike_in_every_bin():
    assert hand.model_value("nfet_01v8", "ss", "cgdo") == pytest.approx(2.4892e-10)
    with pytest.raises(RuntimeError, match="values across the bins"):
        hand.model_value("nfet_01v8", "ss", "vth0")


def test_pair_sigma_expression():
    """3.356 mV um over sqrt(0.75 um2) times the kit's factor 1.357, halved for four fingers and times
    sqrt(2) for the pair"""
    factor = (0.064 / 0.5 + 0.992) * (0.245 / 1.5 + 0.965) * (0.056 / 0.75 + 0.999)
    assert hand.pair_sigma_hand() == pytest.approx(3.356 / 0.75 ** 0.5 * factor / 2 * 2 ** 0.5, rel=1e-6)
    assert hand.pair_sigma_hand() == pytest.approx(3.718, abs=1e-3)
