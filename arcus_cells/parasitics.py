"""Wiring capacitance of an extracted pair: the drains of A and B must see the same load."""

import re
from pathlib import Path

BALANCE = 0.02              # largest drain wiring difference, as a share of the larger
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")      # farads, no suffix


class NetlistError(Exception):
    pass


def wiring(path):
    """Capacitance between each pair of nets, in fF, from an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist")
    found = {}
    subcircuit = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            subcircuit = True
        elif word == ".ends":
            if not subcircuit:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            subcircuit = False
        elif line[0] in "Cc":
            match = CAPACITOR.match(line)
            if not match:
                raise NetlistError(f"{path}:{number}: unreadable capacitor: {line}")
            key = tuple(sorted(match.group(1, 2)))
            found[key] = found.get(key, 0.0) + float(match.group(3)) * 1e15
        elif line[0] not in "XxMmRr+":
            raise NetlistError(f"{path}:{number}: unexpected line: {line}")
    if subcircuit:
        raise NetlistError(f"{path}: the subcircuit has no .ends")
    return found


def load(capacitances, net, apart_from):
    """Wiring capacitance of net to everything but apart_from, which it shares equally."""
    return sum(value for nets, value in capacitances.items() if net in nets and apart_from not in nets)


def drain_balance(path):
    """(da fF, db fF, fault or ''), from an extracted pair."""
    capacitances = wiring(path)
    a, b = load(capacitances, "da", "db"), load(capacitances, "db", "da")
    if a <= 0 or b <= 0:
        raise NetlistError(f"{path}: no wiring capacitance on da or db")
    larger, heavy = (a, "da") if a > b else (b, "db")
    if abs(a - b) > BALANCE * larger:
        return a, b, (f"drain.wiring: {heavy} carries {abs(a - b):.3f} fF more than the other drain "
                      f"({a:.3f} fF against {b:.3f} fF), over {BALANCE:.0%}")
    return a, b, ""
