"""Pair sigma from tt_mm operating points: one gate area as four or as two bare fingers, and pair_n itself.

The bare drawings are plain nfet_01v8 instances with no junction figures. pair_n is the committed
subcircuit views/pair_n.spice, dummies and AD to PS included, with da on ga and db on gb.
"""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

PAIRS = 20                  # pairs of each drawing in one run, each with its own mismatch draw
RUNS = 20                   # seeds 1 to RUNS; one run of many more pairs grows slower than linearly
WORKERS = 6
CURRENT = "20u"             # per device, diode connected
BARE = {                    # name: (fingers per device, finger w, l)
    "bare_four": (4, 0.69, 0.67),
    "bare_two": (2, 1.38, 0.67),
}
CELL = "pair_n"
VIEW = Path(__file__).resolve().parents[2] / "views" / f"{CELL}.spice"
DRAWINGS = [*BARE, CELL]


def deck(seed):
    lines = ["* pair sigma by finger count",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm",
             f".include {VIEW}",
             f".option seed={seed}",
             ".temp 27"]
    for name, (fingers, w, l) in BARE.items():
        for pair in range(PAIRS):
            for side in "ab":
                node = f"{name}_{pair}_{side}"
                lines.append(f"I{node} 0 {node} {CURRENT}")
                for finger in range(fingers):
                    lines.append(f"X{node}_{finger} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}")
    for pair in range(PAIRS):
        a, b = f"{CELL}_{pair}_a", f"{CELL}_{pair}_b"
        lines += [f"I{a} 0 {a} {CURRENT}", f"I{b} 0 {b} {CURRENT}", f"X{CELL}_{pair} {a} {b} {a} {b} 0 0 {CELL}"]
    lines += [".control", "op"]
    for name in DRAWINGS:
        for pair in range(PAIRS):
            lines.append(f"echo {name} {pair} $&v({name}_{pair}_a) $&v({name}_{pair}_b)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, seed):
    """One ngspice run in its own folder; the offsets of every pair, by drawing."""
    folder = Path(folder) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair_fingers.spice").write_text(deck(seed))
    result = subprocess.run(["ngspice", "-b", "pair_fingers.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"ngspice failed, see {folder / 'ngspice.out'}")
    offsets = {name: [] for name in DRAWINGS}
    for line in result.stdout.splitlines():
        found = re.match(r"(\w+) (\d+) (\S+) (\S+)$", line.strip())
        if found and found.group(1) in offsets:
            offsets[found.group(1)].append((float(found.group(3)) - float(found.group(4))) * 1e3)
    for name, values in offsets.items():
        if len(values) != PAIRS:
            raise RuntimeError(f"seed {seed}, {name}: {len(values)} of {PAIRS} pairs printed")
    return offsets


def main(folder):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda seed: run(folder, seed), range(1, RUNS + 1)))
    for name in DRAWINGS:
        values = [value for result in results for value in result[name]]
        if name in BARE:
            fingers, w, l = BARE[name]
            drawn = f"{fingers} bare fingers of {w}/{l} um"
        else:
            drawn = f"the subcircuit in views/{VIEW.name}"
        print(f"{name}: {drawn}, {len(values)} pairs at {CURRENT}A per device: "
              f"mean {statistics.mean(values):.3f} mV, sigma {statistics.stdev(values):.3f} mV")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/pair_fingers")
