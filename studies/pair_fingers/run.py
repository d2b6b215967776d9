"""Pair sigma of one input-device size drawn as four or two fingers, from tt_mm operating points."""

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
DRAWINGS = {                # name: (fingers per device, finger w, l)
    "four": (4, 0.69, 0.67),
    "two": (2, 1.38, 0.67),
    "pair_n": (4, 1.0, 1.0),
}


def deck(seed):
    lines = ["* pair sigma by finger count",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm",
             f".option seed={seed}",
             ".temp 27"]
    for name, (fingers, w, l) in DRAWINGS.items():
        for pair in range(PAIRS):
            for side in "ab":
                node = f"{name}_{pair}_{side}"
                lines.append(f"I{node} 0 {node} {CURRENT}")
                for finger in range(fingers):
                    lines.append(f"X{node}_{finger} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}")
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
    for name, (fingers, w, l) in DRAWINGS.items():
        values = [value for result in results for value in result[name]]
        print(f"{name}: {fingers} x {w}/{l} um, {len(values)} pairs at {CURRENT}A: "
              f"mean {statistics.mean(values):.3f} mV, sigma {statistics.stdev(values):.3f} mV")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/pair_fingers")
