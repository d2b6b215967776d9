"""Hand calculations for the chosen input device M1 (four 1.5/0.5 um fingers), each beside its simulation.

1. The charge that M1 draws from inp in one evaluate at ss and 125 C: channel, drain overlap and
   source overlap. Held against kick_mv of the comparator without its compensation.
2. The pair sigma from the kit's mismatch expression in the combined library that sign-off loads,
   held against a tt_mm Monte Carlo of 400 diode-connected pairs of M1 alone.

python3 studies/comparator_sizing/hand.py [FOLDER]
"""

import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from arcus_cells import kit  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"
LIB = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
MODELS = KIT / "libs.ref" / "sky130_fd_pr" / "spice"
FINGERS, W, L = 4, 1.5, 0.5
FINGER = f"w={W} l={L} ad=0.2175 as=0.2175 pd=1.79 ps=1.79"
VDD = 1.8
CS = 5e-12
EPS_OX = 3.9 * 8.854e-12        # F/m
TAIL_RESET = 0.708              # V, t at 3.99 ns in the kickback run at ss_hot
PAIRS, RUNS = 20, 20            # pairs per run, seeds 1 to RUNS


def model_value(name, process, parameter):
    """One value of a parameter that every bin of the model file gives alike."""
    text = (MODELS / f"sky130_fd_pr__{name}__{process}.pm3.spice").read_text()
    values = set(re.findall(rf"\b{parameter}\s*=\s*[{{]?([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", text))
    if len(values) != 1:
        raise RuntimeError(f"{name} {process}: {parameter} takes {len(values)} values across the bins")
    return float(values.pop())


def ngspice(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error", done.stdout):
        raise RuntimeError(f"ngspice failed, see {folder / (name + '.out')}")
    return done.stdout


def value(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise RuntimeError(f"{name} printed {len(found)} times")
    return float(found[0])


# KICKBACK CHARGE

def threshold(folder, process, temp):
    """Vth of one finger at vgs = vdd/2 with drain, source and bulk at vss."""
    text = ngspice(folder, f"vth_{process}", [
        "* threshold of one M1 finger", f".lib {LIB} {process}", f".temp {temp}",
        f"Vg g 0 {VDD / 2}", f"Xm1 0 g 0 0 sky130_fd_pr__nfet_01v8 {FINGER}",
        ".control", "op", "let vth_v = @m.xm1.msky130_fd_pr__nfet_01v8[vth]", 'echo "vth_v = $&vth_v"', ".endc"])
    return value(text, "vth_v")


def kick_charge(folder):
    toxe = model_value("nfet_01v8", "ss", "toxe")
    cgdo, cgso = model_value("nfet_01v8", "ss", "cgdo"), model_value("nfet_01v8", "ss", "cgso")
    vth = threshold(folder, "ss", 125)
    width = FINGERS * W * 1e-6
    cox = EPS_OX / toxe
    parts = {
        "channel": cox * width * L * 1e-6 * (VDD / 2 - vth),
        "drain overlap": cgdo * width * VDD,
        "source overlap": cgso * width * TAIL_RESET,
    }
    print(f"ss, 125 C: toxe {toxe * 1e9:.3f} nm, Cox {cox * 1e3:.2f} fF/um2, vth {vth:.3f} V, "
          f"cgdo {cgdo * 1e9:.4f} fF/um, cgso {cgso * 1e9:.4f} fF/um")
    for name, charge in parts.items():
        print(f"  {name}: {charge * 1e15:.2f} fC")
    total = sum(parts.values())
    print(f"  total {total * 1e15:.2f} fC, {total / CS * 1e3:.3f} mV on 5 pF")


# PAIR SIGMA

def pair_sigma_hand():
    """Pair sigma in mV from the kit's expression: per finger sigma over sqrt(fingers) for a device,
    and sqrt(2) for the difference of two devices."""
    return kit.vth0_sigma("nfet", W, L) / math.sqrt(FINGERS) * math.sqrt(2) * 1e3


def pair_run(folder, seed, current):
    lines = ["* M1 pairs, diode connected", f".lib {LIB} tt_mm", f".option seed={seed}", ".temp 27"]
    for pair in range(PAIRS):
        for side in "ab":
            node = f"n{pair}{side}"
            lines.append(f"I{node} 0 {node} {current}")
            lines += [f"X{node}_{index} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 {FINGER}" for index in range(FINGERS)]
    lines += [".control", "op"] + [f'echo "pair{pair} $&v(n{pair}a) $&v(n{pair}b)"' for pair in range(PAIRS)] + [".endc"]
    text = ngspice(folder / f"seed{seed}", "pairs", lines)
    found = [(float(a) - float(b)) * 1e3 for a, b in re.findall(r"(?m)^pair\d+ (\S+) (\S+)$", text)]
    if len(found) != PAIRS:
        raise RuntimeError(f"seed {seed}: {len(found)} of {PAIRS} pairs printed")
    return found


def bias(folder):
    """Drain current of one M1 at vgs = vdd/2 in saturation at tt, and its overdrive there."""
    text = ngspice(folder, "bias", [
        "* M1 at vdd/2", f".lib {LIB} tt", ".temp 27", f"Vg g 0 {VDD / 2}", f"Vd d 0 {VDD / 2}",
        *[f"Xm1_{index} d g 0 0 sky130_fd_pr__nfet_01v8 {FINGER}" for index in range(FINGERS)],
        ".control", "op", "let id_a = -i(vd)", "let vth_v = @m.xm1_0.msky130_fd_pr__nfet_01v8[vth]",
        'echo "id_a = $&id_a"', 'echo "vth_v = $&vth_v"', ".endc"])
    return value(text, "id_a"), VDD / 2 - value(text, "vth_v")


def pair_sigma(folder):
    current, _ = bias(folder)
    for label, amps in (("at vgs = vdd/2", current), ("at 20 uA", 20e-6)):
        with ThreadPoolExecutor(min(8, os.cpu_count() or 1)) as pool:
            offsets = [offset for run in pool.map(lambda seed: pair_run(folder / label.replace(" ", "_").replace("/", ""),
                                                                         seed, f"{amps:.4g}"), range(1, RUNS + 1))
                       for offset in run]
        print(f"tt_mm Monte Carlo {label} ({amps * 1e6:.1f} uA a device): {len(offsets)} pairs, "
              f"sigma {statistics.stdev(offsets):.3f} mV, mean {statistics.mean(offsets):.3f} mV")
    print(f"kit's expression: vth0 {pair_sigma_hand():.3f} mV for the pair")


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/comparator_sizing/hand")
    kick_charge(out)
    pair_sigma(out)
