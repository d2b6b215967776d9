import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


@pytest.mark.parametrize("case, expected", [("wave_up.txt", 0.5), ("wave_down.txt", 0.7)])
def test_the_excursion_is_the_larger_of_up_and_down_within_the_evaluate(case, expected):
    # both tables fall 1.1 mV at 36 ns, in the reset phase, which is not counted
    assert plots.excursion(plots.table(CASES / case)) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [({"tt": 0.50, "ss_hot": 0.53}, ("ss_hot", 0.53)),
                                              ({"ss_hot": 0.53, "tt": 0.50}, ("ss_hot", 0.53)),
                                              ({"tt": 0.54, "ss_hot": 0.53}, ("tt", 0.54))])
def test_the_worst_corner_in_both_orders(values, expected):
    assert plots.worst(values) == expected


@pytest.mark.parametrize("case, words", [("wave_late.txt", "does not span the evaluate"),
                                         ("wave_garbled.txt", "unreadable value"), ("absent.txt", "no table")])
def test_a_wave_that_cannot_be_read_fails(case, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.excursion(plots.table(CASES / case))


def test_a_nan_within_the_evaluate_fails():
    with pytest.raises(plots.PlotError, match=r"wave_nan\.txt:5 v\(inp\): value nan is not finite$"):
        plots.table(CASES / "wave_nan.txt")


def test_offsets_take_the_1v8_samples_only():
    assert sorted(plots.offsets([CASES / "seeds"])) == [("ss_hot", 10002, 2.5), ("tt", 10001, -1.25)]


@pytest.mark.parametrize("case, words", [("twice", "2 trip points"), ("absent", "no offset run"),
                                         ("seeds_nan", "run.log: trip point nan is not finite$"),
                                         ("seeds_garbled", "run.log: unreadable trip point -1.2.5$")])
def test_offsets_that_cannot_be_read_fail(case, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.offsets([CASES / case])


def test_delays_by_corner_supply_and_polarity():
    found = plots.delays(CASES / "sweep")
    assert found == {("tt", 1.5, "p"): {0.5: 2.3, 1.0: 2.2}, ("tt", 1.5, "n"): {0.5: 2.4},
                     ("ss_hot", 1.8, "p"): {0.5: 1.1}}


@pytest.mark.parametrize("case, words", [("silent", "printed no delay"), ("absent", "no run of delay_sweep"),
                                         ("sweep_garbled", "run.log: unreadable delay 2.3ns$")])
def test_a_sweep_without_delays_fails(case, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.delays(CASES / case)


# OFFSET SAMPLES

def test_samples_by_corner():
    assert plots.samples(CASES / "samples" / "good.csv") == {"tt": [-1.25, 2.5], "ss_hot": [0.75, -0.5],
                                                             "ff_cold": [1.5, -3.0]}


@pytest.mark.parametrize("case, words", [("nan.csv", r"nan\.csv:6: trip point nan is not finite$"),
                                         ("garbled.csv", r"garbled\.csv:6: unreadable trip point -0\.5\.1$"),
                                         ("one.csv", r"one\.csv: 1 samples at ss_hot, a sigma needs two$"),
                                         ("corner.csv", r"corner\.csv:8: not a corner, seed and trip point$"),
                                         ("header.csv", r"header\.csv: unexpected header$"),
                                         ("absent.csv", r"absent\.csv: no table$")])
def test_samples_that_cannot_be_read_fail(case, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.samples(CASES / "samples" / case)
