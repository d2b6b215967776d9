"""Wiring capacitance of an extracted pair: the drains of A and B must see the same load."""

import math
import re
from pathlib import Path

BALANCE = 0.02              # most that one drain's wiring may exceed the other's, as a share of the other
DRAINS = ("da", "db")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")      # farads, no suffix


class NetlistError(Exception):
    pass


def text(path):
    """The file's text, refused in one line where a byte is not UTF-8."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: byte 0x{error.object[error.start]:02x} at offset {error.start} is not UTF-8 text") from None


def statements(path):
    """(line number, words) of every statement, continuation lines joined and names folded to lower case."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist")
    joined = []
    for number, line in enumerate(text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1][1].extend(line[1:].lower().split())
        else:
            joined.append((number, line.lower().split()))
    return joined


def on_drain(net):
    """da or db, or a piece of either as an RC extraction names it"""
    return net in DRAINS or net.startswith(tuple(f"{drain}_" for drain in DRAINS))


def farads(path, number, word):
    if not NUMBER.fullmatch(word):
        raise NetlistError(f"{path}:{number}: unreadable capacitance {word!r}")
    value = float(word)
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"{path}:{number}: capacitance {word!r} is negative or not finite")
    return value


def wiring(path, cell=None):
    """Capacitance between each pair of nets in the cell's own subcircuit, in fF.

    cell defaults to the file's stem. Other subcircuits are passed over. A resistor on a drain, or
    any element but a capacitor, a device or a resistor elsewhere, stops the reading.
    """
    path = Path(path)
    cell = (cell or path.stem).lower()
    found, inside, seen = {}, None, 0
    for number, words in statements(path):
        word = words[0]
        if word == ".subckt":
            if inside is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {inside}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            inside = words[1]
            seen += inside == cell
        elif word == ".ends":
            if inside is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            inside = None
        elif word == ".end" and inside is None:
            continue
        elif inside is None:
            raise NetlistError(f"{path}:{number}: {words[0]} outside any subcircuit")
        elif inside != cell:
            continue
        elif word[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"{path}:{number}: a capacitor is two nets and one value: {' '.join(words)}")
            key = tuple(sorted(words[1:3]))
            found[key] = found.get(key, 0.0) + farads(path, number, words[3]) * 1e15
        elif word[0] in "xm":
            continue
        elif word[0] == "r" and any(on_drain(net) for net in words[1:3]):
            raise NetlistError(f"{path}:{number}: a resistor splits a drain net, and the reading is C only: "
                               f"{' '.join(words)}")
        elif word[0] == "r":
            continue
        else:
            raise NetlistError(f"{path}:{number}: unexpected line: {' '.join(words)}")
    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {inside} has no .ends")
    if seen != 1:
        raise NetlistError(f"{path}: {seen} subcircuits named {cell}, expected one")
    return found


def load(capacitances, net, apart_from):
    """Wiring capacitance of net to everything but apart_from, which it shares equally."""
    return sum(value for nets, value in capacitances.items() if net in nets and apart_from not in nets)


def drain_balance(path, cell=None):
    """(da fF, db fF, fault or ''), from an extracted pair."""
    capacitances = wiring(path, cell)
    a, b = load(capacitances, "da", "db"), load(capacitances, "db", "da")
    if a <= 0 or b <= 0:
        raise NetlistError(f"{path}: no wiring capacitance on da or db")
    (heavy, more), light = (("da", a), b) if a > b else (("db", b), a)
    if more - light > BALANCE * light:
        return a, b, (f"drain.wiring: {heavy} carries {more - light:.4f} fF more than the other drain "
                      f"({a:.4f} fF against {b:.4f} fF), over {BALANCE:.0%} more")
    return a, b, ""
