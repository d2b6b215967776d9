"""Wiring, swing and energy a period of each net of the extracted comparator, and its energy by device group."""

import argparse
import bisect
import math
import os
import subprocess
import sys
from pathlib import Path

import run

sys.path.insert(0, str(run.ROOT))
from arcus_cells.parasitics import NetlistError, statements, wiring  # noqa: E402

CONFIG = "studies/comparator_sizing/wiring.toml"
DECK = Path(__file__).resolve().parent / "wiring.sp"
OUT = run.OUT / "wiring"

NETS = ("clk", "drive", "x", "y", "p", "q", "clkb", "t", "inp", "inn", "outp", "outn")
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")
ADDED = ("clk_wire", "vdd_reset", "vdd_drive", "vdd_clkb", "vdd_output", "vdd_latch", "drive", "drive_mc")
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
POLARITIES = {"up": "inp above inn", "down": "inn above inp"}
FIRST_EDGE = 2e-9               # first rising edge of clk, s
PERIOD = 20e-9                  # clk is high for the first half
START = FIRST_EDGE + PERIOD
EDGE = 1e-15                    # s, what a time may miss a window's bound by
TOLERANCE = 0.02                # of the decision bench's energy, under the smallest group's share (7% at 54d2a90)
ALONE_TOLERANCE = 0.03          # of MC1 and MC2's charge on their own ramp (0.08% apart at 229ff1a)

# group: words, current of its source in wiring.sp, and the span it is counted over from START
# The clock counts only up to its falling ramp, as in the decision bench, because a CMOS driver gives
# that charge back to vss.
GROUPS = {
    "reset": ("reset switches S1 to S4", "i(vreset)", PERIOD),
    "drive": ("drive inverter MB2", "i(vdrive)", PERIOD),
    "clkb": ("clkb inverter MB1", "i(vclkb)", PERIOD),
    "output": ("output inverters with their 10 fF loads", "i(voutput)", PERIOD),
    "latch": ("PMOS latch M5, M6", "i(vlatch)", PERIOD),
    "vdd": ("wiring capacitors on vdd", "i(vdd)", PERIOD),
    "clock_gates": ("clock's gate load", "i(vclk)", PERIOD / 2),
    "clock_wiring": ("clk wiring", "i(vclkwire)", PERIOD / 2),
}
SUPPLIED = ("reset", "drive", "clkb", "output", "latch", "vdd")
VOLTAGES = {net: f"v({net})" if net in PORTS + ("drive",) else f"v(xdut.{net})" for net in NETS}


# NETLIST

def net_wiring(path):
    """fF of every capacitor between each net of NETS and any other net."""
    found = wiring(path, "comparator")
    table = {}
    for net in NETS:
        table[net] = sum(value for pair, value in found.items() if net in pair and pair[0] != pair[1])
        if not table[net] > 0:
            raise NetlistError(f"{path}: net {net} has no wiring capacitance")
    return table


def group_of(name, nets, where):
    """The supply group of one device from its drain, gate, source and body nets, or None off vdd."""
    drain, gate, source, body = nets
    if "clk" in (drain, source, body):
        raise NetlistError(f"{where}: {name} has clk on a diffusion or its body")
    if "vdd" not in nets or set(nets) == {"vdd"}:
        return None
    other = {drain, source} - {"vdd"}
    if "vdd" in (drain, source) and len(other) == 1:
        other = other.pop()
        if gate == "clk" and other in ("p", "q", "x", "y"):
            return "reset"
        if gate == "clk" and other == "clkb":
            return "clkb"
        if gate == "clkb" and other == "drive":
            return "drive"
        if gate in ("x", "y") and other in ("outp", "outn"):
            return "output"
        if {gate, other} == {"x", "y"}:
            return "latch"
    raise NetlistError(f"{where}: {name} ({' '.join(nets)}) is on vdd and fits no group")


def split(path):
    """The comparator of an extracted netlist as comparator_split, every group's devices on its own
    supply, the wiring capacitors of clk on clk_wire and the drive terminals of MC1 and MC2 on drive_mc."""
    lines, inside, seen, nets, groups = [], None, 0, set(), set()
    for number, words in statements(path):
        where = f"{path}:{number}"
        if words[0] == ".subckt":
            inside = words[1] if len(words) > 1 else ""
            if inside == "comparator":
                seen += 1
                if sorted(words[2:]) != sorted(PORTS):
                    raise NetlistError(f"{where}: comparator has ports {' '.join(words[2:])}, "
                                       f"expected {' '.join(PORTS)}")
                lines.append(" ".join([".subckt comparator_split", *PORTS, *ADDED]))
                continue
        elif words[0] == ".ends":
            inside = None
        elif inside == "comparator" and words[0][0] == "x":
            if len(words) < 6 or words[5] not in DEVICES or not all("=" in word for word in words[6:]):
                raise NetlistError(f"{where}: not a device of {' or '.join(DEVICES)}: {' '.join(words)}")
            name, terminals = words[0], words[1:5]
            nets.update(terminals)
            group = group_of(name, terminals, where)
            groups.add(group)
            if group:
                terminals = [f"vdd_{group}" if net == "vdd" else net for net in terminals]
            if terminals[1] in ("inp", "inn") and terminals[0] == terminals[2] == "drive":
                terminals[0] = terminals[2] = "drive_mc"
                groups.add("compensation")
            words = [name, *terminals, *words[5:]]
        elif inside == "comparator" and words[0][0] == "c":
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor is two nets and one value: {' '.join(words)}")
            words = [words[0], *("clk_wire" if net == "clk" else net for net in words[1:3]), words[3]]
        elif inside == "comparator":
            raise NetlistError(f"{where}: the split takes devices and capacitors only: {' '.join(words)}")
        lines.append(" ".join(words))
    if seen != 1:
        raise NetlistError(f"{path}: {seen} subcircuits named comparator, expected one")
    clashing = nets & set(ADDED) - {"drive"}
    if clashing:
        raise NetlistError(f"{path}: the netlist already has nets named {' '.join(sorted(clashing))}")
    missing = [net for net in NETS if net not in nets]
    if missing:
        raise NetlistError(f"{path}: no device on net {' or '.join(missing)}")
    absent = [group for group in [*SUPPLIED[:-1], "compensation"] if group not in groups]
    if absent:
        raise NetlistError(f"{path}: no device of the group {' or '.join(absent)}")
    return "\n".join(lines) + "\n"


def alone(text):
    """MC1 and MC2 of a split netlist as a subcircuit of their own, compensation_alone."""
    devices, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "comparator_split"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[0][0] == "x" and words[1] == words[3] == "drive_mc":
            if words[4] != "vss":
                raise NetlistError(f"compensation device {words[0]} has its body on {words[4]}, not vss")
            devices.append(line)
    if not devices:
        raise NetlistError("the split has no compensation device")
    return "\n".join([".subckt compensation_alone drive_mc inp inn vss", *devices, ".ends compensation_alone"]) + "\n"


# WAVEFORMS

def waveforms(path):
    """{vector: values} of a wrdata file written with one scale column and the vectors' names."""
    path = Path(path)
    if not path.is_file():
        raise run.RunError(f"{path}: no waveform")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise run.RunError(f"{path}: no samples")
    names = rows[0].split()
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != len(names):
            raise run.RunError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise run.RunError(f"{path}:{number}: unreadable value {word!r}") from None
            if not math.isfinite(value):
                raise run.RunError(f"{path}:{number}: value {word}")
            column.append(value)
    found = dict(zip(names, columns))
    times = found.get(names[0])
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise run.RunError(f"{path}: the scale {names[0]} runs backwards")
    return found


def window(times, values, span, start=START):
    """Times and values from start to start + span, the ends interpolated.

    The window must follow one full clocked period from the DC start, last no more than a period and
    lie within the run."""
    if start < FIRST_EDGE + PERIOD - EDGE:
        raise run.RunError(f"a window from {start * 1e9:.9g} ns starts before one full clocked period "
                           f"({(FIRST_EDGE + PERIOD) * 1e9:g} ns)")
    if span > PERIOD:
        raise run.RunError(f"a window of {span * 1e9:g} ns is longer than the {PERIOD * 1e9:g} ns period")
    stop = start + span
    if times[0] > start + EDGE or times[-1] < stop - EDGE:
        raise run.RunError(f"the run covers {times[0] * 1e9:.9g} to {times[-1] * 1e9:.9g} ns, "
                           f"not the window from {start * 1e9:g} to {stop * 1e9:g} ns")

    def at(time):
        index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
        t0, t1 = times[index - 1], times[index]
        share = 0.0 if t1 == t0 else (time - t0) / (t1 - t0)
        return values[index - 1] + share * (values[index] - values[index - 1])

    inner = [index for index, time in enumerate(times) if start < time < stop]
    return ([start, *(times[index] for index in inner), stop],
            [at(start), *(values[index] for index in inner), at(stop)])


def swing(times, values, start=START):
    """Greatest less least value over one period from start."""
    _, inside = window(times, values, PERIOD, start)
    return max(inside) - min(inside)


def integral(times, values, span, start=START):
    """Trapezoidal integral from start to start + span."""
    times, values = window(times, values, span, start)
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def measured(found, supply):
    """Swing in V of every net, and energy in fJ of every group, of MC1 and MC2's share and of MC1 and MC2
    alone on their ramp, of one run."""
    vectors = [*VOLTAGES.values(), *(vector for _, vector, _ in GROUPS.values()), "i(vmc)", "i(vmcalone)"]
    missing = [name for name in vectors if name not in found]
    if missing:
        raise run.RunError(f"the waveform has no {' or '.join(missing)}")
    times = next(iter(found.values()))
    swings = {net: swing(times, found[vector]) for net, vector in VOLTAGES.items()}
    energies = {group: -supply * integral(times, found[vector], span) * 1e15
                for group, (_, vector, span) in GROUPS.items()}
    energies["compensation"] = supply * integral(times, found["i(vmc)"], PERIOD / 2) * 1e15
    energies["compensation_alone"] = -supply * integral(times, found["i(vmcalone)"], PERIOD / 2) * 1e15
    return swings, energies


# BENCH

def bench():
    """The command of the wiring bench: split the netlist, run wiring.sp on it, print the figures."""
    names = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise run.RunError(f"no {' or '.join(missing)}: the bench runs under signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    capacitance = net_wiring(netlist)
    text = split(netlist)
    (folder / "split.spice").write_text(text + alone(text))

    title, *body = DECK.read_text().splitlines()
    deck = [title, f".include {os.environ['SIGNOFF_HEADER']}", ".include split.spice",
            f".param first_edge = {FIRST_EDGE:g} period = {PERIOD:g}", *body]
    (folder / "wiring_run.sp").write_text("\n".join(deck) + "\n")
    # the compatibility mode of sign-off's own runs, which the kit's models are read in
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    for polarity in POLARITIES:
        (folder / f"wiring_{polarity}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "wiring_run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise run.RunError(f"ngspice exited {done.returncode} on {folder / 'wiring_run.sp'}")

    print(f"supply_v = {supply:g}")
    for net, value in capacitance.items():
        print(f"wiring_{net}_ff = {value:.6g}")
    for polarity in POLARITIES:
        swings, energies = measured(waveforms(folder / f"wiring_{polarity}.txt"), supply)
        for net, value in swings.items():
            print(f"swing_{net}_{polarity}_v = {value:.6g}")
        for group, value in energies.items():
            print(f"energy_{group}_{polarity}_fj = {value:.6g}")


# REPORT

def need(figures, name, where):
    if name not in figures:
        raise run.RunError(f"{where}: no figure {name}")
    return figures[name]


def greatest(values):
    """The greatest of {polarity: value}, and its polarity."""
    return max((value, polarity) for polarity, value in values.items())


def report(figures, bench_figures, where="wiring", bench_where="decision"):
    """The report's lines; the groups' worst sum must lie within TOLERANCE of the decision bench, and MC1
    and MC2's share of the drive within ALONE_TOLERANCE of their charge alone."""
    supply = need(figures, "supply_v", where)
    lines = [f"Nets at {supply:g} V, up is {POLARITIES['up']}: energy a period = wiring C x swing x vdd, "
             "with the swing the mean of the two polarities",
             f"{'net':8}{'wiring fF':>12}{'swing up V':>12}{'swing down V':>14}{'energy fJ':>12}"]
    for net in NETS:
        capacitance = need(figures, f"wiring_{net}_ff", where)
        swings = {polarity: need(figures, f"swing_{net}_{polarity}_v", where) for polarity in POLARITIES}
        energy = capacitance * sum(swings.values()) / len(swings) * supply
        lines.append(f"{net:8}{capacitance:12.2f}{swings['up']:12.3f}{swings['down']:14.3f}{energy:12.1f}")

    names = [*GROUPS, "compensation", "compensation_alone"]
    energies = {polarity: {group: need(figures, f"energy_{group}_{polarity}_fj", where) for group in names}
                for polarity in POLARITIES}
    lines += ["", f"Groups at {supply:g} V, fJ a period", f"{'group':44}{'up':>10}{'down':>10}"]
    for group in GROUPS:
        lines.append(f"{GROUPS[group][0]:44}{energies['up'][group]:10.1f}{energies['down'][group]:10.1f}")
        if group == "drive":
            lines.append(f"{'  of it charging MC1 and MC2':44}{energies['up']['compensation']:10.1f}"
                         f"{energies['down']['compensation']:10.1f}")
    sums = {}
    for key, members, words in [("energy_vdd_pj", SUPPLIED, "sum from vdd"),
                                ("energy_pj", GROUPS, "sum with the clock")]:
        totals = {polarity: sum(energies[polarity][group] for group in members) for polarity in POLARITIES}
        lines.append(f"{words:44}{totals['up']:10.1f}{totals['down']:10.1f}")
        sums[key] = greatest(totals)

    lines.append("")
    for polarity in POLARITIES:
        share, own = energies[polarity]["compensation"], energies[polarity]["compensation_alone"]
        if not own > 0:
            raise run.RunError(f"{where}: energy_compensation_alone_{polarity}_fj is {own:g}")
        line = (f"MC1 and MC2 alone on a 0 to {supply:g} V ramp ({polarity}) = {own:.1f} fJ, "
                f"their share of the drive {share:.1f} fJ ({share / own - 1:+.2%})")
        if abs(share - own) > ALONE_TOLERANCE * own:
            raise run.RunError(f"{line}, past the {ALONE_TOLERANCE:.0%} allowed")
        lines.append(line)

    lines.append("")
    for key, (total, polarity) in sums.items():
        expected = need(bench_figures, key, bench_where)
        if not expected > 0:
            raise run.RunError(f"{bench_where}: {key} is {expected:g}")
        difference = total / 1000 - expected
        line = (f"decision {key} = {expected:.4f}, groups {total / 1000:.4f} pJ ({polarity}), "
                f"difference {difference * 1000:+.1f} fJ ({difference / expected:+.2%})")
        if abs(difference) > TOLERANCE * expected:
            raise run.RunError(f"{line}, past the {TOLERANCE:.0%} allowed")
        lines.append(line)
    return lines


def logs(folder):
    """The wiring bench's log and the decision bench's at tt and 1.8 V in one signoff sim folder."""
    wiring_logs = sorted((folder / "spec" / "wiring").glob("*/command.log"))
    if len(wiring_logs) != 1:
        raise run.RunError(f"{folder}: {len(wiring_logs)} runs of the wiring bench, expected one")
    decision_logs = [log for log in sorted((folder / "spec" / "decision").glob("*/run.log"))
                     if log.parent.name in ("tt", "tt_vdd_1.8")]
    if len(decision_logs) != 1:
        raise run.RunError(f"{folder}: {len(decision_logs)} runs of the decision bench at tt and 1.8 V, "
                           "expected one")
    return wiring_logs[0], decision_logs[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring.py")
    parser.add_argument("--bench", action="store_true", help="run as the wiring bench's command under signoff sim")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            bench()
            return 0
        if not args.reuse:
            run.sim([args.config, "wiring", "decision", "--corner", "tt", "--at", "vdd=1.8", "-j", "2"], args.out,
                    args.out.with_suffix(".log"))
        wiring_log, decision_log = logs(args.out)
        found = run.figures(wiring_log, None)
        if not found:
            said = wiring_log.read_text().strip().splitlines() or ["nothing"]
            raise run.RunError(f"{wiring_log}: no figure, and the bench said: {said[-1]}")
        lines = report(found, run.figures(decision_log, None), wiring_log, decision_log)
    except (run.RunError, NetlistError, OSError, KeyError, ValueError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
