import math
import os
import re
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arcus_cells import kit

from conftest import ROOT

BENCHES = ROOT / "benches" / "library"
PAIR = (ROOT / "views" / "pair_n.spice").read_text()
MIRROR = (ROOT / "tests" / "cases" / "library" / "mirror_stand_in.spice").read_text()
MIRROR_VIEW = (ROOT / "views" / "mirror_n.spice").read_text()
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "library.limits.toml").read_text())["spec"]}
SEEDS = range(1, 41)
PARALLEL_RUNS = min(8, os.cpu_count() or 1)       # one ngspice thread each


def figure_name(row):
    """The name the bench prints for the row's figure, checked against the bench's file name"""
    bench, name = ROWS[row]["figure"].split(".")
    assert (BENCHES / f"{bench}.sp").is_file(), bench
    return name


def kit_folder():
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set, so there are no models to simulate with")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def figure(printed, name):
    """The one value printed as 'name = number'; absent, repeated or not a number raises"""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=(.*)$", printed)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {values[0].strip()!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {values[0].strip()!r}")
    return value


def simulate(bench, cell, folder, corner="tt", seed=None):
    """Everything ngspice prints for the bench text on the cell, at vdd = 1.8 V with the kit's models"""
    library = kit_folder() / "libs.tech" / "combined" / "sky130.lib.spice"
    seed_option = "" if seed is None else f".option seed={seed}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(f"{bench.rstrip()}\n{seed_option}.param vdd=1.8\n.lib {library} {corner}\n{cell.rstrip()}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0 or re.search(r"(?i)\berror\b", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def without(text, instance):
    changed, count = re.subn(rf"(?m)^{instance} .*\n", "", text)
    assert count == 1, instance
    return changed


def seeded_figures(bench, cell, name, folder):
    """The figure of every seed on the tt_mm section, each seed in its own folder"""
    def sample(seed):
        return figure(simulate(bench, cell, folder / f"seed_{seed}", corner="tt_mm", seed=seed), name)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        values = list(pool.map(sample, SEEDS))
    assert len(set(values)) == len(SEEDS)
    return values


# READING FIGURES

def test_figure_read_once():
    assert figure("Circuit: pair\noffset_mv = -2.73115E-11\nNote: done\n", "offset_mv") == -2.73115e-11


@pytest.mark.parametrize("printed", ["", "Circuit: pair\nNote: done\n", "offset_mv_other = 1.0\n",
                                     "offset_mv = 1.0\noffset_mv = 1.0\n", "offset_mv = \n",
                                     "offset_mv = abc\n", "offset_mv = 1.0 mV\n", "offset_mv = nan\n",
                                     "offset_mv = $&offset_mv\n"])
def test_absent_repeated_or_garbled_figure_raises(printed):
    with pytest.raises(ValueError):
        figure(printed, "offset_mv")


def test_simulator_error_raises(tmp_path):
    """A cell with a port short of the instance stops ngspice before any figure"""
    short = PAIR.replace(".subckt pair_n da db ga gb s b", ".subckt pair_n da db ga gb s", 1)
    assert short != PAIR
    with pytest.raises(RuntimeError):
        simulate((BENCHES / "pair.sp").read_text(), short, tmp_path)


# PAIR

def test_pair_offset_without_mismatch(tmp_path):
    printed = simulate((BENCHES / "pair.sp").read_text(), PAIR, tmp_path)
    assert abs(figure(printed, figure_name("pair_sigma"))) < 0.1


def test_pair_offset_follows_the_heavier_device(tmp_path):
    """With one finger of B gone, B needs more gate voltage for 20 uA, so v(ga) - v(gb) goes negative.
    At a 4:3 width ratio the shift is at least Vt ln(4/3), 7.4 mV, the weak-inversion figure for n = 1."""
    bench = (BENCHES / "pair.sp").read_text()
    name = figure_name("pair_sigma")
    a_heavier = figure(simulate(bench, without(PAIR, "XMB3"), tmp_path / "a_heavier"), name)
    b_heavier = figure(simulate(bench, without(PAIR, "XMA3"), tmp_path / "b_heavier"), name)
    floor_mv = 25.86 * math.log(4 / 3)
    assert a_heavier < -floor_mv
    assert b_heavier > floor_mv
    assert a_heavier == pytest.approx(-b_heavier, abs=0.1)
    print(f"offset with A heavier {a_heavier:.2f} mV, with B heavier {b_heavier:.2f} mV")


def test_pair_sigma_against_the_kit_mismatch_expression(tmp_path):
    """Four fingers of 1 um x 1 um divide the finger's sigma by 2, and the difference of two devices
    multiplies it by sqrt(2), 3.20 mV. 40 samples scatter by 11%, so a band of 1.5 either way holds
    the figure and still fails a factor of 2."""
    hand_mv = kit.vth0_sigma("nfet", 1.0, 1.0) / math.sqrt(4) * math.sqrt(2) * 1e3
    assert hand_mv == pytest.approx(3.20, abs=0.01)

    bench = (BENCHES / "pair.sp").read_text()
    name = figure_name("pair_sigma")
    assert ROWS["pair_sigma"]["samples"] == len(SEEDS)

    offsets = seeded_figures(bench, PAIR, name, tmp_path)
    sigma_mv = statistics.stdev(offsets)
    print(f"sigma {sigma_mv:.2f} mV, mean {statistics.mean(offsets):.2f} mV of {len(offsets)} seeds, hand {hand_mv:.2f} mV")
    assert hand_mv / 1.5 <= sigma_mv <= hand_mv * 1.5, (sigma_mv, hand_mv)


# MIRROR

def output_units(units):
    """The stand-in with this many two-finger output units"""
    fingers = [line for line in MIRROR.splitlines() if line.startswith("XO")]
    assert len(fingers) == 8
    unit_finger = fingers[0].split(" ", 1)[1]
    drawn = "\n".join(f"XO{index} {unit_finger}" for index in range(2 * units))
    return MIRROR.replace("\n".join(fingers), drawn, 1)


def test_mirror_ratio_on_the_stand_in(tmp_path):
    printed = simulate((BENCHES / "mirror.sp").read_text(), MIRROR, tmp_path)
    assert figure(printed, "iref_ua") == pytest.approx(10, rel=1e-6)
    assert figure(printed, "iout_ua") == pytest.approx(40, rel=0.01)
    assert abs(figure(printed, figure_name("mirror_ratio"))) < 1


@pytest.mark.parametrize("units", [5, 3])
def test_mirror_ratio_follows_the_output_units(tmp_path, units):
    """At equal drain voltages each finger carries the reference finger's current, so the error is N / 4 - 1"""
    printed = simulate((BENCHES / "mirror.sp").read_text(), output_units(units), tmp_path)
    error_pct = figure(printed, figure_name("mirror_ratio"))
    assert error_pct == pytest.approx((units / 4 - 1) * 100, abs=0.1)
    print(f"ratio error with {units} output units {error_pct:.3f} %")


def test_mirror_output_above_the_reference_drain(tmp_path):
    """Channel-length modulation adds about lambda x 0.2 V to the ratio, of the order of a percent at L = 1 um"""
    bench = (BENCHES / "mirror.sp").read_text()
    raised, count = re.subn(r"(?m)^Vout hold dout 0$", "Vout hold dout -0.2", bench)
    assert count == 1
    name = figure_name("mirror_ratio")
    equal = figure(simulate(bench, MIRROR, tmp_path / "equal"), name)
    above = figure(simulate(raised, MIRROR, tmp_path / "above"), name)
    assert 0 < above - equal < 10
    print(f"ratio error {equal:.3g} % at equal drains, {above:.3f} % with dout 0.2 V above")


def test_mirror_ratio_on_the_drawn_view(tmp_path):
    """The committed mirror_n, dummies and junctions included, at equal drain voltages"""
    printed = simulate((BENCHES / "mirror.sp").read_text(), MIRROR_VIEW, tmp_path)
    assert abs(figure(printed, figure_name("mirror_ratio"))) < 0.01
    assert figure(printed, "iout_ua") == pytest.approx(40.0, rel=1e-3)


def test_mirror_sigma_against_the_kit_mismatch_expression(tmp_path):
    """The output error is gm/Id times the threshold difference of the reference's two fingers and
    the outputs' eight. gm/Id is read from one reference finger in the bench's own operating point at tt."""
    bench = (BENCHES / "mirror.sp").read_text()
    device = "@m.xdut.xmr0.msky130_fd_pr__nfet_01v8"
    probe, count = re.subn(r"(?m)^\.endc$", f'let gm_over_id = {device}[gm] / {device}[id]\n'
                                             f'echo "gm_over_id = $&gm_over_id"\n.endc', bench)
    assert count == 1
    gm_over_id = figure(simulate(probe, MIRROR_VIEW, tmp_path / "operating_point"), "gm_over_id")

    reference = len(re.findall(r"(?m)^XMR\d+ dref g s b ", MIRROR_VIEW))
    outputs = len(re.findall(r"(?m)^XMA\d+ dout g s b ", MIRROR_VIEW))
    assert (reference, outputs) == (2, 8)
    finger_v = kit.vth0_sigma("nfet", 1.0, 1.0)
    difference_v = finger_v * math.sqrt(1 / reference + 1 / outputs)
    hand_pct = gm_over_id * difference_v * 100
    print(f"gm/Id {gm_over_id:.3f} /V, threshold difference {difference_v * 1e3:.3f} mV, hand {hand_pct:.3f} %")
    assert hand_pct == pytest.approx(3.26, rel=0.03)

    name = figure_name("mirror_sigma")
    assert ROWS["mirror_sigma"]["samples"] == len(SEEDS)
    errors = seeded_figures(bench, MIRROR_VIEW, name, tmp_path)
    sigma_pct = statistics.stdev(errors)
    print(f"sigma {sigma_pct:.2f} %, mean {statistics.mean(errors):.2f} % of {len(errors)} seeds, hand {hand_pct:.2f} %")
    assert hand_pct / 1.5 <= sigma_pct <= hand_pct * 1.5, (sigma_pct, hand_pct)
