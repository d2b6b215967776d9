import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import candidates

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "studies/comparator_sizing/study.toml"
OUT = ROOT / "build" / "studies" / "comparator_sizing"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# a corner, with the temperature or input common mode of a crossing row where one is set
POINT = re.compile(r"^((?:tt|ss_hot|ff_cold)(?:_temp_-?\d+)?(?:_cm_shift_-?[\d.]+)?)(?:_vdd_(1\.5|1\.8))?(?:_sample_(\d+))?$")
FIGURES = {"kick_mv", "kick_reset_mv", "delay_ns", "energy_pj", "offset_mv", "overdrive_delay_ns", "in_window"}
WORST = {"kick_mv": max, "kick_reset_mv": max, "delay_ns": max, "energy_pj": max, "overdrive_delay_ns": max}


class RunError(Exception):
    pass


def figures(log, names=FIGURES):
    """name: value of every 'name = number' line of one run log, of these names or all where names is
    None; a garbled value stops the reading."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and (names is None or match[1] in names):
            try:
                value = float(match[2])
            except ValueError:
                raise RunError(f"{log}: unreadable figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise RunError(f"{log}: {match[1]} is {match[2]}")
            found[match[1]] = value
    return found


def points(folder, bench, silent=False):
    """(corner, vdd, sample, figures) of every run of one bench; a run that printed nothing is an error,
    or with silent an entry without figures, for a study that reports it."""
    runs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if not runs:
        raise RunError(f"{folder}: no run of {bench}")
    found = []
    for log in runs:
        match = POINT.match(log.parent.name)
        if not match:
            raise RunError(f"{log}: unknown point {log.parent.name}")
        values = figures(log)
        if not values and not silent:
            raise RunError(f"{log}: the bench printed no figure")
        found.append((match[1], float(match[2] or 1.8), int(match[3] or 0), values))
    return found


def worst(runs, name, vdd):
    """The worst value of a figure at one supply over the corners, and its corner."""
    chosen = [(values[name], corner) for corner, volts, _, values in runs if volts == vdd and name in values]
    if not chosen:
        raise RunError(f"no {name} at {vdd} V")
    return WORST[name](chosen)


def statistics_of(runs):
    """Per corner: mean and sigma of offset_mv at 1.8 V, share in window at 1.5 V, sample counts."""
    table = {}
    for corner in sorted({corner for corner, *_ in runs}, key=["tt", "ss_hot", "ff_cold"].index):
        offsets = [values["offset_mv"] for c, volts, _, values in runs if c == corner and volts == 1.8]
        window = [values["in_window"] for c, volts, _, values in runs if c == corner and volts == 1.5]
        if len(offsets) < 2:
            raise RunError(f"{corner}: {len(offsets)} offset samples")
        table[corner] = (statistics.mean(offsets), statistics.stdev(offsets), len(offsets),
                         statistics.mean(window) if window else math.nan)
    return table


def sim(arguments, folder, log, cwd=ROOT):
    """signoff sim with its output in folder and its printout in log."""
    command = ["signoff", "sim", *arguments, "--out", str(folder)]
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(done.stdout + done.stderr)
    # signoff sim exits 1 where a row is missed, which is a figure of the study, not a failed run
    if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
        raise RunError(f"{' '.join(command)} exited {done.returncode}")
    return folder


def run(name, benches, samples, corner, reuse=False):
    candidates.write(name, OUT)
    folder = OUT / (f"{name}_s{samples}" if samples else name)
    if reuse and all((folder / "spec" / bench).is_dir() for bench in benches):
        return folder
    arguments = [CONFIG, *benches, "--schematic", "-D", f"candidate={name}", "--samples", str(samples)]
    return sim(arguments + (["--corner", corner] if corner else []), folder, OUT / f"{folder.name}.log")


def row(name, benches, samples, corner=None, reuse=False):
    """The table's columns for one candidate; a bench not run leaves its columns empty."""
    folder = run(name, benches, samples, corner, reuse)
    columns = {"candidate": name, "change": change(name), "kick": "", "delay": "", "energy": "", "offset": ""}
    if "kickback" in benches:
        runs = points(folder, "kickback")
        columns["kick"] = "%.3f (%s), reset %.3f" % (*worst(runs, "kick_mv", 1.8), worst(runs, "kick_reset_mv", 1.8)[0])
    if "decision" in benches:
        runs = points(folder, "decision")
        columns["delay"] = "%.3f (%s)" % worst(runs, "delay_ns", 1.5)
        columns["energy"] = "%.4f (%s)" % worst(runs, "energy_pj", 1.8)
    if "offset" in benches:
        runs = points(folder, "offset")
        if samples:
            columns["offset"] = ", ".join(f"{corner} sigma {sigma:.2f} mean {mean:.2f} of {count}"
                                          for corner, (mean, sigma, count, _) in statistics_of(runs).items())
        else:
            columns["offset"] = "systematic " + ", ".join(
                f"{corner} {values['offset_mv']:.3f}" for corner, volts, _, values in runs if volts == 1.8)
    return columns


def change(name):
    """What the candidate changes from the base sizing, in the study's words."""
    words = []
    size = candidates.CANDIDATES[name]
    if size.get("drive") == "buffer":
        stages = [candidates.sizes(name)[f"buffer{stage}_{kind}"] for stage in (1, 2) for kind in "np"]
        words.append("drive through inverters of " + " and ".join(
            f"{n[0]} x {n[1]:g}/{n[2]:g} n, {p[0]} x {p[1]:g}/{p[2]:g} p" for n, p in (stages[:2], stages[2:])))
    elif size.get("drive") == "clk":
        words.append("drive on clk")
    for key, value in size.items():
        if key == "drive" or key.startswith("buffer"):
            continue
        if value is None:
            words.append(f"no {key}")
        elif isinstance(value, tuple) and key != "shift":
            words.append(f"{key} {value[0]} x {value[1]:g}/{value[2]:g}")
        elif key == "shift":
            words.append(f"{value[1] * 1e3:g} mV on the gate of {value[0]}")
        else:
            words.append(f"{key} {value}")
    return ", ".join(words) or "base"


HEADER = """.. Generated by studies/comparator_sizing/run.py --table; every row is one candidate of
.. studies/comparator_sizing/candidates.py through signoff sim on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 10 10 12

   * - candidate
     - change from the base
     - kick_mv (corner), kick_reset_mv
     - delay_ns at 1.5 V
     - energy_pj at 1.8 V
     - offset_mv
"""


def table_rows(columns):
    keys = ["candidate", "change", "kick", "delay", "energy", "offset"]
    return "".join(f"   {'*' if index == 0 else ' '} - {columns[key] or 'not run'}\n" for index, key in enumerate(keys))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("candidates", nargs="+", help="names of candidates.py, or all")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--benches", default="kickback,decision,offset")
    parser.add_argument("--corner", help="these corners only, as signoff sim takes them")
    parser.add_argument("--table", help="write the rows as a reStructuredText table to this file")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the build folder")
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    names = list(candidates.CANDIDATES) if args.candidates == ["all"] else args.candidates
    unknown = [name for name in names if name not in candidates.CANDIDATES]
    if unknown:
        print(f"run.py: no candidate {' or '.join(unknown)} in candidates.py", file=sys.stderr)
        return 2
    if args.candidates == ["all"] and "offset" not in benches:
        names = [name for name in names if "shift" not in candidates.CANDIDATES[name]]
    failed, text = False, HEADER
    for name in names:
        try:
            columns = row(name, benches, args.samples, args.corner, args.reuse)
        except (RunError, KeyError, OSError) as error:
            print(f"{name}: {error}", flush=True)
            failed = True
            continue
        print("; ".join(value for value in columns.values() if value), flush=True)
        text += table_rows(columns)
    if args.table:
        Path(args.table).write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
