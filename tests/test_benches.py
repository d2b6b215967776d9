import re
import subprocess

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches" / "comparator"
STEP_MV = 800 / 2 ** 13
STAND_IN = (ROOT / "tests" / "cases" / "comparator" / "stand_in.spice").read_text()
DEFAULTS = dict(vos=0.005, tdp=1e-9, tdn=1e-9, kickp=0, kickn=0, residual=0, dip=0, both=0, swap=0, glitch=0,
                rleak=1e9, cclk=1e-18, rdrawp=1e12, rdrawn=1e12, first=1,
                cm=0, cmwin=1, vosfirst=0)


def run(bench, tmp_path, vdd=1.8, cm_shift=None, **change):
    """Every figure the bench prints, by name, with the stand-in set as asked and cm_shift given where set."""
    values = {**DEFAULTS, **change}
    stand_in = STAND_IN
    for name, value in values.items():
        stand_in, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", stand_in, count=1)
        assert count == 1, name
    deck = tmp_path / f"{bench}.sp"
    shift = "" if cm_shift is None else f".param cm_shift={cm_shift}\n"
    deck.write_text((BENCHES / f"{bench}.sp").read_text() + f".param vdd={vdd}\n{shift}{stand_in}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "error" not in done.stdout.lower(), done.stdout[-2000:]
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        found.setdefault(name, []).append(float(value))
    return found, done.stdout


# OFFSET

@pytest.mark.parametrize("vos", [0.005, -0.0073, 0.2013])
def test_trip_point_found_within_half_a_step(tmp_path, vos):
    found, _ = run("offset", tmp_path, vos=vos)
    assert found["offset_mv"] == [pytest.approx(vos * 1e3, abs=STEP_MV / 2)]
    assert found["in_window"] == [float(abs(vos) < 0.02)]


@pytest.mark.parametrize("vos, inside", [(0.0199, 1), (0.0201, 0), (-0.0199, 1), (-0.0201, 0)])
def test_offset_window_just_inside_and_past(tmp_path, vos, inside):
    found, _ = run("offset", tmp_path, vos=vos)
    assert found["in_window"] == [inside]


def test_delay_just_inside_the_window(tmp_path):
    found, _ = run("offset", tmp_path, tdp=9.8e-9)
    assert found["overdrive_delay_ns"] == [pytest.approx(9.8, abs=0.05)]
    assert found["in_window"] == [1]


def test_delay_past_the_evaluate_phase_prints_no_figure(tmp_path):
    found, printed = run("offset", tmp_path, tdn=10.1e-9)
    assert not found.keys() & {"offset_mv", "overdrive_delay_ns", "in_window"}
    assert "without a valid decision" in printed


@pytest.mark.parametrize("tdp, tdn", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_overdrive_delay_is_the_slower(tmp_path, tdp, tdn):
    found, _ = run("offset", tmp_path, tdp=tdp, tdn=tdn)
    assert found["overdrive_delay_ns"] == [pytest.approx(3.0, abs=0.05)]


@pytest.mark.parametrize("vos", [0.45, -0.45, 0.39995, -0.39995])
def test_trip_point_at_the_range_end_prints_no_figure(tmp_path, vos):
    found, printed = run("offset", tmp_path, vos=vos)
    assert "offset_mv" not in found
    assert "end of the search range" in printed


def test_trip_point_just_inside_the_range(tmp_path):
    found, _ = run("offset", tmp_path, vos=0.399)
    assert found["offset_mv"] == [pytest.approx(399, abs=STEP_MV / 2)]


def test_both_outputs_high_prints_no_figure(tmp_path):
    found, printed = run("offset", tmp_path, both=1)
    assert "offset_mv" not in found
    assert "without a valid decision" in printed


# DECISION

@pytest.mark.parametrize("tdp, tdn", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_delay_is_the_slower_polarity(tmp_path, tdp, tdn):
    found, _ = run("decision", tmp_path, vos=0, tdp=tdp, tdn=tdn)
    assert found["delay_ns"] == [pytest.approx(2.0, abs=0.05)]


def test_swapped_outputs_print_no_figure(tmp_path):
    found, printed = run("decision", tmp_path, vos=0, swap=1)
    assert not found.keys() & {"delay_ns", "energy_pj"}
    assert "without the right output winning" in printed


def test_loser_above_half_the_supply_prints_no_delay(tmp_path):
    """Both outputs rise with the clock, and the loser falls back only after 0.5 ns"""
    found, printed = run("decision", tmp_path, vos=0, glitch=1, tdp=2e-9, tdn=2e-9)
    assert not found.keys() & {"delay_ns", "energy_pj"}
    assert "without the right output winning" in printed


def test_loser_above_half_the_supply_fails_the_yield_window(tmp_path):
    """The decision at the overdrive is valid at the end of the evaluate, so the sample keeps its trip point"""
    found, printed = run("offset", tmp_path, vos=0.005, glitch=1, tdp=2e-9, tdn=2e-9)
    assert found["offset_mv"] == [pytest.approx(5, abs=STEP_MV / 2)]
    assert found["in_window"] == [0]
    assert "overdrive_delay_ns" not in found
    assert "crossed vdd/2 in 2 of 2" in printed


def test_energy_against_hand_calculation(tmp_path):
    """18 kOhm across the supply draws 1.8 V / 18 kOhm for 20 ns, 3.6 pJ, and 100 fF on the clock
    takes 100 fF x 1.8 V on the rising edge, 0.324 pJ more; the falling edge gives nothing back."""
    found, _ = run("decision", tmp_path, vos=0, rleak=18e3, cclk=100e-15)
    assert found["energy_pj"] == [pytest.approx(3.924, rel=0.005)]


def test_energy_from_vdd_leaves_out_the_clock(tmp_path):
    """The same 3.6 pJ from vdd; the 0.324 pJ that the clock source gives its 100 fF is not in it"""
    found, _ = run("decision", tmp_path, vos=0, rleak=18e3, cclk=100e-15)
    assert found["energy_vdd_pj"] == [pytest.approx(3.6, rel=0.005)]


@pytest.mark.parametrize("rdrawp, rdrawn", [(18e3, 36e3), (36e3, 18e3)])
def test_energy_from_vdd_is_the_larger_polarity(tmp_path, rdrawp, rdrawn):
    found, _ = run("decision", tmp_path, vos=0, rdrawp=rdrawp, rdrawn=rdrawn)
    assert found["energy_vdd_pj"] == [pytest.approx(EVALUATE_DRAW_PJ, rel=0.01)]


EVALUATE_DRAW_PJ = 1.8 ** 2 / 18e3 * 10e-9 * 1e12      # 18 kOhm across the supply while clk is high


def test_energy_after_a_clocked_period(tmp_path):
    """The draw is missing from the first evaluate only, so a bench that takes the first period reads none"""
    found, _ = run("decision", tmp_path, vos=0, rdrawp=18e3, rdrawn=18e3, first=0)
    assert found["energy_pj"] == [pytest.approx(EVALUATE_DRAW_PJ, rel=0.01)]


@pytest.mark.parametrize("rdrawp, rdrawn", [(18e3, 36e3), (36e3, 18e3)])
def test_energy_is_the_larger_polarity(tmp_path, rdrawp, rdrawn):
    found, _ = run("decision", tmp_path, vos=0, rdrawp=rdrawp, rdrawn=rdrawn)
    assert found["energy_pj"] == [pytest.approx(EVALUATE_DRAW_PJ, rel=0.01)]


# KICKBACK

KICK_MV = 1.8 * 10e-15 / (5e-12 + 30e-15) * 1e3        # 10 fF stepped by vdd onto 5 pF and the three 10 fF of the stand-in


@pytest.mark.parametrize("kickp, kickn", [(0.25, 0.125), (0.125, 0.25)])
def test_kick_is_the_worse_decision(tmp_path, kickp, kickn):
    """Kicks under the 1 mV input, so that neither flips the stand-in's decision"""
    found, _ = run("kickback", tmp_path, vos=0, kickp=kickp, kickn=kickn)
    assert found["kick_mv"] == [pytest.approx(0.25 * KICK_MV, rel=0.01)]


def test_residual_larger_than_the_peak_counts(tmp_path):
    """A step that stays from the falling edge to the next rising edge, larger than the evaluate peak"""
    found, _ = run("kickback", tmp_path, vos=0, kickp=0.2, kickn=0.2, residual=0.5)
    assert found["kick_mv"] == [pytest.approx(0.5 * KICK_MV, rel=0.01)]
    assert found["kick_reset_mv"] == [pytest.approx(0.5 * KICK_MV, rel=0.01)]


@pytest.mark.parametrize("kickp, kickn", [(-0.25, -0.125), (-0.125, -0.25)])
def test_upward_kick_counts(tmp_path, kickp, kickn):
    found, _ = run("kickback", tmp_path, vos=0, kickp=kickp, kickn=kickn)
    assert found["kick_mv"] == [pytest.approx(0.25 * KICK_MV, rel=0.01)]


def test_kick_after_a_clocked_period(tmp_path):
    """The kick is missing from the first evaluate only, so a bench that measures it reads none"""
    found, _ = run("kickback", tmp_path, vos=0, kickp=0.25, kickn=0.25, first=0)
    assert found["kick_mv"] == [pytest.approx(0.25 * KICK_MV, rel=0.01)]


def test_dip_that_recovers_in_reset_is_not_the_kick(tmp_path):
    """A dip from 36 ns to 40 ns, larger than the evaluate kick, gone before the next rising edge"""
    found, _ = run("kickback", tmp_path, vos=0, kickp=0.2, kickn=0.2, dip=0.5)
    assert found["kick_mv"] == [pytest.approx(0.2 * KICK_MV, rel=0.01)]
    assert found["kick_reset_mv"] == [pytest.approx(0.5 * KICK_MV, rel=0.01)]


def test_kick_without_a_decision_prints_no_figure(tmp_path):
    found, printed = run("kickback", tmp_path, vos=0, both=1, kickp=0.25)
    assert "kick_mv" not in found
    assert "without a valid decision" in printed


# INPUT COMMON MODE
# A stand-in that decides only within 10 mV of vdd/2 + cm shows where the benches put the inputs.

@pytest.mark.parametrize("bench, figure", [("decision", "delay_ns"), ("kickback", "kick_mv")])
@pytest.mark.parametrize("cm, cm_shift, decided", [(0.1, 0.1, True), (-0.1, -0.1, True), (0, None, True),
                                                   (0.1, 0.0, False), (0.1, -0.1, False), (-0.1, 0.1, False),
                                                   (0.1, 0.089, False), (0.1, 0.091, True)])
def test_the_inputs_sit_at_half_the_supply_plus_the_shift(tmp_path, bench, figure, cm, cm_shift, decided):
    found, printed = run(bench, tmp_path, vos=0, cm=cm, cmwin=0.01, cm_shift=cm_shift)
    assert (figure in found) == decided
    assert ("without" in printed) != decided


def test_the_shift_follows_the_supply(tmp_path):
    found, _ = run("decision", tmp_path, vdd=1.5, vos=0, cm=0.1, cmwin=0.01, cm_shift=0.1)
    assert "delay_ns" in found


# YIELD WINDOW

def test_window_is_the_yield_row_of_the_limits():
    limits = (ROOT / "signoff" / "comparator.limits.toml").read_text()
    about = re.search(r'name = "yield_1v5".*?about = "([^"]*)"', limits, re.S)[1]
    offset_mv, delay_ns = re.search(r"offset within \+-(\d+) mV and delay at most (\d+) ns", about).groups()
    deck = (BENCHES / "offset.sp").read_text()
    assert re.findall(r"(?m)^let window_mv = (\S+)$", deck) == [offset_mv]
    assert re.findall(r"(?m)^let window_ns = (\S+)$", deck) == [delay_ns]
