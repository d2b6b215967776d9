import re
import subprocess
import sys

import pytest

from conftest import ROOT
from test_benches import KICK_MV, STAND_IN

sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plots  # noqa: E402

DECKS = ROOT / "studies" / "datasheet"
INPUTS_UV = (500, 1000, 2000, 5000, 10000, 20000, 50000, 100000)


def simulate(deck, folder, stand_in=STAND_IN, vdd=1.8, params=None, measures_may_fail=False, **change):
    """Every figure a deck prints, by name, and its printout, on the stand-in set as asked (vos 0 unless set).

    params are .param lines after the deck's own, which win as they do in a signoff run."""
    for name, value in {"vos": 0, **change}.items():
        stand_in, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", stand_in, count=1)
        assert count == 1, name
    lines = "".join(f".param {name}={value}\n" for name, value in {"vdd": vdd, **(params or {})}.items())
    path = folder / deck.name
    path.write_text(deck.read_text() + lines + stand_in + ".end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    if not measures_may_fail:
        assert "error" not in done.stdout.lower(), done.stdout[-2000:]
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        found.setdefault(name, []).append(float(value))
    return found, done.stdout


# DELAY SWEEP

def delays(found, side):
    """{input difference in uV: delays} of one polarity."""
    prefix = f"delay_{side}"
    return {int(name.removeprefix(prefix)): values for name, values in found.items() if name.startswith(prefix)}


@pytest.mark.parametrize("tdp, tdn", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_every_point_gives_the_delay_of_its_polarity(tmp_path, tdp, tdn):
    found, _ = simulate(DECKS / "delay_sweep.sp", tmp_path, tdp=tdp, tdn=tdn)
    assert delays(found, "p") == {uv: [pytest.approx(tdp * 1e9, abs=0.05)] for uv in INPUTS_UV}
    assert delays(found, "n") == {uv: [pytest.approx(tdn * 1e9, abs=0.05)] for uv in INPUTS_UV}


def test_points_under_the_offset_print_no_delay(tmp_path):
    # a 1.5 mV offset lets outn win at +1 mV but not at +2 mV
    found, printed = simulate(DECKS / "delay_sweep.sp", tmp_path, vos=1.5e-3)
    assert sorted(delays(found, "p")) == [uv for uv in INPUTS_UV if uv > 1500]
    assert sorted(delays(found, "n")) == list(INPUTS_UV)
    assert printed.count("no right decision") == 2


def test_a_delay_just_inside_the_evaluate(tmp_path):
    found, _ = simulate(DECKS / "delay_sweep.sp", tmp_path, tdp=9.8e-9)
    assert delays(found, "p") == {uv: [pytest.approx(9.8, abs=0.05)] for uv in INPUTS_UV}


def test_a_delay_past_the_evaluate_prints_no_delay(tmp_path):
    found, printed = simulate(DECKS / "delay_sweep.sp", tmp_path, tdp=10.1e-9)
    assert delays(found, "p") == {}
    assert sorted(delays(found, "n")) == list(INPUTS_UV)
    assert printed.count("no right decision at 1 times") == len(INPUTS_UV)


@pytest.mark.parametrize("change", [{"both": 1}, {"swap": 1}, {"glitch": 1, "tdp": 2e-9, "tdn": 2e-9}])
def test_a_stand_in_that_never_decides_rightly_prints_no_delay(tmp_path, change):
    found, printed = simulate(DECKS / "delay_sweep.sp", tmp_path, **change)
    assert not [name for name in found if name.startswith("delay_")]
    assert printed.count("no right decision") == 2 * len(INPUTS_UV)


def test_the_plot_reads_the_sweep_as_printed(tmp_path):
    _, printed = simulate(DECKS / "delay_sweep.sp", tmp_path, tdp=2e-9, tdn=3e-9)
    log = tmp_path / "runs" / "spec" / "delay_sweep" / "tt_vdd_1.8" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(printed)
    found = plots.delays(tmp_path / "runs")
    assert sorted(found) == [("tt", 1.8, "n"), ("tt", 1.8, "p")]
    assert found[("tt", 1.8, "p")] == {uv / 1e3: pytest.approx(2.0, abs=0.05) for uv in INPUTS_UV}


# KICK WAVE

def at(columns, name, time):
    """A table's value of one column at the last sample up to time."""
    return [value for when, value in zip(columns["time"], columns[name]) if when <= time][-1]


@pytest.mark.parametrize("vdd, params", [(1.8, {}), (1.5, {}), (1.5, {"cm_shift": 0.1}), (1.8, {"cm_shift": -0.1})])
def test_the_input_level_follows_the_supply_and_the_shift(tmp_path, vdd, params):
    found, _ = simulate(DECKS / "kick_wave.sp", tmp_path, vdd=vdd, params=params)
    level = vdd / 2 + params.get("cm_shift", 0)
    assert found["before_low"] == found["before_high"] == [pytest.approx(level, abs=1e-6)]

    # inn 1 mV below inp lets outp win, and 1 mV above lets outn win
    for side, winner, loser in (("low", "v(outp)", "v(outn)"), ("high", "v(outn)", "v(outp)")):
        wave = plots.table(tmp_path / f"kick_wave_{side}.txt")
        assert at(wave, winner, 33.99e-9) == pytest.approx(vdd, abs=1e-3)
        assert at(wave, loser, 33.99e-9) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("kickp, kickn", [(0.25, 0.125), (0.125, 0.25)])
def test_the_tables_hold_the_kick_of_each_polarity(tmp_path, kickp, kickn):
    simulate(DECKS / "kick_wave.sp", tmp_path, kickp=kickp, kickn=kickn)
    assert plots.excursion(plots.table(tmp_path / "kick_wave_low.txt")) == pytest.approx(kickp * KICK_MV, rel=0.01)
    assert plots.excursion(plots.table(tmp_path / "kick_wave_high.txt")) == pytest.approx(kickn * KICK_MV, rel=0.01)


def test_a_stand_in_that_never_decides_gives_no_level_and_no_table(tmp_path):
    found, printed = simulate(DECKS / "kick_wave.sp", tmp_path, both=1)
    assert not found.keys() & {"before_low", "before_high"}
    assert not list(tmp_path.glob("kick_wave_*.txt"))
    assert printed.count("2 of 2 evaluates without a valid decision") == 2


@pytest.mark.parametrize("tdp, printed", [(9.8e-9, ["before_high", "before_low"]), (10.1e-9, ["before_high"])])
def test_a_first_decision_just_inside_and_past_the_evaluate(tmp_path, tdp, printed):
    # outp wins with inn 1 mV low, where a late outp leaves the first evaluate undecided
    found, _ = simulate(DECKS / "kick_wave.sp", tmp_path, tdp=tdp)
    assert sorted(found.keys() & {"before_low", "before_high"}) == printed
    assert sorted(path.name for path in tmp_path.glob("kick_wave_*.txt")) == [
        f"kick_wave_{name.removeprefix('before_')}.txt" for name in printed]
