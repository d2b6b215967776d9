"""Kickback and energy of a candidate as drawn, from the extraction of its layout."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import candidates
import run

sys.path.insert(0, str(run.ROOT))
from arcus_cells.parasitics import NetlistError, wiring  # noqa: E402

OUT = run.OUT / "drawn"
# what layout.py draws, and so what a candidate must keep
DRAWN = {"input": (4, 1.75, 0.465), "latch_n": (2, 1.0, 0.15), "latch_p": (2, 0.5, 0.15),
         "reset_pq": (1, 0.42, 0.15), "reset_xy": (1, 0.42, 0.15), "inverter_n": (1, 0.42, 0.15),
         "inverter_p": (1, 0.75, 0.15)}
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def substitute(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise run.RunError(f"layout.py: {count} lines match {pattern!r}")
    return changed


def layout_of(name, settings):
    """The copy's layout.py for one candidate."""
    size = candidates.sizes(name)
    for key, value in DRAWN.items():
        if size[key] != value:
            raise run.RunError(f"{name}: layout.py draws {key} as {value}, the candidate has {size[key]}")
    if size["drive"] != "buffer" or size["compensation"] is None or size["compensation"][0] != 4:
        raise run.RunError(f"{name}: layout.py draws four compensation fingers driven through two inverters")
    text = (run.ROOT / "designs" / "comparator" / "layout.py").read_text()
    fingers, w, l = size["tail"]
    if fingers != 1:
        raise run.RunError(f"{name}: layout.py draws the tail as one finger")
    text = substitute(text, r'^TAIL = Mosfet\("tail", "nfet", [\d.]+, [\d.]+\)$', f'TAIL = Mosfet("tail", "nfet", {w:g}, {l:g})')
    _, w, l = size["compensation"]
    text = substitute(text, r'^COMPENSATION = MatchedPair\("compensation", "nfet", [\d.]+, [\d.]+,',
                      f'COMPENSATION = MatchedPair("compensation", "nfet", {w:g}, {l:g},')
    for stage in (1, 2):
        for kind, model in (("n", "nfet"), ("p", "pfet")):
            fingers, w, l = size[f"buffer{stage}_{kind}"]
            if fingers != 2 or not size.get("halves"):
                raise run.RunError(f"{name}: layout.py draws each drive inverter as two one-finger halves")
            text = substitute(text, rf"^DRIVE{stage}_{kind.upper()} = Mosfet\(.*\)$",
                              f'DRIVE{stage}_{kind.upper()} = Mosfet("drive{stage}_{kind}", "{model}", {w:g}, {l:g})')
    for setting in settings:
        key, _, value = setting.partition("=")
        float(value)
        text = substitute(text, rf"^{key} = \S+", f"{key} = {value}")
    return text


def prepare(name, settings, label):
    work = OUT / label
    if work.exists():
        shutil.rmtree(work)
    ignored = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache")
    shutil.copytree(run.ROOT, work, ignore=ignored)
    (work / "designs" / "comparator" / "comparator.spice").write_text(candidates.netlist(name))
    (work / "designs" / "comparator" / "layout.py").write_text(layout_of(name, settings))
    done = subprocess.run([sys.executable, "designs/comparator/layout.py", "--out", "build"], cwd=work,
                          capture_output=True, text=True)
    if done.returncode:
        raise run.RunError(f"{label}: layout.py exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return work


def simulate(work, bench, jobs):
    folder = run.sim(["signoff/comparator.toml", bench, "-j", str(jobs)], work / f"sim_{bench}",
                     work / f"sim_{bench}.log", cwd=work)
    return run.points(folder, bench, silent=True)


def parts(log):
    """The upward and downward parts of the kick, mV, the worst of both polarities."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(before|eval_high|eval_low)\s+=\s+(\S+)", line)
        if match:
            values.setdefault(match[1], []).append(float(match[2]))
    if sorted(map(len, values.values())) != [2, 2, 2]:
        raise run.RunError(f"{log}: expected before, eval_high and eval_low for both polarities")
    up = max(high - before for high, before in zip(values["eval_high"], values["before"]))
    down = max(before - low for low, before in zip(values["eval_low"], values["before"]))
    return up * 1e3, down * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drawn.py")
    parser.add_argument("candidate")
    parser.add_argument("--set", action="append", default=[], help="a column of layout.py, NAME=um")
    parser.add_argument("--benches", default="kickback")
    parser.add_argument("--label", help="the copy's folder name, by default the candidate and its settings")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args(argv)
    if args.candidate not in candidates.CANDIDATES:
        print(f"drawn.py: no candidate {args.candidate} in candidates.py", file=sys.stderr)
        return 2
    label = args.label or "+".join([args.candidate] + [setting.replace("=", "") for setting in args.set])
    try:
        work = prepare(args.candidate, args.set, label)
        words = [label]
        for bench in args.benches.split(","):
            for corner, volts, _, values in simulate(work, bench, args.j):
                if not values:
                    words.append(f"{corner}{'' if bench == 'kickback' else f' {volts:g} V'} {bench}: no figure")
                elif bench == "kickback":
                    up, down = parts(work / "sim_kickback" / "spec" / "kickback" / corner / "run.log")
                    words.append(f"{corner} kick {values['kick_mv']:.3f} up {up:.3f} down {down:.3f} "
                                 f"reset {values['kick_reset_mv']:.3f}")
                elif bench == "decision" and volts == 1.8:
                    words.append(f"{corner} energy {values['energy_pj']:.4f}")
                elif bench == "decision":
                    words.append(f"{corner} delay {values['delay_ns']:.3f} at 1.5 V")
        subprocess.run(["signoff", "extract", "signoff/comparator.toml", "comparator"], cwd=work, check=True,
                       capture_output=True)
        coupling = wiring(work / "build" / "extracted" / "comparator.spice", "comparator")
        words.append(f"clkb-drive {coupling.get(('clkb', 'drive'), 0.0):.3f} fF")
    except (run.RunError, NetlistError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"drawn.py: {error}", file=sys.stderr)
        return 1
    print(" | ".join(words), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
