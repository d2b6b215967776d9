import math
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "comparator_sizing"))
import run  # noqa: E402
import wiring  # noqa: E402
from arcus_cells.parasitics import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"
SMALL = CASES / "small.spice"
RUN = CASES / "run"
FIGURES = RUN / "spec" / "wiring" / "tt_vdd_1.8" / "command.log"
DECISION = RUN / "spec" / "decision" / "tt_vdd_1.8" / "run.log"


def variant(tmp_path, old, new):
    """small.spice with one line changed."""
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "comparator.spice"
    path.write_text(text.replace(old, new))
    return path


def split_lines(path):
    return {line.split()[0]: line.split() for line in wiring.split(path).splitlines()}


# WIRING BY NET

def test_wiring_sums_every_capacitor_on_a_net():
    found = wiring.net_wiring(SMALL)
    # clk: 5 fF to vdd, 1 fF to clkb, and 2 fF and 1 fF to vss
    assert found["clk"] == pytest.approx(9.0)
    assert found["p"] == found["q"] == pytest.approx(1.25)
    assert found["inn"] == pytest.approx(2.0)


def test_a_capacitor_of_a_net_to_itself_is_no_wiring(tmp_path):
    path = variant(tmp_path, "C11 t vss 1e-15", "C11 t vss 1e-15\nC19 t t 3e-15")
    assert wiring.net_wiring(path)["t"] == pytest.approx(1.0)


# SPLIT BY GROUP

def test_each_group_gets_its_own_supply_whichever_way_drain_and_source_are_written():
    lines = split_lines(SMALL)
    assert lines["x7"][1:5] == ["p", "clk", "vdd_reset", "vdd_reset"]
    assert lines["x8"][1:5] == ["vdd_reset", "clk", "q", "vdd_reset"]
    assert lines["x6"][1:5] == ["vdd_latch", "x", "y", "vdd_latch"]
    assert lines["x14"][1:5] == ["vdd_output", "y", "outn", "vdd_output"]
    assert lines["x18"][1:5] == ["vdd_clkb", "clk", "clkb", "vdd_clkb"]
    assert lines["x20"][1:5] == ["drive", "clkb", "vdd_drive", "vdd_drive"]


def test_pull_downs_and_dummies_stay_where_they_are():
    lines = split_lines(SMALL)
    assert lines["x19"][1:5] == ["drive", "clkb", "vss", "vss"]
    assert lines["x21"][1:5] == ["vdd"] * 4
    assert lines["x0"][1:5] == ["t", "clk", "vss", "vss"]


def test_compensation_and_clock_wiring_are_split_off():
    lines = split_lines(SMALL)
    assert lines["x15"][1:4] == ["drive_mc", "inp", "drive_mc"]
    assert lines["c0"][1:3] == ["clk_wire", "vdd"]
    assert lines["c4"][1:3] == ["clkb", "drive"]
    assert lines[".subckt"][1:] == ["comparator_split", *wiring.PORTS, *wiring.ADDED]


def test_mc1_and_mc2_alone_are_a_subcircuit_of_their_own():
    lines = wiring.alone(wiring.split(SMALL)).splitlines()
    assert lines[0] == ".subckt compensation_alone drive_mc inp inn vss"
    assert [line.split()[:5] for line in lines[1:-1]] == [["x15", "drive_mc", "inp", "drive_mc", "vss"],
                                                           ["x16", "drive_mc", "inn", "drive_mc", "vss"]]


def test_mc1_and_mc2_alone_need_their_body_on_vss_and_a_device(tmp_path):
    path = variant(tmp_path, "X16 drive inn drive vss", "X16 drive inn drive t")
    with pytest.raises(NetlistError, match="x16 has its body on t"):
        wiring.alone(wiring.split(path))
    with pytest.raises(NetlistError, match="no compensation device"):
        wiring.alone(SMALL.read_text())


def test_the_drive_chain_may_have_two_devices_a_stage(tmp_path):
    second = "X20 drive clkb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
    path = variant(tmp_path, second, second + "\n" + second.replace("X20", "X22"))
    assert split_lines(path)["x22"][1:5] == ["drive", "clkb", "vdd_drive", "vdd_drive"]


# NETLISTS THAT MUST FAIL

def test_a_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="two nets and one value"):
        wiring.net_wiring(CASES / "garbled.spice")
    with pytest.raises(NetlistError, match="two nets and one value"):
        wiring.split(CASES / "garbled.spice")


def test_a_missing_netlist_fails():
    with pytest.raises(NetlistError, match="no extracted netlist"):
        wiring.net_wiring(CASES / "absent.spice")
    with pytest.raises(NetlistError, match="no extracted netlist"):
        wiring.split(CASES / "absent.spice")


def test_a_net_without_wiring_fails(tmp_path):
    with pytest.raises(NetlistError, match="net t has no wiring"):
        wiring.net_wiring(variant(tmp_path, "C11 t vss 1e-15", ""))


def test_a_net_without_a_device_fails(tmp_path):
    path = variant(tmp_path, " y outn ", " y outp ")
    assert wiring.net_wiring(path)["outn"] == pytest.approx(1.0)
    with pytest.raises(NetlistError, match="no device on net outn"):
        wiring.split(path)


@pytest.mark.parametrize("old, new, reason", [
    ("X7 p clk vdd", "X7 p inp vdd", "x7 .* fits no group"),
    ("X21 vdd vdd vdd vdd", "X21 vdd p vdd vdd", "x21 .* fits no group"),
    ("X0 t clk vss vss", "X0 clk t vss vss", "clk on a diffusion"),
    ("X20 drive clkb vdd vdd", "X20 drive clkb vss vss", "no device of the group drive"),
    ("drive vss sky130_fd_pr__nfet_01v8 ad=0.261", "vss vss sky130_fd_pr__nfet_01v8 ad=0.261",
     "no device of the group compensation"),
    ("C18 vdd vss 1e-14", "R0 vdd vss 1", "devices and capacitors only"),
    ("sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nX1",
     "sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nX1", "not a device"),
    (".subckt comparator clk inp inn outp outn vdd vss", ".subckt comparator clk inp inn outp vdd vss", "has ports"),
    ("C5 x y 1e-15", "C5 x y 1e-15\nX22 clk_wire vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "already has nets"),
])
def test_a_netlist_that_the_split_cannot_read_fails(tmp_path, old, new, reason):
    with pytest.raises(NetlistError, match=reason):
        wiring.split(variant(tmp_path, old, new))


# WINDOW, SWING AND CHARGE

def test_swing_over_the_period_after_the_first_with_its_ends_interpolated():
    found = wiring.waveforms(CASES / "period.txt")
    # -3 V at 10 ns and 2.5 V at 43 ns lie outside; 22 ns is 1 V and 42 ns 1.5 V between their neighbours
    assert wiring.swing(found["time"], found["v(x)"]) == pytest.approx(1.5)
    assert wiring.window(found["time"], found["v(x)"], wiring.PERIOD)[1] == pytest.approx([1, 2, 1.5, 0.5, 1.5])


def test_charge_over_a_period_and_over_the_clock_high_half():
    found = wiring.waveforms(CASES / "period.txt")
    assert wiring.integral(found["time"], found["i(vclk)"], wiring.PERIOD) == pytest.approx(-2e-12)
    assert wiring.integral(found["time"], found["i(vclk)"], wiring.PERIOD / 2) == pytest.approx(-1e-12)


def test_a_run_that_ends_with_the_period_is_read_and_one_short_of_it_fails():
    found = wiring.waveforms(CASES / "ends.txt")
    assert wiring.swing(found["time"], found["v(x)"]) == pytest.approx(1.0)
    found = wiring.waveforms(CASES / "short.txt")
    with pytest.raises(run.RunError, match="the run covers 0 to 41.99 ns"):
        wiring.swing(found["time"], found["v(x)"])


# a run may miss the window by half of EDGE (1 fs) and not by twice it
@pytest.mark.parametrize("first, last", [(wiring.START + 0.5e-15, 42e-9), (0, 42e-9 - 0.5e-15)])
def test_a_run_within_the_edge_of_the_window_is_read(first, last):
    assert wiring.swing([first, 30e-9, last], [0, 1, 0]) == pytest.approx(1.0)


@pytest.mark.parametrize("first, last, words", [(wiring.START + 2e-15, 42e-9, "covers 22.000002 to 42 ns"),
                                                (0, 42e-9 - 2e-15, "covers 0 to 41.999998 ns")])
def test_a_run_just_past_the_edge_of_the_window_fails(first, last, words):
    with pytest.raises(run.RunError, match=words):
        wiring.swing([first, 30e-9, last], [0, 1, 0])


def test_a_swing_read_before_one_full_period_fails():
    found = wiring.waveforms(CASES / "period.txt")
    assert wiring.swing(found["time"], found["v(x)"], start=22e-9) == pytest.approx(1.5)
    assert wiring.swing(found["time"], found["v(x)"], start=22e-9 - 0.5e-15) == pytest.approx(1.5)
    with pytest.raises(run.RunError, match="from 21.999998 ns starts before one full clocked period"):
        wiring.swing(found["time"], found["v(x)"], start=22e-9 - 2e-15)


def test_a_window_longer_than_a_period_fails():
    found = wiring.waveforms(CASES / "period.txt")
    with pytest.raises(run.RunError, match="longer than"):
        wiring.integral(found["time"], found["i(vclk)"], math.nextafter(wiring.PERIOD, 1), start=22e-9)


@pytest.mark.parametrize("case, reason", [("cut.txt", "2 values for 3 vectors"), ("not_finite.txt", "value nan"),
                                          ("backwards.txt", "runs backwards"), ("absent.txt", "no waveform")])
def test_a_bad_waveform_fails(case, reason):
    with pytest.raises(run.RunError, match=reason):
        wiring.waveforms(CASES / case)


def test_a_waveform_without_a_group_fails():
    with pytest.raises(run.RunError, match="no v.clk. or v.drive."):
        wiring.measured(wiring.waveforms(CASES / "period.txt"), 1.8)
    with pytest.raises(run.RunError, match=r"or i\(vmc\) or i\(vmcalone\)$"):
        wiring.measured(wiring.waveforms(CASES / "period.txt"), 1.8)


# REPORT

def figures():
    return run.figures(FIGURES, None), run.figures(DECISION, None)


def test_net_energy_is_wiring_times_the_mean_swing_times_vdd():
    lines = wiring.report(*figures())
    x = next(line for line in lines if line.startswith("x "))
    # 4 fF x (1.8 V + 0.6 V) / 2 x 1.8 V
    assert x.split()[-1] == "8.6"


@pytest.mark.parametrize("up, down, polarity", [(10, 14, "down"), (14, 10, "up")])
def test_the_greater_polarity_is_compared_in_both_orders(up, down, polarity):
    found, bench = figures()
    found["energy_latch_up_fj"], found["energy_latch_down_fj"] = up, down
    lines = wiring.report(found, bench)
    assert f"decision energy_pj = 0.2640, groups 0.2640 pJ ({polarity})" in lines[-1]
    assert f"decision energy_vdd_pj = 0.2140, groups 0.2140 pJ ({polarity})" in lines[-2]


@pytest.mark.parametrize("share", [0.0199, -0.0199])
def test_a_sum_just_within_the_allowance_passes(share):
    found, bench = figures()
    bench["energy_pj"] = 0.264 / (1 + share)
    assert f"{share:+.2%}" in wiring.report(found, bench)[-1]


@pytest.mark.parametrize("share", [0.0201, -0.0201, 1.0])
def test_a_sum_just_past_the_allowance_fails(share):
    found, bench = figures()
    bench["energy_pj"] = 0.264 / (1 + share)
    with pytest.raises(run.RunError, match="past the 2% allowed"):
        wiring.report(found, bench)


@pytest.mark.parametrize("value", [0.0, -0.264])
def test_a_bench_energy_of_zero_or_less_fails(value):
    found, bench = figures()
    bench["energy_pj"] = value
    with pytest.raises(run.RunError, match=f"energy_pj is {value:g}$"):
        wiring.report(found, bench)


@pytest.mark.parametrize("polarity", ["up", "down"])
@pytest.mark.parametrize("share", [0.0299, -0.0299])
def test_a_compensation_share_just_within_its_charge_alone_passes(polarity, share):
    found, bench = figures()
    found[f"energy_compensation_{polarity}_fj"] = 25 * (1 + share)
    lines = wiring.report(found, bench)
    assert f"their share of the drive {25 * (1 + share):.1f} fJ ({share:+.2%})" in "\n".join(lines)


@pytest.mark.parametrize("polarity", ["up", "down"])
@pytest.mark.parametrize("share", [0.0301, -0.0301, 1.0])
def test_a_compensation_share_just_past_its_charge_alone_fails(polarity, share):
    found, bench = figures()
    found[f"energy_compensation_{polarity}_fj"] = 25 * (1 + share)
    with pytest.raises(run.RunError, match=rf"\({polarity}\) = 25.0 fJ, .* past the 3% allowed"):
        wiring.report(found, bench)


@pytest.mark.parametrize("value", [0.0, -25.0])
def test_a_charge_alone_of_zero_or_less_fails(value):
    found, bench = figures()
    found["energy_compensation_alone_down_fj"] = value
    with pytest.raises(run.RunError, match=f"energy_compensation_alone_down_fj is {value:g}$"):
        wiring.report(found, bench)


@pytest.mark.parametrize("name", ["swing_x_down_v", "energy_compensation_up_fj", "energy_compensation_alone_down_fj",
                                  "supply_v", "wiring_outn_ff"])
def test_a_run_without_a_figure_fails(name):
    found, bench = figures()
    del found[name]
    with pytest.raises(run.RunError, match=f"no figure {name}"):
        wiring.report(found, bench)


def test_a_bench_without_its_energy_fails():
    found, bench = figures()
    del bench["energy_vdd_pj"]
    with pytest.raises(run.RunError, match="no figure energy_vdd_pj"):
        wiring.report(found, bench)


# THE SCRIPT

def script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "studies" / "comparator_sizing" / "wiring.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_the_script_prints_the_tables_of_a_run():
    done = script("--reuse", "--out", str(RUN))
    assert done.returncode == 0, done.stderr
    assert "decision energy_pj = 0.2640, groups 0.2640 pJ (down), difference +0.0 fJ (+0.00%)" in done.stdout


@pytest.mark.parametrize("old, new, reason", [("energy_reset_down_fj = 100", "", "no figure energy_reset_down_fj"),
                                              ("swing_t_up_v = 1", "swing_t_up_v = nan", "swing_t_up_v is nan"),
                                              ("wiring_x_ff = 4", "wiring_x_ff = 4f", "unreadable figure")])
def test_the_script_stops_in_one_line_on_a_bad_run(tmp_path, old, new, reason):
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run" / FIGURES.relative_to(RUN)
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    done = script("--reuse", "--out", str(tmp_path / "run"))
    assert done.returncode == 1 and not done.stdout
    assert len(done.stderr.splitlines()) == 1 and reason in done.stderr, done.stderr


def test_a_failed_bench_is_quoted_in_the_one_line(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run" / FIGURES.relative_to(RUN)
    log.write_text("wiring.py: cells.spice: net clk has no wiring capacitance")
    done = script("--reuse", "--out", str(tmp_path / "run"))
    assert done.returncode == 1 and len(done.stderr.splitlines()) == 1
    assert "the bench said: wiring.py: cells.spice: net clk has no wiring capacitance" in done.stderr


def test_the_script_stops_in_one_line_without_a_run(tmp_path):
    done = script("--reuse", "--out", str(tmp_path / "absent"))
    assert done.returncode == 1 and len(done.stderr.splitlines()) == 1 and "0 runs of the wiring bench" in done.stderr


def test_the_bench_stops_in_one_line_on_a_garbled_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "studies" / "comparator_sizing" / "wiring.py"), "--bench"],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                               "SIGNOFF_NETLIST": str(CASES / "garbled.spice"), "SIGNOFF_HEADER": "none"})
    assert done.returncode == 1 and len(done.stderr.splitlines()) == 1 and "two nets and one value" in done.stderr


# THE DECK ON LEVEL-1 DEVICES

@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    """The wiring bench and the decision bench on small.spice with level-1 devices, as sign-off would run them."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("deck")
    header = CASES / "level1.spice"
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_NETLIST": str(SMALL), "SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(ROOT / "studies" / "comparator_sizing" / "wiring.py"), "--bench"],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stderr
    (folder / "command.log").write_text(done.stdout)

    title, *body = (ROOT / "benches" / "comparator" / "decision.sp").read_text().splitlines()
    (folder / "decision.sp").write_text("\n".join([title, header.read_text(), f".include {SMALL}", *body]) + "\n")
    decided = subprocess.run(["ngspice", "-b", "decision.sp"], capture_output=True, text=True, cwd=folder,
                             env=environment)
    (folder / "run.log").write_text(decided.stdout + decided.stderr)
    assert decided.returncode == 0
    return run.figures(folder / "command.log", None), run.figures(folder / "run.log", None)


def test_the_deck_sees_the_clock_swing_and_the_held_inputs_still(deck_run):
    found, _ = deck_run
    assert found["swing_clk_up_v"] == found["swing_clk_down_v"] == pytest.approx(1.8)
    assert found["swing_inp_up_v"] == found["swing_inn_down_v"] == pytest.approx(0, abs=1e-9)


def test_the_deck_runs_both_polarities(deck_run):
    found, _ = deck_run
    # x falls fully where outp rises, so with inp above inn
    assert found["swing_x_up_v"] > 1.7 > found["swing_x_down_v"]
    assert found["swing_x_up_v"] == pytest.approx(found["swing_y_down_v"], rel=1e-3)


def test_the_share_of_mc1_and_mc2_is_their_charge_by_hand(deck_run):
    found, _ = deck_run
    # MC1 and MC2 of small.spice on level1.spice, drive from 0 to 1.8 V under gates at 0.9 V, with ngspice's
    # level-1 defaults pb = 0.8 V, mjsw = 0.5 and phi = 0.6 V
    width, length, supply = 0.9e-6, 0.5e-6, 1.8
    cox = 3.9 * 8.854214871e-12 / 4e-9 * width * length

    # Meyer's channel holds all of Cox until vgs falls to vto (0.45 V), and none from phi / 2 below it
    channel = 2 * cox * (0.45 + 0.6 / 4)
    overlap = 2 * 2 * 0.3e-9 * width * supply
    zero_bias = 4 * (1e-3 * 0.261e-12 + 0.1e-9 * 2.38e-6)
    junction = zero_bias * 2 * 0.8 * (math.sqrt(1 + supply / 0.8) - 1)

    hand = (channel + overlap + junction) * supply * 1e15
    assert hand == pytest.approx(16.5, abs=0.01)
    for polarity in wiring.POLARITIES:
        assert found[f"energy_compensation_{polarity}_fj"] == pytest.approx(hand, rel=0.02)
        assert found[f"energy_compensation_alone_{polarity}_fj"] == pytest.approx(hand, rel=0.02)


def test_the_groups_of_the_deck_add_up_to_the_decision_bench(deck_run):
    found, bench = deck_run
    assert abs(found["energy_vdd_up_fj"]) < 0.01
    lines = wiring.report(found, bench)
    assert lines[-1].startswith(f"decision energy_pj = {bench['energy_pj']:.4f}")
