import argparse
import ast
import math
import operator
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from arcus_cells import kit  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"      # main stops when PDK_ROOT is unset
COMBINED = KIT / "libs.tech" / "combined"
LIB = COMBINED / "sky130.lib.spice"
FINGERS, W, L = 4, 1.75, 0.465
FINGER = f"w={W} l={L} ad=0.25375 as=0.25375 pd=2.04 ps=2.04"
VDD = 1.8
CS = 5e-12
EPS_OX = 3.9 * 8.854e-12        # F/m
PAIRS, RUNS = 20, 20            # pairs per run, seeds 1 to RUNS


# MODEL PARAMETERS OF THE COMBINED LIBRARY

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
PARAMETER = re.compile(r"^(?:\.param|\+)\s+(\w+)\s*=\s*(.+?)\s*(?:;.*)?$")


def evaluate(expression, parameters, seen=()):
    """The value of a parameter expression of numbers, parameter names, + - * / and brackets"""
    text = expression.lower().translate(str.maketrans("{}", "()", "'"))
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise RuntimeError(f"unreadable expression {expression}") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id in seen:
                raise RuntimeError(f"{node.id} is set from itself")
            if node.id not in parameters:
                raise RuntimeError(f"{node.id} is not set")
            return evaluate(parameters[node.id], parameters, seen + (node.id,))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) if isinstance(node.op, ast.UAdd) else -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise RuntimeError(f"not a plain expression: {expression}")

    return value(tree)


def corner_parameters(process):
    """name: expression of every parameter set by the library's section for the process, by the FET
    parameter file that the section includes and by models_global.spice"""
    sections = dict(re.findall(r"(?ms)^\.lib (\w+)$(.*?)^\.endl \1$", LIB.read_text()))
    if process not in sections:
        raise RuntimeError(f"{LIB}: no section {process}")
    included = re.findall(r"(?m)^\.include (continuous/parameters_fet_\w+\.spice)$", sections[process])
    if len(included) != 1:
        raise RuntimeError(f"{LIB}: section {process} includes {len(included)} FET parameter files")
    texts = [sections[process], (COMBINED / included[0]).read_text(),
             (COMBINED / "continuous" / "models_global.spice").read_text()]
    found = {}
    for line in "\n".join(texts).splitlines():
        match = PARAMETER.match(line)
        if match:
            name, expression = match[1].lower(), match[2]
            if found.setdefault(name, expression) != expression:
                raise RuntimeError(f"section {process}: {name} is set to {found[name]} and to {expression}")
    return found


def model_value(name, process, parameter):
    """One value of a parameter that every bin of the device's models in the combined library gives
    alike, at the corner of the process"""
    device = f"sky130_fd_pr__{name}"
    models = COMBINED / "continuous" / "models_fet.spice"
    cell = re.search(rf"(?ms)^\.subckt +{device} .*?^\.ends {device}$", models.read_text())
    if not cell:
        raise RuntimeError(f"{models}: no subcircuit {device}")
    bins = [re.sub(r"(?m)^\*.*$", "", card) for card in re.split(r"(?m)^\.model ", cell[0])[1:]]
    if not bins:
        raise RuntimeError(f"{device}: no model bins")
    values = set()
    for card in bins:
        found = re.findall(rf"\b{parameter}\s*=\s*(\{{[^}}]*\}}|'[^']*'|[^\s{{']+)", card)
        if len(found) != 1:
            raise RuntimeError(f"{device}: {parameter} is set {len(found)} times in bin {card.split()[0]}")
        values.add(found[0])
    if len(values) != 1:
        raise RuntimeError(f"{name} {process}: {parameter} takes {len(values)} values across the bins")
    return evaluate(values.pop(), corner_parameters(process))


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


def tail_reset(folder, process, temp):
    """The tail node just before a rising edge that follows one clocked period, and after the DC start.

    inp and inn are stiff here, 1 mV apart; the 5 pF of the kickback bench moves the tail node by
    under a millivolt.
    """
    schematic = Path(__file__).resolve().parents[2] / "designs" / "comparator" / "comparator.spice"
    text = ngspice(folder, f"tail_{process}", [
        "* tail node of the comparator in clocked operation", f".lib {LIB} {process}", f".temp {temp}",
        f".include {schematic}", f"Vdd vdd 0 {VDD}", "Vss vss 0 0",
        f"Vclk clk 0 pulse(0 {VDD} 4n 100p 100p 9.9n 20n)", f"Vinp inp 0 {VDD / 2}", f"Vinn inn 0 {VDD / 2 - 1e-3}",
        "Xdut clk inp inn outp outn vdd vss comparator", "Cloadp outp 0 10f", "Cloadn outn 0 10f",
        ".control", "tran 10p 24n", "meas tran first_v find v(xdut.t) at=3.99n",
        "meas tran clocked_v find v(xdut.t) at=23.99n",
        'echo "first_v = $&first_v"', 'echo "clocked_v = $&clocked_v"', ".endc"])
    return value(text, "clocked_v"), value(text, "first_v")


def kick_charge(folder):
    toxe = model_value("nfet_01v8", "ss", "toxe")
    cgdo, cgso = model_value("nfet_01v8", "ss", "cgdo"), model_value("nfet_01v8", "ss", "cgso")
    vth = threshold(folder, "ss", 125)
    reset, first = tail_reset(folder, "ss", 125)
    width = FINGERS * W * 1e-6
    cox = EPS_OX / toxe
    parts = {
        "channel": cox * width * L * 1e-6 * (VDD / 2 - vth),
        "drain overlap": cgdo * width * VDD,
        "source overlap": cgso * width * reset,
    }
    print(f"ss, 125 C: toxe {toxe * 1e9:.3f} nm, Cox {cox * 1e3:.2f} fF/um2, vth {vth:.3f} V, "
          f"cgdo {cgdo * 1e9:.4f} fF/um, cgso {cgso * 1e9:.4f} fF/um")
    print(f"  tail node before the edge: {reset:.3f} V after one clocked period, {first:.3f} V from the DC start")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hand.py")
    parser.add_argument("folder", nargs="?", default="build/studies/comparator_sizing/hand",
                        help="where the runs are written")
    out = Path(parser.parse_args(argv).folder)
    if not os.environ.get("PDK_ROOT"):
        print("hand.py: PDK_ROOT is not set (it names the folder that holds sky130A)", file=sys.stderr)
        return 1
    if not LIB.is_file():
        print(f"hand.py: no combined library at {LIB}", file=sys.stderr)
        return 1
    try:
        kick_charge(out)
        pair_sigma(out)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"hand.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
